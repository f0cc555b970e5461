Channel model
=============

The channel model is a real-number SystemVerilog description of the analog
channel (model/channel.sv). The project's own ctrl RTL drives it inside
model/duithermtrip_model.sv, which has the IP's pins, so the model wakes,
calibrates and decides exactly as the transistors do, in Icarus and in
microseconds of CPU time instead of minutes. We use it where transistor runs
are too slow: all sixteen codes at every corner, temperature sweeps, many
mismatch seeds and the SoC's reference voltage. Its parameters are fitted
at each corner from short DC runs of the same blocks and netlists that the
channel's sign-off simulates.

Equations
---------

The diodes give, in measure (thr_on high, qy dense),

    ΔVBE(T) = NF(T) · kT/q · ln(8 · r) + d + a + m,   NF(T) = NF · (1 + TNF · (T − TNOM))

and at equal density (thr_on low), where the ratio calibration runs,

    ΔVBE0(T) = NF(T) · kT/q · ln(r0) + d0 + a + m0

with the kit's npn13G2 terms NF = 1.018, TNF = 1.5e-4 /K and TNOM = 27 °C
(VBIC card in sg13g2_hbt_mod.lib), the 8:1 density of measure, and fitted
terms: r and d for qy − qx in measure (AREA_RATIO · CURRENT_RATIO is 8 · r,
DVBE_MV is d), r0 and d0 at equal density (EQUAL_RATIO, default 1, and
EQUAL_MV, default 0). The area term a, VT·ln(A_Y/A_X) of the kit's emitter
area draw, is common to both, so the ratio calibration cancels it. m and m0
are the mismatch of each configuration alone (the 8:1 copy ratio in
measure, for instance).

The threshold is a ratio of rppd resistors times the SoC's bandgap, so
every threshold term is multiplied by vbg_ratio and by the share of ib that
reaches the pin (ib_fraction). At code c with bits c0 to c3 the
input-referred threshold is

    Vth(c, T) = [B · (1 + αB·(T − 80 °C)) + Σ ck·Wk · (1 + αW·(T − 80 °C))
                 + S(c) · (vdd − vdd_fit)] · vbg_ratio · ib_fraction

where vdd_fit is the supply of the fit, B is the base, W0 to W3 the four bit weights (about 0.75, 1.5, 3.0
and 6.0 mV), αB and αW their small temperature terms and S(c) the supply
sensitivity, interpolated between codes 0 and 15. The bit weights are
fitted one by one, so a slip between two code bits shows in the model.

In the offset calibration the pair's inputs are shorted and the
comparator sees

    v = Vos − (dac + half/2 − 63.5) · LSB

in the ratio calibration

    v = ΔVBE0(T) + Vos − (dac + half/2 − 63.5) · LSB

and in measure

    v = ΔVBE(T) − Vth(c, T) + Vos − (dac − 63.5) · LSB + n

where dac is the trial code or, in measure, the ratio code, Vos is the raw
offset (systematic from the block runs, plus an optional mismatch draw),
LSB the trim step and n the decision noise, a Gaussian draw from a
fixed-seed generator at each strobe (in every configuration). The
comparator only compares. The SAR in the ctrl RTL does both searches and
their rounding decisions, so the residual after calibration is the RTL's.
After ideal calibrations the trip is where ΔVBE − ΔVBE0 meets Vth, which
holds neither Vos nor a.

The latch samples at each rising strobe and its output follows 2 ns later.
Three cases override the comparison.

* In power-down the latch reads 0.
* With ib_fraction · vbg_ratio below 0.05 the pair has no tail current, the
  latch falls to its own side (0) every time, and the SAR ends at trim 0.
* A strobe within SETTLE_NS (400 ns) of pd falling gives the wrong
  decision on purpose, because bias and tail have not settled, so a
  sequence that strobes early fails every check around it.

ib_ok rises SETTLE_NS after pd falls when ib_fraction · vbg_ratio is at
least 0.55 (the detector trips between 51 and 60% of nominal) and falls with
pd at once.

Ports and bench controls
------------------------

.. list-table:: channel ports
   :header-rows: 1

   * - port
     - type
     - function
   * - pd, cal, thr_on, half, strobe
     - in, logic
     - from ctrl
   * - code_q[3:0], dac[6:0]
     - in, logic
     - threshold code and trim DAC code from ctrl
   * - temperature_c
     - in, real
     - junction temperature in °C
   * - vdd_v
     - in, real
     - supply in V
   * - ib_fraction
     - in, real
     - ib at the pin over nominal (1.0 normal, 0.4 partly open, 0.0 open)
   * - vbg_ratio
     - in, real
     - SoC reference over nominal
   * - dec
     - out, logic
     - latch output, hot when high
   * - ib_ok
     - out, logic
     - ib detector

duithermtrip_model has the IP's pins (clk, en, rst_n, code, tmode in and
flag, valid, fault, trim out) and the same four real inputs. Its instances
are ``control`` (ctrl) and ``analog`` (channel), and logic_ok follows en up
20 ns after it rises and down 30 ns after it falls.

The channel provides the functions ``dvbe_mv(T)``, ``equal_dvbe_mv(T)``,
``threshold_mv(code, T)``, ``ratio_mv(dac, T)`` (the comparator input in the
ratio calibration) and ``trip_c(code, dac)``, the last being the junction
temperature where the decision flips at a code with the DAC code of measure
held and no noise. A bench can set ``analog.trim_hold`` (−1 is off) to hold
the DAC code while thr_on is high, which leaves both searches alone, set
``analog.noise_scale`` to 0 for noiseless decisions, set ``analog.area_mv``
for an area term of its own, and call ``analog.draw_mismatch(seed)`` for
another mismatch sample. A draw sets, in this order, the measure ΔVBE's own
shift (DVBE_SIGMA_MV), the threshold base (THR_BASE_SIGMA_MV), the code step
(THR_STEP_SIGMA), the trim LSB (TRIM_LSB_SIGMA), the raw offset
(OFFSET_SIGMA_MV), the area term (AREA_SIGMA_MV) and the equal-density
ΔVBE's own shift (EQUAL_SIGMA_MV), so the first five match the draws of a
seed before the ratio calibration.

model/model_tb.sv bisects the trip of each code on wake-and-decide polls and
prints, for each code c:

====================  ===================================================
line                  value
====================  ===================================================
``trip_code{c}_c``    trip temperature from the polls
``trim_code{c}``      trim pins at the trip, the offset code
``ratio_code{c}``     DAC code that measure used at the trip, the ratio
                      code from ctrl (``trim_hold`` replaces it in the
                      channel when set)
``closed_code{c}_c``  ``trip_c`` at trim_hold, or else at the ratio code
====================  ===================================================

With ``+sweep=1`` it prints one line a poll instead, ``sweep code N at T C:
flag F fault F trim N``, trim being the offset code.

Fit
---

benches/model.py runs five DC decks (benches/lib/model_blocks.cir and a
control section that it writes) on the bias, ptat_mirror and the drawn
core's extraction at the run's corner, four at a time. thr_on drives both
the copies' density and the threshold, as in the channel. With thr_on low
the copies run qy and qx at equal density and the threshold is at zero,
which is the state of both calibrations. With thr_on high qy is the dense
group and the threshold is steered, which is the state of measure.

.. list-table:: block runs
   :header-rows: 1

   * - run
     - temperature
     - supply
     - gives
   * - dvbe
     - swept 30 to 120 °C in 5 °C steps, thr_on low and then high
     - corner's
     - ΔVBE (qy less qx) at equal density and in measure, and from each
       a ratio and an offset term by least squares
   * - threshold_50c, threshold_110c
     - 50 and 110 °C
     - corner's
     - Vos and LSB from the calibration balance at trims 47.5, 63.5 and
       79.5, and the threshold at every code less that balance, from which
       B and W0 to W3 are fitted at each temperature and αB and αW follow
   * - supply_1.08v, supply_1.32v
     - 80 °C
     - 1.08 and 1.32 V
     - S at codes 0 and 15

The measure sweep gives r and d of the ΔVBE equation above, written as
CURRENT_RATIO and DVBE_MV. The equal-density sweep is fitted to

    ΔVBE_eq(T) = NF(T) · kT/q · ln(r_eq) + d_eq

and written as EQUAL_RATIO and EQUAL_MV. On a nominal die r_eq is close
to 1 and d_eq to 0. Under mismatch r_eq holds the npn groups' area ratio
and the copies' ratio at equal density, which the ratio calibration nulls
together with the offset.

The calibration sweeps run with thr_on low and the pair's inputs on qy,
and the threshold sweeps with thr_on high, inp on qy and inn following it
down by vid. Each balance is the vid where outp and outn cross in a DC
sweep, read from the sweep's record with linear interpolation, and must
cross exactly once.
The decks run without KLU, which failed the operating point at ss_cold and
1.32 V on an npn unit where the default solver does not. Each deck stops
at its first failed operating point (``set strict_errorhandling``), and
the bench runs it again with gmin at 1e-10 S. On sample 2 at tt, with the
extracted core, a dummy npn unit of ptat_mirror failed the operating point
of a threshold sweep at 110 °C, and without the stop the sweeps after it
failed one by one for ten minutes before the retry. That dummy is now two NMOS
diodes (design failures list). The fit is written
into the run folder as channel_fit.svh, a list of ``define`` lines that
channel.sv reads when it is compiled with CHANNEL_FIT. Without it every
parameter has its tt default.

The decision noise is the project's estimate from .noise (decision_noise
row): 0.0997 mV rms at tt, 0.088 mV at ss_cold and 0.120 mV at ff_hot.
SETTLE_NS is taken from the wake description at tt (vbn within 1% 0.28 µs
and ΔVBE 0.4 µs after en) and is not fitted.

.. list-table:: fitted parameters, working tree of 2026-12-26
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - r (current ratio)
     - 1.0255
     - 1.0258
     - 1.0261
   * - d (mV)
     - −0.287
     - −0.298
     - −0.314
   * - B at 80 °C (mV)
     - 59.917
     - 59.796
     - 60.022
   * - W0, W1, W2, W3 (mV)
     - 0.7535, 1.5071, 3.0135, 6.0221
     - 0.7530, 1.5058, 3.0103, 6.0135
     - 0.7520, 1.5058, 3.0129, 6.0235
   * - αB, αW (ppm/K)
     - 9.0, −32.0
     - 17.5, −14.8
     - −1.9, −79.2
   * - S at codes 0 and 15 (mV/V)
     - −0.240, −0.281
     - −0.198, −0.230
     - −0.422, −0.483
   * - LSB (mV)
     - 0.2136
     - 0.2092
     - 0.2146
   * - Vos (mV)
     - 0.035
     - 0.030
     - 0.057
   * - largest fit residual, ΔVBE and thresholds (mV)
     - 0.006, 0.019
     - 0.006, 0.022
     - 0.006, 0.017

Sign-off figures
----------------

The bench prints ``code_error_c``, the model's trip less 50 + 4·code °C,
worst over all sixteen codes, with the model running its own calibration
through the ctrl RTL and no decision noise (the transistor runs have
none either). Each code's trip is bisected on wake-and-decide polls to
0.05 °C and checked against ``trip_c`` at the trim that the polls read.

The configuration runs the same script twice. The codes bench
(``MODEL_TRANSISTORS=0``) runs at every corner and gives model_codes. The
model bench runs at tt, for model_agreement, and there also prints
``trip_delta_c``. The transistor trips at codes
0 and 15 are bisected to 0.1 °C with the channel's wake-and-decide runs
(benches/trip.py's Channel). The search starts from the final brackets of
the last sign-off run (0.075 °C wide), whose ends are checked first, and
widens them where a trip has moved. One trim LSB is about
1 °C, so the model then holds a DAC code while thr_on is high, and not the
code of its own search. That code comes from the transistor run nearest
the trip, which shows two codes: the offset code on the trim pins and the
ratio code, read from the buffered DAC bits tr0 to tr6 at the last strobe
before valid. The block runs give the pair's offset but not the
comparator's, so on a mismatch sample the model's offset code differs
from the channel's by the comparator's offset. On a sample the model
therefore holds the ratio code moved by the difference of the two offset
codes,

    held = ratio − trim + model trim

where model trim is the offset code of the model's own run at that code.
What remains between the two trips is the difference of the two offset
searches' residuals. The comparator's offset comes from mismatch, so on a
nominal die the model holds the ratio code itself, and there a code of
difference between the offset codes is only those residuals (63 against
64 at tt, which moved would have put model_agreement at 0.954 °C instead
of −0.193 °C). The bench also prints the model's trip at the ratio code
itself (``ratio_held_trip_code0_c``), which on a sample shows how far the
comparator's offset alone moves it.

The figures below were made by the model bench with the bench and row
entries of signoff/duithermtrip.toml in a scratch configuration
(``signoff sim CONFIG model --corner CORNER``), working tree of 2026-12-26.

.. list-table:: model bench
   :header-rows: 1

   * - corner
     - code_error_c
     - code 0
     - code 15
     - trim
     - run time
   * - tt, 1.2 V
     - 2.016 °C (code 0)
     - 52.016 °C
     - 109.771 °C
     - 64
     - 12.2 min
   * - ss_cold, 1.08 V
     - 1.349 °C (code 0)
     - 51.349 °C
     - 109.233 °C
     - 64
     - 32 s
   * - ff_hot, 1.32 V
     - 2.606 °C (code 0)
     - 52.606 °C
     - 110.053 °C
     - 64
     - 38 s

.. list-table:: model against transistors at tt
   :header-rows: 1

   * - code
     - transistor trip
     - transistor trim
     - model trip, trim held
     - delta
   * - 0
     - 51.938 °C
     - 64
     - 52.016 °C
     - +0.078 °C
   * - 15
     - 109.287 °C
     - 64
     - 109.771 °C
     - +0.484 °C

So ``trip_delta_c`` is 0.484 °C at tt, inside the ±1 °C of model_agreement.
In the clean-clone run of fa5b1f9 the tt run spent about 11 of its 12
minutes in ten transistor runs from a bracket of ±0.3 °C. From the last
run's final brackets it needs four, which run at once, and in the
clean-clone run of 7c3559e the model bench ended 35 minutes into the
specification check, whose runs all start together.
Across the codes the model's trips rise about 3.87 °C a code, not 4 °C, so
the error moves from about +2 °C at code 0 to about −0.2 °C at code 15.

Mismatch samples
----------------

The kit draws its mismatch per device instance as ngspice expands the
netlist, from the seed that signoff writes into every deck (``.option
seed=N``). Two decks with one seed therefore draw the same values only for
the instances that both expand in the same order, up to the first place
where they differ. A sample is one die inside one deck, and we make it one
die across the decks of a bench by expanding the same analog instances
first, in the same order, in every deck: the SoC's replica (xref), then
bias, ptat_mirror and core. benches/lib/model_blocks.cir places them so,
decide.cir instantiates xref ahead of the channel, and the channel netlist
lists bias, ptat_mirror and core ahead of the input switch, the
comparator, the buffers, logic_supply and ctrl.

Every deck prints the draws of a few devices (measure/die.py), and the
benches print them as ``die_`` lines.

.. list-table:: die lines
   :header-rows: 1

   * - line
     - device parameter
   * - die_replica_rsh
     - the kit's sheet-resistance mismatch parameter (nsmm_rsh) of the SoC's replica
   * - die_bias_vt_first_mv, die_bias_vt_last_mv
     - VT shift of the first and last MOS of bias
   * - die_ptat_vt_first_mv, die_ptat_vt_last_mv
     - VT shift of the first and last MOS of ptat_mirror
   * - die_core_vt_first_mv, die_core_vt_last_mv
     - VT shift of the first and last MOS of the core
   * - die_npn_area_first, die_npn_area_last
     - emitter area of the first and last npn unit of the core

The devices are found by walking the netlist as ngspice expands it, so the
same list serves the schematic and the extraction, whose device names
differ. A bench fails when two of its runs print different draws. The
model bench also fails when the channel's runs drew another die than its
block runs, and it checks that after its first round of transistor runs,
so a deck in the wrong order costs no bisection. The draws are printed
after each deck's analyses, because before the first analysis ngspice
reads the area of an npn unit whose area the kit leaves unset (every
nominal run) as 0.

On sample 1 at tt (schematic, the ratio-calibrated front end and ctrl of
2026-12-27), the model bench's block runs and the window bench's four
wakes printed the same draws. With the channel's buffers, logic supply and
ctrl listed ahead of its analog blocks (tests/faults/channel_order.patch),
the channel drew another die everywhere after the replica:

.. list-table:: sample 1 at tt
   :header-rows: 1

   * - line
     - block runs and channel
     - channel, buffers first
   * - die_replica_rsh
     - −0.139658
     - −0.139658
   * - die_bias_vt_first_mv
     - −2.65571
     - 19.53086
   * - die_ptat_vt_first_mv
     - −17.6869
     - −60.9149
   * - die_core_vt_last_mv
     - −0.129808
     - 0.2207762
   * - die_npn_area_first
     - 1.016186
     - 0.8494144
   * - die_npn_area_last
     - 1.090143
     - 0.9065566

The offset code at the pins read 62 at 52.7 °C in the correct order and
60 with the buffers first.

Mismatch rows
~~~~~~~~~~~~~

The project's own rows run the trip under the kit's mismatch models.

.. list-table:: mismatch rows
   :header-rows: 1

   * - row
     - bench and samples
     - figure and limit
   * - trip_error_mismatch
     - codes, 10 samples at every corner
     - code_error_c within ±5 °C
   * - no_flag_below_50_mismatch
     - codes, the same runs
     - trips_below_50 (codes whose model trip is below 50 °C), 0
   * - trip_sigma_code0, trip_sigma_code15 (stretch)
     - codes, the same runs
     - σ of the model's trip over the samples, 1.667 °C, which is the
       specification's 5 °C taken as 3σ
   * - trip_window_mismatch
     - window, 5 samples at tt
     - wrong_decisions, 0
   * - model_agreement_mismatch
     - model, 2 samples at tt
     - trip_delta_c within ±1 °C
   * - model_same_die
     - model, the same runs
     - die_differences, 0

The codes bench fits the model on each sample's die and runs the model's
own calibration at every code. The window bench (benches/window.py) wakes
the whole channel four times on each sample, at code 0 at 49.5 and 55 °C
and at code 15 at 105 and 115 °C, and counts wrong flags and faults. A
code-0 trip must lie between 50 and 55 °C, and a code-15 trip between 105
and 115 °C, 115 °C being only a bracket above the junction range.
model_agreement_mismatch needs two samples because signoff takes no fewer
for a sampled row, and a sample's transistor search starts ±0.3 °C about
the model's own trip on that die, since there is no last run to start
from. The runs below used the schematic core with the ratio calibration's
ctrl and model (2026-12-27).

.. list-table:: mismatch runs
   :header-rows: 1

   * - bench
     - result
     - time, 3 cores
   * - codes, nominal and 10 samples
     - code_error_c −3.51 to 7.35 °C, 2 of 10 outside ±5 °C;
       trips_below_50 1 on 2 samples (code 0 at 49.07 and 47.76 °C);
       σ of the trip 2.89 °C at code 0 and 2.49 °C at code 15
     - 4.7 min
   * - codes at ss_cold and ff_hot, nominal and samples 1 and 2
     - code_error_c 2.09 and 6.55 °C at ss_cold, 3.66 and 8.01 °C at
       ff_hot, no trip below 50 °C
     - 1.2 and 1.1 min
   * - window, 5 samples
     - 0 wrong decisions on samples 1, 3 and 4, 1 on samples 2 and 5 (no
       flag at 55 °C at code 0)
     - 11.6 min
   * - model, samples 1 and 2
     - model_agreement_mismatch 0.863 °C, model_same_die 0
     - 21.8 min
   * - model, nominal
     - model_agreement −0.193 °C
     - 10.3 min

.. list-table:: model against transistors at tt, codes 0 and 15
   :header-rows: 1

   * - die
     - transistor trip
     - trim, ratio
     - model trim
     - held code
     - model trip, held code
     - delta
     - model trip, ratio code held
   * - nominal
     - 52.088, 109.888 °C
     - 63, 64 and 63, 64
     - 64, 64
     - 64, 64 (the ratio code)
     - 51.939, 109.694 °C
     - −0.148, −0.193 °C
     - the same
   * - sample 1
     - 52.128, 108.743 °C
     - 62, 66 and 63, 67
     - 68, 68
     - 72, 72
     - 52.990, 109.053 °C
     - +0.863, +0.311 °C
     - 46.428, 103.670 °C
   * - sample 2
     - 57.612, 111.072 °C
     - 71, 70 and 69, 65
     - 68, 68
     - 67, 64
     - 57.348, 111.232 °C
     - −0.264, +0.160 °C
     - 60.604, 112.283 °C

Holding the ratio code alone misses by up to 5.7 °C, because on sample 1
the comparator's offset is about −1.1 mV and the model has none. Moved by
the difference of the offset codes, the held code brings all four trips
within 0.9 °C. The offset code is the channel's only measure of its
offset in these runs, so the comparison is as good as the offset search.
With the ctrl before the last two ratio decisions took four clocks, the
offset search left −0.55 mV at 110.96 °C on sample 2 (offset bench, which
then missed residual_offset there), and the same comparison missed by
2.3 °C at code 15.

Planted faults
--------------

tests/faults/channel_order.patch lists the channel's pin buffers,
logic_supply, ctrl and the buffers between them ahead of its analog
blocks. Nominal runs draw nothing and see the same circuit: a nominal wake
at 80 °C gave the same flag, offset code, ratio code and wake time
(2.801 µs) with and without it. Under a mismatch seed the channel then
draws another die than the model's block runs, and the model bench stops
after its first four transistor runs with die_differences = 8 on both
samples (signoff sim of the model bench on a patched copy, samples 1 and 2
at tt, 5.5 minutes on 3 cores). In the clean-clone run of 3b9b9b2 the
fault was not counted as caught: the bench raised an error after printing
that count, and signoff counts a fault as caught only where a row fails,
not where it gets no value. The bench now prints the count and the draws
that differ and ends without the trip comparison, so model_same_die reads
8 against 0: on a patched copy of the working tree after 386f5d3,
signoff sim of the model bench at tt with 2 samples printed
die_differences = 8 on both, and model_same_die was missed there with 8
draws while model_agreement stayed met at 0.181 °C. The fault's own run
in CI has not been made since.
model_agreement_mismatch gets no figure either, but model_same_die is the
fault's target, because its figure is exact while the trip comparison
sits within a few tenths of a degree of its limit.


tests/faults/thr_dac_fingers.patch gives bits 2 and 3 of the code DAC each
other's finger counts in one half of the mirrored finger row, in the
layout script and the schematic alike. Both bits then carry six fingers, so
codes 0 and 15 keep their fifteen fingers and their thresholds, and the
transistor rows at those codes cannot see it. Codes 4 to 7 rise by two
finger steps and codes 8 to 11 fall by two. The model bench on a patched
copy of the tree (after ``make layout``) read code_error_c = 9.267 °C at
tt, 8.626 °C at ss_cold and 9.754 °C at ff_hot, outside model_codes'
±5 °C, with codes 4 to 7 at 74.6 to 86.2 °C at ss_cold and codes 0 and 15
unchanged (working tree of 2026-12-26).

Records outside CI
------------------

These make targets run the model with each corner's fit and write small
CSV files under doc/, each marked as generated in its first line.
``make model-fit`` makes the fits (model/records.toml, the model bench
without its Icarus and transistor parts) into build/model. On 2026-12-26
the fits took 2.0 minutes for the three corners, the sweep 3 s, the
reference sweep 2 s, and the spread 6.9 minutes of block runs (the nominal
run and 10 samples, one at a time) and 8 s of model runs.

make model-sweep
~~~~~~~~~~~~~~~~

Every code is polled once a degree from −20 to 110 °C at each corner, with
decision noise, each poll a whole wake, calibration and decision
(doc/model_sweep.csv). On 2026-12-26 (working tree of that date) there was
no flag more than 5 °C below its threshold, no missing flag more than 5 °C
above it and no fault in the 6,288 polls. Near each trip the noise moves
the first flag by about a degree, and the trim read 62 to 65. At ff_hot code 15
trips at 110.05 °C without noise, so it raised no flag up to 110 °C.

make model-vbg
~~~~~~~~~~~~~~

The trips at every code are bisected with vbg_ratio from 0.90 to 1.10 at tt
(doc/model_vbg.csv). On 2026-12-26 (working tree of that date):

.. list-table:: trips against the SoC reference, tt
   :header-rows: 1

   * - vbg_ratio
     - code 0, model
     - code 0, schematic
     - code 15, model
     - code 15, schematic
   * - 0.90
     - 20.92 °C
     - 21.25 °C
     - 73.45 °C
     -
   * - 1.00
     - 52.02 °C
     - 52.75 °C
     - 109.77 °C
     -
   * - 1.10
     - 82.85 °C
     - 84.25 °C
     - 145.74 °C
     - 146 °C

The schematic figures are transistor trips bisected to 0.5 °C. About
nominal the trip moves 3.10 °C per percent of vbg at code 0 and 3.61 °C at
code 15. The SoC must therefore hold its reference within ±0.28% for a
trip error of ±1 °C at every code, and within ±0.8% to leave 2.2 °C of the
specification's ±5 °C to the channel, whose worst model error is 2.6 °C.

make model-spread
~~~~~~~~~~~~~~~~~

The block runs are repeated on mismatch samples at tt (``signoff sim
model/records.toml model_fit --samples N``, the kit's mismatch libraries
for MOS, resistors, capacitors and HBT), and the spread of each fitted
parameter is taken from them. Both ΔVBEs hold the npn groups' area term,
so we take the covariance of the two, evaluated at 80 °C, as the variance
of the area term (AREA_SIGMA_MV), and what each ΔVBE spreads beyond it as
its own part (DVBE_SIGMA_MV in measure, EQUAL_SIGMA_MV at equal density).
The npn units are also counted: the kit draws 10% σ of emitter area for
every instance, so with eight units in each group ln(A_Y/A_X) spreads by
0.1·√(1/8 + 1/8), and the larger of the counted and sampled area term is
used. The threshold, trim and offset spreads are taken as before. The model
then runs 200 fixed seeds (doc/model_spread.csv) and prints each code's
trip spread and the worst code.

The steps of ``make model-spread`` were run on the schematic core with the
ratio calibration's ctrl and model (2026-12-27), because the drawn core
was being redrawn, so doc/model_spread.csv is still the record of the
first design. With 10 block samples the parameters spread as below.

.. list-table:: block spread at tt, 10 samples, ratio-calibrated front end
   :header-rows: 1

   * - parameter
     - σ
   * - area term at 80 °C, sampled (counted: 1.56 mV)
     - 1.72 mV
   * - measure ΔVBE beyond the area term
     - 0 (the sampled covariance exceeds the measure ΔVBE's own variance)
   * - equal-density ΔVBE beyond the area term
     - 0.10 mV
   * - base threshold B
     - 0.53 mV
   * - code step (sum of W0 to W3)
     - 1.0%
   * - trim LSB
     - 2.4%
   * - raw offset Vos
     - 0.56 mV

Over 200 seeds the trip's σ was 2.72 to 2.79 °C, largest at code 15, and
13 to 20 of the 200 seeds lay outside ±5 °C at each code, most at code 0.
The ratio calibration takes the area term out, as planned, and what is
left is mostly the base threshold, whose copies are not yet sized for
matching (0.53 mV, about 2.7 °C σ). In the first design the trip spread
by 22.7 to 23.1 °C σ with 166 to 169 of 200 seeds outside ±5 °C.

The raw offset in this table is the pair's balance alone, because the
comparator's own offset is not in the DC fit. That does not move the
model's trip, since both calibrations null the offset, but it does matter
when the model holds a code of the transistors (see Sign-off figures).
