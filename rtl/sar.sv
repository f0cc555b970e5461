// Trim searches of the offset and the ratio calibration.
// Each search moves a trial code up while the comparator reads a positive
// input and down otherwise, by a table of steps, with the half-LSB element on
// so that the last decision rounds to the nearer code. The offset search
// starts from 63.5 and its result is kept for the trim pins; the ratio search
// starts from that result and reaches 31 codes below it and 32 above. Trial
// codes saturate at 0 and 127.
`timescale 1ns/1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       resume,
    input  logic       run,
    input  logic       dec,
    output logic [6:0] code,
    output logic [6:0] offset_code,
    output logic       strobe_en,
    output logic       last,
    output logic       done,
    output logic       fault
);

    localparam logic [6:0] CODE_START = 7'd63;
    localparam logic [6:0] CODE_MAX   = 7'd127;
    localparam int OFFSET_DECISIONS = 7;
    localparam int RATIO_DECISIONS  = 6;

    // schedule
    // Clocks of each decision, counted from the step before it, and the step
    // that follows it. A step of the trim DAC that toggles many bits kicks the
    // pair outputs by up to 19 LSB two clocks later, 2.5 LSB three clocks
    // later and 0.4 LSB four clocks later, so every decision after a step
    // takes three clocks, and the last two of the ratio search, which set the
    // trip, take four. The first offset decision needs one, as its trial has
    // been on the DAC through the wake. The first ratio decision takes four
    // after the clock that starts the search, since the switch to the diodes
    // moves the pair's inputs far more than a DAC step.
    function automatic logic [2:0] clocks(input logic ratio, input logic [3:0] index);
        if (ratio && (index == 4'd0 || index >= 4'(RATIO_DECISIONS - 2)))
            return 3'd4;
        else if (index != 4'd0)
            return 3'd3;
        else
            return 3'd1;
    endfunction

    function automatic logic [5:0] step(input logic ratio, input logic [3:0] index);
        case (index)
            4'd0:    return ratio ? 6'd16 : 6'd32;
            4'd1:    return ratio ? 6'd8 : 6'd16;
            4'd2:    return ratio ? 6'd4 : 6'd8;
            4'd3:    return ratio ? 6'd2 : 6'd4;
            4'd4:    return ratio ? 6'd1 : 6'd2;
            default: return 6'd1;
        endcase
    endfunction

    logic       ratio;
    logic [3:0] index;
    logic [2:0] slot;
    logic       final_decision;
    logic [7:0] raised, lowered;
    logic [6:0] next_code, rounded;

    assign final_decision = index == 4'(ratio ? RATIO_DECISIONS - 1 : OFFSET_DECISIONS - 1);
    assign strobe_en      = run && !done && slot == clocks(ratio, index) - 3'd1;
    assign last           = strobe_en && final_decision;

    // next trial, held inside 0 to 127
    assign raised    = {1'b0, code} + {2'b0, step(ratio, index)};
    assign lowered   = {1'b0, code} - {2'b0, step(ratio, index)};
    assign next_code = dec ? (raised > {1'b0, CODE_MAX} ? CODE_MAX : raised[6:0])
                           : (lowered[7] ? 7'd0 : lowered[6:0]);

    // the last decision tests code + 0.5 and keeps the nearer code
    assign rounded = (dec && code != CODE_MAX) ? code + 7'd1 : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= CODE_START;
            offset_code <= '0;
            ratio       <= 1'b0;
            index       <= '0;
            slot        <= '0;
            done        <= 1'b0;
            fault       <= 1'b0;
        end else if (load) begin
            code  <= CODE_START;
            ratio <= 1'b0;
            index <= '0;
            slot  <= '0;
            done  <= 1'b0;
            fault <= 1'b0;
        end else if (resume) begin
            ratio <= 1'b1;
            index <= '0;
            slot  <= '0;
            done  <= 1'b0;
        end else if (run && !done) begin
            if (!strobe_en) begin
                slot <= slot + 3'd1;
            end else if (!final_decision) begin
                slot  <= '0;
                index <= index + 4'd1;
                code  <= next_code;
            end else begin
                // An end code may leave the offset beyond the trim range, so
                // fault stays set for the rest of the wake.
                done <= 1'b1;
                code <= rounded;
                if (!ratio)
                    offset_code <= rounded;
                if (rounded == 7'd0 || rounded == CODE_MAX)
                    fault <= 1'b1;
            end
        end
    end

endmodule
