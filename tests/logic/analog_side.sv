// Analog side of the trim loop
`timescale 1ns/1ps

module analog_side (
    input  logic       clk,
    input  logic [5:0] dac,
    input  logic       swap,
    output logic       cmp
);

    // The IF offset is zero halfway between codes 31 and 32.
    localparam real ZERO_CODE = 31.5;

    real    offset_mv = 0.0;
    real    step_mv = 2.21;
    real    comparator_mv = 0.0;
    integer noise_uv = 0;
    integer seed = 1;

    // The comparator_delay row allows 1.8 ns from the falling edge, so the
    // decision reaches the logic only 0.2 ns before it is read.
    real    decision_delay_ns = 1.8;

    real    level_mv;
    real    noise_mv;
    logic   decision;

    initial cmp = 1'bx;

    task automatic configure(input real offset, input real step, input real comparator,
                             input integer noise_rms_uv, input integer noise_seed);
        offset_mv = offset;
        step_mv = step;
        comparator_mv = comparator;
        noise_uv = noise_rms_uv;
        seed = noise_seed;
    endtask

    function automatic real if_offset_mv(input integer code);
        return offset_mv + (code - ZERO_CODE) * step_mv;
    endfunction

    // Latch on the falling edge
    // The swap reverses the input that the comparator sees, while its own
    // offset stays on the same side of the swap switches.
    always @(negedge clk) begin
        noise_mv = $dist_normal(seed, 0, noise_uv) / 1000.0;
        // Icarus 13 reports any concatenation as unknown in $isunknown, so
        // each signal is tested on its own.
        if ($isunknown(dac) || $isunknown(swap)) begin
            decision = 1'bx;
        end else begin
            level_mv = swap ? -if_offset_mv(dac) : if_offset_mv(dac);
            decision = (level_mv + comparator_mv + noise_mv) > 0.0;
        end
        cmp <= #(decision_delay_ns) decision;
    end

endmodule
