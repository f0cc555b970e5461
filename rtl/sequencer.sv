// Wake, calibrate, measure and decide, counted in clocks of the gated clock.
// The channel leaves power-down when the synchronised enable is seen, lets the
// bias settle for WAKE_CYCLES with the input switch in calibrate and the trim
// DAC on its MSB trial, hands the next CAL_CYCLES to the SAR, then switches to
// measure with the threshold on tail 2 and takes one decision. With tmode set
// the threshold stays at zero and a decision is taken on every clock after
// calibration.
`timescale 1ns/1ps

module sequencer #(
    parameter int WAKE_CYCLES = 16,
    parameter int CAL_CYCLES  = 24,
    parameter int MEAS_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       awake,
    input  logic       tmode,
    input  logic [3:0] code,
    output logic       busy,
    output logic       pd,
    output logic       cal,
    output logic       thr_on,
    output logic [3:0] code_q,
    output logic       sar_load,
    output logic       sar_run,
    output logic       strobe_en,
    output logic       decide
);

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        CALIBRATE,
        MEASURE,
        DECIDE,
        DONE
    } phase_t;

    phase_t     phase;
    logic [4:0] count;
    logic       tmode_q;

    assign busy      = phase != IDLE;
    assign sar_load  = phase == IDLE && awake;
    assign sar_run   = phase == CALIBRATE;
    assign decide    = phase == DECIDE || (phase == DONE && tmode_q);
    assign strobe_en = decide;
    assign thr_on    = (phase == MEASURE || phase == DECIDE || phase == DONE) && !tmode_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            count   <= '0;
            pd      <= 1'b1;
            cal     <= 1'b1;
            code_q  <= '0;
            tmode_q <= 1'b0;
        end else if (!awake) begin
            phase <= IDLE;
            pd    <= 1'b1;
            cal   <= 1'b1;
        end else begin
            count <= count + 5'd1;

            case (phase)
                IDLE: begin
                    phase   <= WAKE;
                    count   <= '0;
                    pd      <= 1'b0;
                    cal     <= 1'b1;
                    code_q  <= code;
                    tmode_q <= tmode;
                end

                WAKE:
                    if (count == 5'(WAKE_CYCLES - 1)) begin
                        phase <= CALIBRATE;
                        count <= '0;
                    end

                CALIBRATE:
                    if (count == 5'(CAL_CYCLES - 1)) begin
                        phase <= MEASURE;
                        count <= '0;
                        cal   <= 1'b0;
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
