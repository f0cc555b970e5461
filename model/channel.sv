// Real-number model of the analog channel: the bias and its ib detector, the
// diodes' dVBE in measure and at equal density, the threshold and trim DACs on
// the pair, and a comparator with seeded decision noise that only compares at
// each rising strobe, as the ctrl RTL runs the searches. The defaults are the
// tt corner at 1.2 V, and a bench compiled with CHANNEL_FIT takes its own fit
// from channel_fit.svh instead.
`timescale 1ns/1ps

`ifdef CHANNEL_FIT
`include "channel_fit.svh"
`endif

// tt defaults
`ifndef FIT_NF
`define FIT_NF 1.018
`endif
`ifndef FIT_TNF
`define FIT_TNF 1.5e-4
`endif
`ifndef FIT_TNOM_C
`define FIT_TNOM_C 27.0
`endif
`ifndef FIT_AREA_RATIO
`define FIT_AREA_RATIO 8.0
`endif
`ifndef FIT_CURRENT_RATIO
`define FIT_CURRENT_RATIO 1.0
`endif
`ifndef FIT_DVBE_MV
`define FIT_DVBE_MV 0.0
`endif
`ifndef FIT_EQUAL_RATIO
`define FIT_EQUAL_RATIO 1.0
`endif
`ifndef FIT_EQUAL_MV
`define FIT_EQUAL_MV 0.0
`endif
`ifndef FIT_THR_T_REF_C
`define FIT_THR_T_REF_C 80.0
`endif
`ifndef FIT_THR_BASE_MV
`define FIT_THR_BASE_MV 59.9
`endif
`ifndef FIT_THR_BIT0_MV
`define FIT_THR_BIT0_MV 0.754
`endif
`ifndef FIT_THR_BIT1_MV
`define FIT_THR_BIT1_MV 1.508
`endif
`ifndef FIT_THR_BIT2_MV
`define FIT_THR_BIT2_MV 3.016
`endif
`ifndef FIT_THR_BIT3_MV
`define FIT_THR_BIT3_MV 6.032
`endif
`ifndef FIT_THR_BASE_TC
`define FIT_THR_BASE_TC 0.0
`endif
`ifndef FIT_THR_STEP_TC
`define FIT_THR_STEP_TC 0.0
`endif
`ifndef FIT_VDD_REF_V
`define FIT_VDD_REF_V 1.2
`endif
`ifndef FIT_SUPPLY0_MV_PER_V
`define FIT_SUPPLY0_MV_PER_V -0.2
`endif
`ifndef FIT_SUPPLY15_MV_PER_V
`define FIT_SUPPLY15_MV_PER_V -0.2
`endif
`ifndef FIT_TRIM_LSB_MV
`define FIT_TRIM_LSB_MV 0.2
`endif
`ifndef FIT_OFFSET_MV
`define FIT_OFFSET_MV 0.1
`endif
`ifndef FIT_NOISE_MV_RMS
`define FIT_NOISE_MV_RMS 0.0997
`endif
`ifndef FIT_SETTLE_NS
`define FIT_SETTLE_NS 400.0
`endif
`ifndef FIT_IB_OK_FRACTION
`define FIT_IB_OK_FRACTION 0.55
`endif

// mismatch, none unless a spread fit gives it
`ifndef FIT_AREA_SIGMA_MV
`define FIT_AREA_SIGMA_MV 0.0
`endif
`ifndef FIT_DVBE_SIGMA_MV
`define FIT_DVBE_SIGMA_MV 0.0
`endif
`ifndef FIT_EQUAL_SIGMA_MV
`define FIT_EQUAL_SIGMA_MV 0.0
`endif
`ifndef FIT_THR_BASE_SIGMA_MV
`define FIT_THR_BASE_SIGMA_MV 0.0
`endif
`ifndef FIT_THR_STEP_SIGMA
`define FIT_THR_STEP_SIGMA 0.0
`endif
`ifndef FIT_TRIM_LSB_SIGMA
`define FIT_TRIM_LSB_SIGMA 0.0
`endif
`ifndef FIT_OFFSET_SIGMA_MV
`define FIT_OFFSET_SIGMA_MV 0.0
`endif

module channel #(
    // front end
    parameter real NF            = `FIT_NF,
    parameter real TNF           = `FIT_TNF,
    parameter real TNOM_C        = `FIT_TNOM_C,
    parameter real AREA_RATIO    = `FIT_AREA_RATIO,
    parameter real CURRENT_RATIO = `FIT_CURRENT_RATIO,
    parameter real DVBE_FIT_MV   = `FIT_DVBE_MV,
    parameter real EQUAL_RATIO   = `FIT_EQUAL_RATIO,
    parameter real EQUAL_FIT_MV  = `FIT_EQUAL_MV,

    // threshold DAC, input-referred at THR_T_REF_C and VDD_REF_V
    parameter real THR_T_REF_C   = `FIT_THR_T_REF_C,
    parameter real THR_BASE_MV   = `FIT_THR_BASE_MV,
    parameter real THR_BIT0_MV   = `FIT_THR_BIT0_MV,
    parameter real THR_BIT1_MV   = `FIT_THR_BIT1_MV,
    parameter real THR_BIT2_MV   = `FIT_THR_BIT2_MV,
    parameter real THR_BIT3_MV   = `FIT_THR_BIT3_MV,
    parameter real THR_BASE_TC   = `FIT_THR_BASE_TC,
    parameter real THR_STEP_TC   = `FIT_THR_STEP_TC,
    parameter real VDD_REF_V     = `FIT_VDD_REF_V,
    parameter real SUPPLY0_MV_PER_V  = `FIT_SUPPLY0_MV_PER_V,
    parameter real SUPPLY15_MV_PER_V = `FIT_SUPPLY15_MV_PER_V,

    // trim DAC and offset
    parameter real TRIM_LSB_MV   = `FIT_TRIM_LSB_MV,
    parameter real OFFSET_MV     = `FIT_OFFSET_MV,

    // comparator, wake and ib detector
    parameter real NOISE_MV_RMS  = `FIT_NOISE_MV_RMS,
    parameter int  NOISE_SEED    = 1,
    parameter real SETTLE_NS     = `FIT_SETTLE_NS,
    parameter real IB_OK_FRACTION = `FIT_IB_OK_FRACTION,
    parameter real IB_DEAD_FRACTION = 0.05,
    parameter bit  COMPARATOR_SIDE = 1'b0,

    // mismatch, drawn once at time zero when MISMATCH_SEED is not zero
    parameter int  MISMATCH_SEED      = 0,
    parameter real AREA_SIGMA_MV      = `FIT_AREA_SIGMA_MV,
    parameter real DVBE_SIGMA_MV      = `FIT_DVBE_SIGMA_MV,
    parameter real EQUAL_SIGMA_MV     = `FIT_EQUAL_SIGMA_MV,
    parameter real THR_BASE_SIGMA_MV  = `FIT_THR_BASE_SIGMA_MV,
    parameter real THR_STEP_SIGMA     = `FIT_THR_STEP_SIGMA,
    parameter real TRIM_LSB_SIGMA     = `FIT_TRIM_LSB_SIGMA,
    parameter real OFFSET_SIGMA_MV    = `FIT_OFFSET_SIGMA_MV
) (
    input  logic       pd,
    input  logic       cal,
    input  logic       thr_on,
    input  logic       half,
    input  logic       strobe,
    input  logic [3:0] code_q,
    input  logic [6:0] dac,
    input  real        temperature_c,
    input  real        vdd_v,
    input  real        ib_fraction,
    input  real        vbg_ratio,
    output logic       dec,
    output logic       ib_ok
);

    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
    localparam real KELVIN = 273.15;
    localparam real TRIM_CENTRE = 63.5;

    // bench controls
    // A bench holds the DAC code of measure (trim_hold >= 0) to compare a trip
    // with another run's code, and sets noise_scale to 0 for noiseless
    // decisions. area_mv sets the area term, common to both dVBEs, directly.
    int  trim_hold   = -1;
    real noise_scale = 1.0;
    real area_mv     = 0.0;

    // this instance's draw
    real dvbe_shift_mv  = 0.0;
    real equal_shift_mv = 0.0;
    real base_shift_mv = 0.0;
    real step_scale    = 1.0;
    real lsb_mv        = TRIM_LSB_MV;
    real offset_mv     = OFFSET_MV;

    // noise generator
    int unsigned noise_state    = 32'h9e3779b9 ^ NOISE_SEED;

    function automatic int unsigned next_state(input int unsigned state);
        int unsigned x;
        x = state;
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        return x;
    endfunction

    // Box-Muller from two uniform draws
    task automatic draw_gaussian(inout int unsigned state, output real value);
        real u1, u2;
        state = next_state(state);
        u1 = (real'(state) + 0.5) / 4294967296.0;
        state = next_state(state);
        u2 = (real'(state) + 0.5) / 4294967296.0;
        value = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endtask

    // one mismatch sample; a bench may call it again with another seed
    task automatic draw_mismatch(input int seed);
        int unsigned state;
        real value;
        state = 32'h85ebca6b ^ seed;
        repeat (8) state = next_state(state);
        draw_gaussian(state, value);
        dvbe_shift_mv = DVBE_SIGMA_MV * value;
        draw_gaussian(state, value);
        base_shift_mv = THR_BASE_SIGMA_MV * value;
        draw_gaussian(state, value);
        step_scale = 1.0 + THR_STEP_SIGMA * value;
        draw_gaussian(state, value);
        lsb_mv = TRIM_LSB_MV * (1.0 + TRIM_LSB_SIGMA * value);
        draw_gaussian(state, value);
        offset_mv = OFFSET_MV + OFFSET_SIGMA_MV * value;
        draw_gaussian(state, value);
        area_mv = AREA_SIGMA_MV * value;
        draw_gaussian(state, value);
        equal_shift_mv = EQUAL_SIGMA_MV * value;
    endtask

    real draw;

    initial begin
        if (MISMATCH_SEED != 0)
            draw_mismatch(MISMATCH_SEED);
        repeat (8) noise_state = next_state(noise_state);
    end

    // VBIC ideality with its temperature term, times kT/q
    function automatic real nf_vt_mv(input real temperature_c);
        return 1000.0 * NF * (1.0 + TNF * (temperature_c - TNOM_C)) * BOLTZMANN_OVER_Q * (temperature_c + KELVIN);
    endfunction

    // dVBE in measure, qy dense
    function automatic real dvbe_mv(input real temperature_c);
        return nf_vt_mv(temperature_c) * $ln(AREA_RATIO * CURRENT_RATIO) + DVBE_FIT_MV + area_mv + dvbe_shift_mv;
    endfunction

    // dVBE at equal density, where the ratio search nulls it with the offset
    function automatic real equal_dvbe_mv(input real temperature_c);
        return nf_vt_mv(temperature_c) * $ln(EQUAL_RATIO) + EQUAL_FIT_MV + area_mv + equal_shift_mv;
    endfunction

    // The threshold is a ratio of rppd resistors times the SoC's bandgap, so
    // it scales with vbg_ratio and with the share of ib that reaches the pin.
    function automatic real ib_scale();
        return ib_fraction * vbg_ratio;
    endfunction

    function automatic real threshold_mv(input int code, input real temperature_c);
        real base, step, supply;
        base = (THR_BASE_MV + base_shift_mv) * (1.0 + THR_BASE_TC * (temperature_c - THR_T_REF_C));
        step = (code[0] * THR_BIT0_MV + code[1] * THR_BIT1_MV + code[2] * THR_BIT2_MV + code[3] * THR_BIT3_MV)
               * step_scale * (1.0 + THR_STEP_TC * (temperature_c - THR_T_REF_C));
        supply = (SUPPLY0_MV_PER_V + (SUPPLY15_MV_PER_V - SUPPLY0_MV_PER_V) * code / 15.0)
                 * (vdd_v - VDD_REF_V);
        return (base + step + supply) * ib_scale();
    endfunction

    // trim DAC, zero at 63 with the half element set
    function automatic real trim_mv(input real trim);
        return (trim - TRIM_CENTRE) * lsb_mv * ib_scale();
    endfunction

    // comparator input in measure at a held DAC code, positive when hot
    function automatic real measure_mv(input int code, input int trim, input real temperature_c);
        return dvbe_mv(temperature_c) - threshold_mv(code, temperature_c) + offset_mv - trim_mv(trim);
    endfunction

    // comparator input in the ratio search, positive while the code is low
    function automatic real ratio_mv(input real trim, input real temperature_c);
        return equal_dvbe_mv(temperature_c) + offset_mv - trim_mv(trim);
    endfunction

    // dVBE rises about 0.19 mV/K and the threshold far less, so the input
    // crosses zero once over the range searched.
    function automatic real trip_c(input int code, input int trim);
        real cool, hot, middle;
        cool = -100.0;
        hot  = 250.0;
        if (measure_mv(code, trim, cool) > 0.0)
            return cool;
        if (measure_mv(code, trim, hot) <= 0.0)
            return hot;
        repeat (60) begin
            middle = 0.5 * (cool + hot);
            if (measure_mv(code, trim, middle) > 0.0)
                hot = middle;
            else
                cool = middle;
        end
        return 0.5 * (cool + hot);
    endfunction

    // bias and tail settle after pd falls; a wake shorter than that is filtered
    logic bias_up;
    assign #(SETTLE_NS, 0) bias_up = !pd;

    // written out, since a continuous assignment follows a function's arguments only
    assign ib_ok = bias_up && (ib_fraction * vbg_ratio >= IB_OK_FRACTION);

    // comparator
    // A decision taken before the bias has settled is made wrong on purpose,
    // so that a sequence that strobes early fails every check around it.
    real comparator_mv;
    real trim_code;
    bit  hot_side;

    always @(posedge strobe) begin
        if (pd) begin
            dec <= #2 1'b0;
        end else if (ib_scale() < IB_DEAD_FRACTION) begin
            // no tail current: the latch falls to its own side
            dec <= #2 COMPARATOR_SIDE;
        end else begin
            trim_code = (trim_hold >= 0 && thr_on) ? real'(trim_hold) : real'(dac) + (half ? 0.5 : 0.0);
            draw_gaussian(noise_state, draw);
            comparator_mv = offset_mv - trim_mv(trim_code) + NOISE_MV_RMS * noise_scale * draw;
            if (!cal)
                comparator_mv += thr_on ? dvbe_mv(temperature_c) : equal_dvbe_mv(temperature_c);
            if (thr_on)
                comparator_mv -= threshold_mv(code_q, temperature_c);
            hot_side = comparator_mv > 0.0;
            dec <= #2 bias_up ? hot_side : !hot_side;
        end
    end

    initial dec = 1'b0;

endmodule
