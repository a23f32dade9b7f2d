// Trim search reset testbench
`timescale 1ns/1ps

module trim_sar_reset_tb;

    localparam real STEP_MV = 2.21;

    logic       clk = 1'b0;
    logic       running = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim_en = 1'b1;
    logic [5:0] code = 6'd21;
    logic       cmp;
    logic [5:0] dac;
    logic [5:0] trim_code;
    logic       trim_done;
    logic       trim_sat;
    logic       swap;

    logic   armed = 1'b0;
    integer checks = 0;
    integer failures = 0;
    integer unknown_points = 0;

    trim_sar dut (.*);
    analog_side analog (.clk(clk), .dac(dac), .swap(swap), .cmp(cmp));

    // 250 MHz clock, stopped low
    always #2 clk = running ? ~clk : 1'b0;

    task automatic check(input logic pass, input string what);
        checks = checks + 1;
        if (!pass) begin
            failures = failures + 1;
            $display("FAIL %s", what);
        end
    endtask

    // Sample every output every 0.25 ns once reset has been applied
    // Icarus 13 reports any concatenation as unknown in $isunknown, so each
    // output is tested on its own.
    always #0.25 begin
        if (armed) begin
            checks = checks + 1;
            if ($isunknown(dac) || $isunknown(trim_code) || $isunknown(trim_done)
                || $isunknown(trim_sat) || $isunknown(swap)) begin
                failures = failures + 1;
                unknown_points = unknown_points + 1;
                if (unknown_points <= 20)
                    $display("FAIL unknown output at %0.2f ns: dac %b, trim_code %b, trim_done %b, trim_sat %b, swap %b",
                             $realtime, dac, trim_code, trim_done, trim_sat, swap);
            end
        end
    end

    function automatic integer ideal_code(input real offset_mv);
        real best_mv = 1.0e9;
        real level_mv;
        integer best = 0;
        for (integer k = 0; k < 64; k++) begin
            level_mv = offset_mv + (k - 31.5) * STEP_MV;
            level_mv = level_mv < 0.0 ? -level_mv : level_mv;
            if (level_mv < best_mv) begin
                best_mv = level_mv;
                best = k;
            end
        end
        return best;
    endfunction

    // Restart the search from trim_en, on a falling edge
    task automatic start;
        running = 1'b1;
        @(negedge clk);
        trim_en = 1'b0;
        @(negedge clk);
        trim_en = 1'b1;
    endtask

    // Wait for trim_done
    // trim_done from an earlier search clears on the first edge, so it
    // counts from the second.
    task automatic wait_done(input string label);
        integer done_edge = 0;
        for (integer edge_count = 1; edge_count <= 40 && done_edge == 0; edge_count++) begin
            @(posedge clk);
            #0.5;
            if (edge_count > 1 && trim_done === 1'b1)
                done_edge = edge_count;
        end
        check(done_edge != 0, $sformatf("%s: no trim_done within 40 edges", label));
    endtask

    // Finish a disturbed search on the reference code
    task automatic finish(input integer expected, input string label);
        wait_done(label);
        check(trim_code === expected && dac === trim_code && trim_sat === 1'b0 && swap === 1'b0,
              $sformatf("%s: trim_code %0d, dac %0d, trim_sat %b, swap %b, expected code %0d",
                        label, trim_code, dac, trim_sat, swap, expected));
    endtask

    // Run an undisturbed search for the reference code
    task automatic reference(input real offset_mv, input real comparator_mv, output integer found);
        integer ideal;

        analog.configure(offset_mv, STEP_MV, comparator_mv, 0, 1);
        start();
        wait_done("reference");
        found = trim_code;
        ideal = ideal_code(offset_mv);
        check(found - ideal <= 1 && ideal - found <= 1 && trim_sat === 1'b0,
              $sformatf("reference: offset %0.2f mV gives code %0d, ideal %0d, trim_sat %b", offset_mv, found, ideal, trim_sat));
    endtask

    initial begin
        integer expected;

        // power up with trim_en high and the clock running, then reset
        $display("trim_sar_reset_tb: power-up reset");
        analog.configure(17.3, STEP_MV, 0.8, 0, 1);
        // Assert reset off the 0.25 ns sampling grid, so no sample races it.
        running = 1'b1;
        #13.1;
        rst_n = 1'b0;
        armed = 1'b1;
        repeat (3) @(posedge clk);
        #0.5;
        check(dac === 6'd32 && trim_code === 6'd32 && trim_done === 1'b0 && trim_sat === 1'b0 && swap === 1'b0,
              $sformatf("in reset: dac %0d, trim_code %0d, trim_done %b, trim_sat %b, swap %b",
                        dac, trim_code, trim_done, trim_sat, swap));
        @(negedge clk);
        rst_n = 1'b1;
        reference(17.3, 0.8, expected);
        check(trim_code === expected, "power-up: first search differs from the reference");

        // rst_n falls in pass A and in pass B
        $display("trim_sar_reset_tb: rst_n falling mid-search");
        reference(-33.6, -1.7, expected);
        start();
        repeat (5) @(posedge clk);
        #0.7;
        rst_n = 1'b0;
        #1;
        check(dac === 6'd32 && trim_done === 1'b0 && swap === 1'b0 && trim_code === 6'd32,
              $sformatf("rst_n in pass A: dac %0d, trim_code %0d, trim_done %b, swap %b", dac, trim_code, trim_done, swap));
        repeat (2) @(posedge clk);
        #0.9;
        rst_n = 1'b1;
        finish(expected, "rst_n in pass A");

        start();
        repeat (11) @(posedge clk);
        #1.3;
        check(swap === 1'b1, "rst_n in pass B: swap low before the reset");
        rst_n = 1'b0;
        #1;
        check(swap === 1'b0 && trim_done === 1'b0, $sformatf("rst_n in pass B: swap %b, trim_done %b", swap, trim_done));
        @(negedge clk);
        rst_n = 1'b1;
        finish(expected, "rst_n in pass B");

        // trim_en falls in pass B with the clock running
        $display("trim_sar_reset_tb: trim_en falling mid-search");
        reference(44.2, 2.9, expected);
        code = 6'd9;
        start();
        repeat (10) @(posedge clk);
        #0.7;
        trim_en = 1'b0;
        #1;
        check(dac === code && swap === 1'b0, $sformatf("trim_en low in pass B: dac %0d, code %0d, swap %b", dac, code, swap));
        repeat (3) @(posedge clk);
        #0.7;
        check(dac === code && swap === 1'b0, "trim_en low in pass B: search moved with trim_en low");
        trim_en = 1'b1;
        finish(expected, "trim_en in pass B");

        // clock stopped low in each pass, then resumed
        $display("trim_sar_reset_tb: clock stopped mid-search");
        reference(-8.9, 0.3, expected);
        for (integer stop_edge = 4; stop_edge <= 12; stop_edge += 4) begin
            logic [5:0] held_dac;
            logic       held_swap;

            start();
            repeat (stop_edge) @(posedge clk);
            @(negedge clk);
            running = 1'b0;
            #1;
            held_dac = dac;
            held_swap = swap;
            #100;
            check(dac === held_dac && swap === held_swap && trim_done === 1'b0,
                  $sformatf("clock stopped after edge %0d: dac %0d to %0d, swap %b to %b, trim_done %b",
                            stop_edge, held_dac, dac, held_swap, swap, trim_done));
            running = 1'b1;
            finish(expected, $sformatf("clock stopped after edge %0d", stop_edge));
        end

        // clock stopped, search abandoned, then a new search
        start();
        repeat (9) @(posedge clk);
        @(negedge clk);
        running = 1'b0;
        #20;
        trim_en = 1'b0;
        #20;
        check(dac === code && swap === 1'b0 && trim_done === 1'b0,
              $sformatf("search abandoned: dac %0d, code %0d, swap %b, trim_done %b", dac, code, swap, trim_done));
        reference(29.5, -0.6, expected);
        check(trim_code === expected, "search after an abandoned one differs from the reference");

        // reset after a finished search, then mission mode
        $display("trim_sar_reset_tb: reset into mission mode");
        rst_n = 1'b0;
        trim_en = 1'b0;
        #10;
        rst_n = 1'b1;
        code = 6'd50;
        repeat (4) @(posedge clk);
        #0.5;
        check(dac === 6'd50 && trim_done === 1'b0 && trim_sat === 1'b0 && swap === 1'b0,
              $sformatf("mission after reset: dac %0d, trim_done %b, trim_sat %b, swap %b", dac, trim_done, trim_sat, swap));

        armed = 1'b0;
        $display("trim_sar_reset_tb: %0d checks, %0d unknown points", checks, unknown_points);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
