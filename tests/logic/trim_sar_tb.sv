// Trim search testbench
`timescale 1ns/1ps

module trim_sar_tb;

    localparam real    COMPARATOR_SIGMA_MV = 1.40;
    localparam integer NOISE_UV = 525;
    localparam integer DONE_EDGE = 15;

    logic       clk = 1'b0;
    logic       running = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_en = 1'b0;
    logic [5:0] code = 6'd0;
    logic       cmp;
    logic [5:0] dac;
    logic [5:0] trim_code;
    logic       trim_done;
    logic       trim_sat;
    logic       swap;

    integer checks = 0;
    integer failures = 0;

    // Trim steps at both ends of the budget and at typical
    real    steps_mv [3] = '{1.95, 2.21, 2.45};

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

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic integer distance(input integer first, input integer second);
        return first > second ? first - second : second - first;
    endfunction

    // Code whose IF offset lies closest to zero
    function automatic integer ideal_code(input real offset_mv, input real step_mv);
        integer best = 0;
        for (integer k = 1; k < 64; k++)
            if (magnitude(offset_mv + (k - 31.5) * step_mv) < magnitude(offset_mv + (best - 31.5) * step_mv))
                best = k;
        return best;
    endfunction

    // Run one search from a cleared state
    // The task checks the sequence on the way: trim_done at the fifteenth
    // rising edge after trim_en, six decisions with swap low, then six with
    // swap high.
    task automatic search(input real offset_mv, input real step_mv, input real comparator_mv,
                          input integer noise_uv, input integer seed,
                          output integer found, output logic saturated);
        integer done_edge = 0;
        integer swapped = 0;
        integer straight = 0;
        string  label;

        label = $sformatf("offset %0.2f mV, step %0.2f mV, comparator %0.2f mV", offset_mv, step_mv, comparator_mv);
        analog.configure(offset_mv, step_mv, comparator_mv, noise_uv, seed);
        running = 1'b1;
        @(negedge clk);
        trim_en = 1'b0;
        @(negedge clk);
        trim_en = 1'b1;

        for (integer edge_count = 1; edge_count <= DONE_EDGE + 5 && done_edge == 0; edge_count++) begin
            @(posedge clk);
            #0.5;
            if (trim_done === 1'b1) begin
                done_edge = edge_count;
            end else begin
                @(negedge clk);
                #0.1;
                if (edge_count >= 2 && edge_count <= 13) begin
                    if (swap === 1'b1) swapped++;
                    else if (swap === 1'b0) straight++;
                end
            end
        end

        check(done_edge == DONE_EDGE, $sformatf("%s: trim_done at edge %0d, expected %0d", label, done_edge, DONE_EDGE));
        check(straight == 6 && swapped == 6,
              $sformatf("%s: %0d decisions straight and %0d swapped, expected 6 and 6", label, straight, swapped));
        check(dac === trim_code, $sformatf("%s: dac %0d does not hold trim_code %0d", label, dac, trim_code));
        check(swap === 1'b0, $sformatf("%s: swap still high after the search", label));
        found = trim_code;
        saturated = trim_sat;
    endtask

    // Sweep the offset through the range and past both rails
    // trim_sat must stay low for a part inside the range by more than one
    // step, and rise for every part beyond the range by more than the
    // comparator's offset. Short of that, at the top rail one pass can stop at
    // code 62 while the held code 63 still leaves less than the comparator's
    // offset. Both bounds keep 1 mV for the decision noise (0.525 mV rms).
    task automatic sweep_range(input real step_mv, input real comparator_mv, input integer seed);
        real    range_mv;
        real    offset_mv;
        real    residual_mv;
        real    inside_mv;
        real    outside_mv;
        integer found;
        integer ideal;
        logic   saturated;

        range_mv = 31.5 * step_mv;
        inside_mv = range_mv - step_mv - 1.0;
        outside_mv = range_mv + magnitude(comparator_mv) + 1.0;
        for (offset_mv = -range_mv - 6.0; offset_mv <= range_mv + 6.0; offset_mv += 0.7) begin
            search(offset_mv, step_mv, comparator_mv, NOISE_UV, seed, found, saturated);
            seed = seed + 1;
            ideal = ideal_code(offset_mv, step_mv);
            residual_mv = offset_mv + (found - 31.5) * step_mv;
            check(distance(found, ideal) <= 1,
                  $sformatf("range: offset %0.2f mV, step %0.2f mV, comparator %0.2f mV: code %0d, ideal %0d",
                            offset_mv, step_mv, comparator_mv, found, ideal));
            if (magnitude(offset_mv) <= inside_mv)
                check(saturated === 1'b0,
                      $sformatf("range: offset %0.2f mV, step %0.2f mV, comparator %0.2f mV: trim_sat inside the range (residual %0.2f mV)",
                                offset_mv, step_mv, comparator_mv, residual_mv));
            if (magnitude(offset_mv) >= outside_mv)
                check(saturated === 1'b1 && found == (offset_mv > 0.0 ? 0 : 63),
                      $sformatf("range: offset %0.2f mV, step %0.2f mV, comparator %0.2f mV: code %0d, trim_sat %b beyond the range",
                                offset_mv, step_mv, comparator_mv, found, saturated));
        end
    endtask

    // Cancel the comparator's own offset
    task automatic sweep_comparator(input real step_mv, input real offset_mv, input integer seed);
        integer reference;
        integer found;
        logic   saturated;
        real    comparator_mv;

        search(offset_mv, step_mv, 0.0, NOISE_UV, seed, reference, saturated);
        for (comparator_mv = -4.0; comparator_mv <= 4.01; comparator_mv += 0.5) begin
            seed = seed + 1;
            search(offset_mv, step_mv, comparator_mv, NOISE_UV, seed, found, saturated);
            check(distance(found, reference) <= 1,
                  $sformatf("swap: offset %0.2f mV, step %0.2f mV, comparator %0.2f mV: code %0d, %0d with no comparator offset",
                            offset_mv, step_mv, comparator_mv, found, reference));
        end
    endtask

    // Trim every part inside the capture range
    // The capture range is the DAC's range less one step less three sigma of
    // the comparator's offset. The residual bound adds 1 mV for the decision
    // noise.
    task automatic sweep_capture(input real step_mv, input real comparator_mv, input integer seed);
        real    capture_mv;
        real    offset_mv;
        real    residual_mv;
        integer found;
        integer ideal;
        logic   saturated;

        capture_mv = 31.5 * step_mv - step_mv - 3.0 * COMPARATOR_SIGMA_MV;
        for (integer point = -20; point <= 20; point++) begin
            offset_mv = capture_mv * point / 20.0;
            search(offset_mv, step_mv, comparator_mv, NOISE_UV, seed, found, saturated);
            seed = seed + 1;
            ideal = ideal_code(offset_mv, step_mv);
            residual_mv = offset_mv + (found - 31.5) * step_mv;
            check(distance(found, ideal) <= 1 && magnitude(residual_mv) <= step_mv + 1.0 && saturated === 1'b0,
                  $sformatf("capture: offset %0.2f mV, step %0.2f mV, comparator %0.2f mV: code %0d, ideal %0d, residual %0.2f mV, trim_sat %b",
                            offset_mv, step_mv, comparator_mv, found, ideal, residual_mv, saturated));
        end
    endtask

    // Hand the found code over to mission mode
    task automatic hand_over(input real offset_mv, input real step_mv, input real comparator_mv, input integer seed);
        integer found;
        logic   saturated;
        logic [5:0] held;

        search(offset_mv, step_mv, comparator_mv, NOISE_UV, seed, found, saturated);

        // stop clk low, loop trim_code back, release trim_en
        @(negedge clk);
        running = 1'b0;
        #10;
        code = trim_code;
        #5;
        trim_en = 1'b0;
        #5;
        held = trim_code;
        check(dac === code && dac == found, $sformatf("hand-over: dac %0d, code %0d, found %0d", dac, code, found));
        check(swap === 1'b0, "hand-over: swap high in mission mode");
        check(trim_done === 1'b1, "hand-over: trim_done dropped when trim_en was released");

        // dac follows code, with and without the clock
        for (integer value = 0; value < 64; value += 7) begin
            code = value;
            #1;
            check(dac === code, $sformatf("hand-over: dac %0d does not follow code %0d", dac, code));
        end
        running = 1'b1;
        repeat (10) @(posedge clk);
        #0.5;
        check(dac === code && swap === 1'b0, $sformatf("hand-over: dac %0d moved from code %0d with the clock running", dac, code));
        check(trim_code === held, $sformatf("hand-over: trim_code moved from %0d to %0d", held, trim_code));
    endtask

    // Mission mode from reset
    task automatic mission_mode;
        rst_n = 1'b0;
        trim_en = 1'b0;
        running = 1'b1;
        #20;
        rst_n = 1'b1;
        for (integer value = 0; value < 64; value++) begin
            code = value;
            @(posedge clk);
            #0.5;
            check(dac === code && swap === 1'b0 && trim_done === 1'b0 && trim_sat === 1'b0,
                  $sformatf("mission: code %0d gives dac %0d, swap %b, trim_done %b, trim_sat %b",
                            code, dac, swap, trim_done, trim_sat));
        end
    endtask

    initial begin
        integer seed;

        $display("trim_sar_tb: mission mode");
        mission_mode();

        seed = 100;
        foreach (steps_mv[i]) begin
            $display("trim_sar_tb: step %0.2f mV, range and rails", steps_mv[i]);
            sweep_range(steps_mv[i], COMPARATOR_SIGMA_MV, seed);
            sweep_range(steps_mv[i], -COMPARATOR_SIGMA_MV, seed + 1000);

            $display("trim_sar_tb: step %0.2f mV, comparator offset", steps_mv[i]);
            sweep_comparator(steps_mv[i], -43.7, seed + 2000);
            sweep_comparator(steps_mv[i], -12.3, seed + 2100);
            sweep_comparator(steps_mv[i], 0.4, seed + 2200);
            sweep_comparator(steps_mv[i], 21.9, seed + 2300);
            sweep_comparator(steps_mv[i], 52.6, seed + 2400);

            $display("trim_sar_tb: step %0.2f mV, capture range", steps_mv[i]);
            sweep_capture(steps_mv[i], 3.0 * COMPARATOR_SIGMA_MV, seed + 3000);
            sweep_capture(steps_mv[i], -3.0 * COMPARATOR_SIGMA_MV, seed + 4000);

            $display("trim_sar_tb: step %0.2f mV, hand-over", steps_mv[i]);
            hand_over(-27.4, steps_mv[i], 2.0, seed + 5000);
            hand_over(38.1, steps_mv[i], -2.0, seed + 5100);

            seed = seed + 10000;
        end

        $display("trim_sar_tb: %0d checks", checks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
