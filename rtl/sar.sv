// Offset search for the trim DAC.
// The search starts from the MSB trial (code 64) that the channel settles on
// during wake, and tests one bit every three clocks: the first two let the
// pair outputs settle through their cap_cmim pole and the pair's source
// nodes, the third strobes the latch in its low phase and the bit is kept or
// cleared at its closing edge. With one clock of settling the decisions lagged
// the previous trial by about 9% of its step, all in one direction.
// A last decision with the half-LSB element steered to tail 2 rounds the
// result to the nearer code, so the residual stays within half an LSB.
`timescale 1ns/1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       run,
    input  logic       dec,
    output logic [6:0] trim,
    output logic       half,
    output logic       strobe_en,
    output logic       done,
    output logic       fault
);

    localparam logic [6:0] TRIM_MAX = 7'd127;
    localparam int SLOTS = 3;

    // step 6..0 are the trim bits, step 7 is the centring decision
    logic [2:0] step;
    logic       centring;
    logic [1:0] slot;
    logic       last;

    assign last      = slot == 2'(SLOTS - 1);
    assign strobe_en = run && !done && last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim     <= 7'd0;
            half     <= 1'b0;
            step     <= 3'd6;
            centring <= 1'b0;
            slot     <= '0;
            done     <= 1'b0;
            fault    <= 1'b0;
        end else if (load) begin
            trim     <= 7'b100_0000;
            half     <= 1'b0;
            step     <= 3'd6;
            centring <= 1'b0;
            slot     <= '0;
            done     <= 1'b0;
        end else if (run && !done) begin
            slot <= last ? '0 : slot + 2'd1;

            if (last && !centring) begin
                // keep the bit while the input still looks positive
                if (!dec)
                    trim[step] <= 1'b0;

                if (step == 3'd0) begin
                    centring <= 1'b1;
                    half     <= 1'b1;
                end else begin
                    step             <= step - 3'd1;
                    trim[step - 3'd1] <= 1'b1;
                end
            end else if (last && centring) begin
                half <= 1'b0;
                done <= 1'b1;

                if (dec && trim != TRIM_MAX) begin
                    trim  <= trim + 7'd1;
                    fault <= (trim + 7'd1) == TRIM_MAX;
                end else begin
                    fault <= (trim == 7'd0) || (trim == TRIM_MAX);
                end
            end
        end
    end

endmodule
