// Wake, offset calibration, ratio calibration, measure and decide, in clocks
// of the gated clock. The bias starts with en, in the trial state of the
// wake (inputs shorted, diodes at equal density, the first trial on the trim
// DAC), and once the synchronised enable is seen it settles for WAKE_CYCLES
// more. The SAR then runs the offset search and, with the switch on the
// diodes, the ratio search, each ending with its last decision. Measure turns
// on the threshold and the dense group's copies for one decision. With tmode
// set the ratio search is left out, the threshold stays at zero and every
// clock after the offset calibration decides.
`timescale 1ns/1ps

module sequencer #(
    parameter int WAKE_CYCLES = 8,
    parameter int MEAS_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       awake,
    input  logic       tmode,
    input  logic [3:0] code,
    input  logic       sar_last,
    output logic       busy,
    output logic       cal,
    output logic       thr_on,
    output logic       half,
    output logic [3:0] code_q,
    output logic       sar_load,
    output logic       sar_resume,
    output logic       sar_run,
    output logic       strobe_en,
    output logic       decide
);

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        OFFSET,
        RATIO,
        MEASURE,
        DECIDE,
        DONE
    } phase_t;

    phase_t     phase;
    logic [4:0] count;
    logic       tmode_q;

    assign busy       = phase != IDLE;
    assign sar_load   = phase == IDLE && awake;
    assign sar_run    = phase == OFFSET || phase == RATIO;
    assign decide     = phase == DECIDE || (phase == DONE && tmode_q);
    assign strobe_en  = decide;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            count      <= '0;
            cal        <= 1'b1;
            thr_on     <= 1'b0;
            half       <= 1'b1;
            code_q     <= '0;
            tmode_q    <= 1'b0;
            sar_resume <= 1'b0;
        end else if (!awake) begin
            phase      <= IDLE;
            cal        <= 1'b1;
            thr_on     <= 1'b0;
            half       <= 1'b1;
            sar_resume <= 1'b0;
        end else begin
            count      <= count + 5'd1;
            sar_resume <= 1'b0;

            case (phase)
                IDLE: begin
                    phase   <= WAKE;
                    count   <= '0;
                    cal     <= 1'b1;
                    half    <= 1'b1;
                    code_q  <= code;
                    tmode_q <= tmode;
                end

                WAKE:
                    if (count == 5'(WAKE_CYCLES - 1)) begin
                        phase <= OFFSET;
                        count <= '0;
                    end

                OFFSET:
                    if (sar_last) begin
                        if (tmode_q)
                            phase <= MEASURE;
                        else
                            phase <= RATIO;
                        count      <= '0;
                        cal        <= 1'b0;
                        half       <= !tmode_q;
                        sar_resume <= !tmode_q;
                    end

                RATIO:
                    if (sar_last) begin
                        phase  <= MEASURE;
                        count  <= '0;
                        thr_on <= 1'b1;
                        half   <= 1'b0;
                    end

                MEASURE:
                    if (count == 5'(MEAS_CYCLES - 1)) begin
                        phase <= DECIDE;
                        count <= '0;
                    end

                DECIDE:
                    phase <= DONE;

                default: ;
            endcase
        end
    end

endmodule
