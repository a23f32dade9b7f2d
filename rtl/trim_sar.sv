// Offset trim search
`timescale 1ns/1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       cmp,
    input  logic [5:0] code,
    output logic [5:0] dac,
    output logic [5:0] trim_code,
    output logic       trim_done,
    output logic       trim_sat,
    output logic       swap
);

    localparam logic [5:0] MID_CODE = 6'd32;

    typedef enum logic [2:0] {
        IDLE,
        HOLD,
        SEARCH,
        AVERAGE,
        DONE
    } state_t;

    state_t     state;
    logic       pass_b;
    logic [5:0] trial;
    logic [5:0] trial_bit;
    logic [5:0] code_a;
    logic [5:0] cleared;
    logic [5:0] trial_if_keep;
    logic [5:0] trial_if_clear;
    logic       load_code_a;
    logic [5:0] trial_if_cmp_high;
    logic [5:0] trial_if_cmp_low;
    logic       bit0_if_cmp_high;
    logic       bit0_if_cmp_low;
    logic [5:0] trial_next;
    logic [5:0] code_a_next;
    logic [6:0] code_sum;
    logic [5:0] average;
    logic       rail_hit;

    // A search is cleared as soon as trim_en falls, so a new one can start
    // even when the tester stopped clk before releasing trim_en.
    logic search_rst_n;
    assign search_rst_n = rst_n & trim_en;

    // Average both passes
    assign code_sum = {1'b0, code_a} + {1'b0, trial} + 7'd1;
    assign average  = code_sum[6:1];

    // Flag the part only when both passes clamp at the same rail. One pass
    // alone can clamp by the comparator's own offset for a part that the
    // averaged code still trims.
    assign rail_hit = (code_a == trial) && ((trial == 6'd0) || (trial == 6'd63));

    // Next trial with the trial bit kept or cleared
    assign cleared = trial & ~trial_bit;

    always_comb begin
        trial_if_keep  = trial;
        trial_if_clear = trial;
        case (state)
            IDLE: begin
                trial_if_keep  = MID_CODE;
                trial_if_clear = MID_CODE;
            end

            HOLD: begin
                trial_if_keep  = 6'b100000;
                trial_if_clear = 6'b100000;
            end

            SEARCH: begin
                if (trial_bit == 6'b000001) begin
                    trial_if_keep  = pass_b ? trial : 6'b100000;
                    trial_if_clear = pass_b ? cleared : 6'b100000;
                end else begin
                    trial_if_keep  = trial | (trial_bit >> 1);
                    trial_if_clear = cleared | (trial_bit >> 1);
                end
            end

            AVERAGE: begin
                trial_if_keep  = average;
                trial_if_clear = average;
            end

            default: ;
        endcase
    end

    // Keep pass A's last decision
    // trial_bit is 000001 when code_a loads, so only its bit 0 waits for cmp.
    assign load_code_a       = (state == SEARCH) && (trial_bit == 6'b000001) && !pass_b;
    assign code_a_next[5:1]  = load_code_a ? trial[5:1] : code_a[5:1];
    assign bit0_if_cmp_high  = load_code_a ? 1'b0 : code_a[0];
    assign bit0_if_cmp_low   = load_code_a ? trial[0] : code_a[0];

    // Select on the comparator last
    // cmp arrives late in the cycle, so the next trial and code_a are ready
    // for both decisions and cmp drives only the select in trim_select, which
    // synthesis keeps apart. A high cmp means the trial code is too high in
    // pass A and too low in the swapped pass B.
    assign trial_if_cmp_high = pass_b ? trial_if_keep : trial_if_clear;
    assign trial_if_cmp_low  = pass_b ? trial_if_clear : trial_if_keep;

    trim_select select (
        .cmp      (cmp),
        .if_high  ({bit0_if_cmp_high, trial_if_cmp_high}),
        .if_low   ({bit0_if_cmp_low, trial_if_cmp_low}),
        .selected ({code_a_next[0], trial_next})
    );

    // Search sequence
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state     <= IDLE;
            pass_b    <= 1'b0;
            trial     <= MID_CODE;
            trial_bit <= 6'b100000;
            code_a    <= MID_CODE;
        end else begin
            trial  <= trial_next;
            code_a <= code_a_next;
            case (state)
                IDLE: state <= HOLD;

                HOLD: begin
                    state     <= SEARCH;
                    pass_b    <= 1'b0;
                    trial_bit <= 6'b100000;
                end

                SEARCH: begin
                    if (trial_bit == 6'b000001) begin
                        trial_bit <= 6'b100000;
                        pass_b    <= ~pass_b;
                        if (pass_b)
                            state <= AVERAGE;
                    end else begin
                        trial_bit <= trial_bit >> 1;
                    end
                end

                AVERAGE: state <= DONE;

                default: state <= DONE;
            endcase
        end
    end

    // Result registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_code <= MID_CODE;
            trim_done <= 1'b0;
            trim_sat  <= 1'b0;
        end else if (trim_en) begin
            if (state == IDLE) begin
                trim_done <= 1'b0;
                trim_sat  <= 1'b0;
            end else if (state == AVERAGE) begin
                trim_code <= average;
                trim_done <= 1'b1;
                trim_sat  <= rail_hit;
            end
        end
    end

    // Mission mode mux
    assign dac  = trim_en ? trial : code;
    assign swap = trim_en & pass_b;

endmodule


// Comparator select of the trim search
// keep_hierarchy stops synthesis from merging the select into the search logic.
(* keep_hierarchy *)
module trim_select (
    input  logic       cmp,
    input  logic [6:0] if_high,
    input  logic [6:0] if_low,
    output logic [6:0] selected
);

    assign selected = cmp ? if_high : if_low;

endmodule
