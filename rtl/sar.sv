// Trim searches of the offset and the ratio calibration.
// Each search moves a trial code up while the comparator reads a positive
// input and down otherwise, with the half-LSB element on, so the last decision
// rounds to the nearer code. The steps shrink more slowly than by halves, so a
// decision taken before the previous step has settled is made good by the
// steps after it, and the large early steps can take two clocks each. The
// offset search starts from 63.5 and its result is kept for the trim pins; the
// ratio search starts from that result. Trial codes saturate at 0 and 127.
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
    localparam int OFFSET_DECISIONS = 9;
    localparam int RATIO_DECISIONS  = 8;

    // schedule
    // Clocks of each decision, counted from the step before it, and the step
    // that follows it. With two clocks the pair outputs still lag the step by
    // up to 18% and the latch's kick by about one LSB, with three by 4.5% and
    // 0.15 LSB, so each step is less than the sum of the steps after it by
    // more than the lag that its own decision may carry.
    function automatic logic [2:0] clocks(input logic ratio, input logic [3:0] index);
        if (!ratio)
            case (index)
                4'd0:    return 3'd1;
                4'd1,
                4'd2,
                4'd3,
                4'd4,
                4'd5:    return 3'd2;
                default: return 3'd3;
            endcase
        else
            case (index)
                4'd0:    return 3'd1;
                4'd1,
                4'd2,
                4'd3,
                4'd4:    return 3'd2;
                default: return 3'd3;
            endcase
    endfunction

    function automatic logic [5:0] step(input logic ratio, input logic [3:0] index);
        if (!ratio)
            case (index)
                4'd0:    return 6'd40;
                4'd1:    return 6'd16;
                4'd2:    return 6'd12;
                4'd3:    return 6'd6;
                4'd4:    return 6'd4;
                4'd5,
                4'd6:    return 6'd2;
                default: return 6'd1;
            endcase
        else
            case (index)
                4'd0:    return 6'd16;
                4'd1:    return 6'd12;
                4'd2:    return 6'd6;
                4'd3:    return 6'd4;
                4'd4,
                4'd5:    return 6'd2;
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
            code   <= '0;
            offset_code <= '0;
            ratio  <= 1'b0;
            index  <= '0;
            slot   <= '0;
            done   <= 1'b0;
            fault  <= 1'b0;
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
