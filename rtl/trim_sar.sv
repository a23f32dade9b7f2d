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
    logic       too_high;
    logic [5:0] decided;
    logic [6:0] code_sum;
    logic       rail_hit;

    // A search is cleared as soon as trim_en falls, so a new one can start
    // even when the tester stopped clk before releasing trim_en.
    logic search_rst_n;
    assign search_rst_n = rst_n & trim_en;

    // Decide the trial bit
    assign too_high = pass_b ? ~cmp : cmp;
    assign decided  = too_high ? (trial & ~trial_bit) : trial;

    // Average both passes
    assign code_sum = {1'b0, code_a} + {1'b0, trial} + 7'd1;
    assign rail_hit = (code_a == 6'd0) || (code_a == 6'd63)
                   || (trial == 6'd0) || (trial == 6'd63);

    // Search sequence
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state     <= IDLE;
            pass_b    <= 1'b0;
            trial     <= MID_CODE;
            trial_bit <= 6'b100000;
            code_a    <= MID_CODE;
        end else begin
            case (state)
                IDLE: begin
                    state <= HOLD;
                    trial <= MID_CODE;
                end

                HOLD: begin
                    state     <= SEARCH;
                    pass_b    <= 1'b0;
                    trial     <= 6'b100000;
                    trial_bit <= 6'b100000;
                end

                SEARCH: begin
                    if (trial_bit == 6'b000001) begin
                        trial_bit <= 6'b100000;
                        if (!pass_b) begin
                            code_a <= decided;
                            pass_b <= 1'b1;
                            trial  <= 6'b100000;
                        end else begin
                            state  <= AVERAGE;
                            pass_b <= 1'b0;
                            trial  <= decided;
                        end
                    end else begin
                        trial_bit <= trial_bit >> 1;
                        trial     <= decided | (trial_bit >> 1);
                    end
                end

                AVERAGE: begin
                    state <= DONE;
                    trial <= code_sum[6:1];
                end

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
                trim_code <= code_sum[6:1];
                trim_done <= 1'b1;
                trim_sat  <= rail_hit;
            end
        end
    end

    // Mission mode mux
    assign dac  = trim_en ? trial : code;
    assign swap = trim_en & pass_b;

endmodule
