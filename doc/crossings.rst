Crossing runs
=============

The specification's three corners tie each process to one supply and one
temperature. We also ran the shortest testbench of every block once at the
crossings that the corners leave out: ss at 1.32 V, ff at 1.08 V, tt at
1.08 V, and the rppd corners against MOS ss and ff. These runs are outside CI
and were made on the schematic of commit fea0b0f on 2026-12-25.

The supply crossings keep the corner's own process, temperature and resistor
corner (ss_cold is ss, −20 °C, rppd, cap and hbt wcs; ff_hot is ff, 110 °C,
all bcs). The resistor crossings ran from a throwaway configuration outside
the repository with these four corners and the project's library and
testbenches. Two of them, ss_res_wcs and ff_res_bcs, are the settings of
ss_cold and ff_hot.

==========  =======  ======  ======  ====  ===  ===
corner      process  vdd     temp    res   cap  hbt
==========  =======  ======  ======  ====  ===  ===
ss_res_bcs  ss       1.08 V  −20 °C  bcs   wcs  wcs
ss_res_wcs  ss       1.08 V  −20 °C  wcs   wcs  wcs
ff_res_bcs  ff       1.32 V  110 °C  bcs   bcs  bcs
ff_res_wcs  ff       1.32 V  110 °C  wcs   bcs  bcs
==========  =======  ======  ======  ====  ===  ===

Results
-------

The figure judged for each testbench is:

- threshold: supply sensitivity of the code-0 threshold over 1.08 to 1.32 V,
  within ±0.47 mV/V (the ±0.3 °C supply line of the error budget).
- tail: change of tail 2 and its DAC units between the calibration and trip
  source voltages at 110 °C, within ±0.1 %.
- dvbe: ΔVBE at 52.5 °C, within ±0.1 mV of 60.07 mV (tt, 1.2 V).
- noise: the preamp's own noise at its input. It has no limit of its own and
  is recorded for the decision-noise budget.
- comparator: wrong or missing decisions in the nine-step sequence, none.
- frontend: PTAT copy margin above VDSAT (at least 100 mV) and ib pin copy
  error (within ±0.1 %).

=======================  ==========  ==================  =================  ========
block                    bench       crossing            figure             result
=======================  ==========  ==================  =================  ========
pair, thr_dac, trim_dac  threshold   ss, −20 °C, 1.32 V  −0.09 mV/V         pass
pair, thr_dac, trim_dac  threshold   ff, 110 °C, 1.08 V  −0.35 mV/V         pass
pair, thr_dac, trim_dac  threshold   tt, 27 °C, 1.08 V   −0.15 mV/V         pass
pair, thr_dac, trim_dac  threshold   ss, rppd bcs        −0.10 mV/V         pass
pair, thr_dac, trim_dac  threshold   ss, rppd wcs        −0.09 mV/V         pass
pair, thr_dac, trim_dac  threshold   ff, rppd bcs        −0.35 mV/V         pass
pair, thr_dac, trim_dac  threshold   ff, rppd wcs        −0.35 mV/V         pass
pair tails, DAC units    tail        ss, −20 °C, 1.32 V  −0.087 %           pass
pair tails, DAC units    tail        ff, 110 °C, 1.08 V  −0.084 %           pass
pair tails, DAC units    tail        tt, 27 °C, 1.08 V   −0.081 %           pass
pair tails, DAC units    tail        ss, rppd bcs        −0.086 %           pass
pair tails, DAC units    tail        ss, rppd wcs        −0.086 %           pass
pair tails, DAC units    tail        ff, rppd bcs        −0.090 %           pass
pair tails, DAC units    tail        ff, rppd wcs        −0.098 %           pass
ptat_mirror, npn_array   dvbe        ss, −20 °C, 1.32 V  60.10 mV           pass
ptat_mirror, npn_array   dvbe        ff, 110 °C, 1.08 V  60.02 mV           pass
ptat_mirror, npn_array   dvbe        tt, 27 °C, 1.08 V   60.04 mV           pass
ptat_mirror, npn_array   dvbe        ss, rppd bcs        60.09 mV           pass
ptat_mirror, npn_array   dvbe        ss, rppd wcs        60.06 mV           pass
ptat_mirror, npn_array   dvbe        ff, rppd bcs        60.05 mV           pass
ptat_mirror, npn_array   dvbe        ff, rppd wcs        60.03 mV           pass
preamp                   noise       ss, −20 °C, 1.32 V  62 uV rms          recorded
preamp                   noise       ff, 110 °C, 1.08 V  110 uV rms         recorded
preamp                   noise       tt, 27 °C, 1.08 V   79 uV rms          recorded
preamp                   noise       ss, rppd bcs        67 uV rms          recorded
preamp                   noise       ss, rppd wcs        63 uV rms          recorded
preamp                   noise       ff, rppd bcs        109 uV rms         recorded
preamp                   noise       ff, rppd wcs        120 uV rms         recorded
preamp, strongarm        comparator  ss, −20 °C, 1.32 V  0 errors           pass
preamp, strongarm        comparator  ff, 110 °C, 1.08 V  0 errors           pass
preamp, strongarm        comparator  tt, 27 °C, 1.08 V   0 errors           pass
preamp, strongarm        comparator  ss, rppd bcs        0 errors           pass
preamp, strongarm        comparator  ss, rppd wcs        0 errors           pass
preamp, strongarm        comparator  ff, rppd bcs        0 errors           pass
preamp, strongarm        comparator  ff, rppd wcs        0 errors           pass
bias, inswitch           frontend    ss, −20 °C, 1.32 V  384 mV, −0.0003 %  pass
bias, inswitch           frontend    ff, 110 °C, 1.08 V  258 mV, 0.0005 %   pass
bias, inswitch           frontend    tt, 27 °C, 1.08 V   185 mV, −0.0009 %  pass
bias, inswitch           frontend    ss, rppd bcs        135 mV, −0.0004 %  pass
bias, inswitch           frontend    ss, rppd wcs        149 mV, −0.0004 %  pass
bias, inswitch           frontend    ff, rppd bcs        493 mV, 0.0023 %   pass
bias, inswitch           frontend    ff, rppd wcs        511 mV, 0.0036 %   pass
=======================  ==========  ==================  =================  ========

Every run passed. The tail figure at ff with rppd wcs (−0.098 %) is the
closest to its limit. ff with rppd wcs is not one of the specification's
corners, so no row holds it.

Commands
--------

Each run was started from the repository root under ``taskset -c 2``, with
an ``--out`` folder of its own. BENCH is one of frontend, dvbe, comparator, noise and threshold, which use
benches/blocks.toml. The tail testbench uses signoff/duithermtrip.toml and
adds ``--at temp=110``.

.. code-block:: sh

   signoff sim benches/blocks.toml BENCH --corner ss_cold --at vdd=1.32 -j 1
   signoff sim benches/blocks.toml BENCH --corner ff_hot --at vdd=1.08 -j 1
   signoff sim benches/blocks.toml BENCH --corner tt --at vdd=1.08 -j 1
   signoff sim /tmp/frontend_cross.toml BENCH --corner ss_res_bcs -j 1
   signoff sim /tmp/frontend_cross.toml BENCH --corner ss_res_wcs -j 1
   signoff sim /tmp/frontend_cross.toml BENCH --corner ff_res_bcs -j 1
   signoff sim /tmp/frontend_cross.toml BENCH --corner ff_res_wcs -j 1
   signoff sim signoff/duithermtrip.toml tail --corner ss_cold --at vdd=1.32 --at temp=110 -j 1

An earlier pass of the same runs, with the preamp's output capacitors at
500 fF, failed the comparator testbench at every crossing and at tt. Its
recovery decision (0.1 mV after −20 mV, 25 ns later) was decided wrong,
because the preamp's slower pole had not settled. The capacitors went back
to 200 fF. A second pass on a shift network with filtered cascode gates
passed as well and was superseded when the filter was taken out. The table
above is the third pass, on the design as it stands.

Ratio-calibrated front end
--------------------------

The front end of the ratio calibration changed ptat_mirror, npn_array,
inswitch, bias, the pair's feed cascode and the tail and trim side
cascodes, so the frontend, dvbe, threshold and tail testbenches were run
again at the crossings on the working tree after 5271c33 (2026-12-28), with
the same commands as above; the resistor crossings ran from a throwaway
configuration with the two corners that the specification's corners leave
out, ss_res_bcs and ff_res_wcs. preamp and strongarm have not changed since
fea0b0f, so the noise and comparator rows above stand. The frontend margin
is now the least margin above VDSAT of the two fixed copies and a steered
copy.

=======================  ==========  ==================  =================  ========
block                    bench       crossing            figure             result
=======================  ==========  ==================  =================  ========
pair, thr_dac, trim_dac  threshold   ss, −20 °C, 1.32 V  −0.11 mV/V         pass
pair, thr_dac, trim_dac  threshold   ff, 110 °C, 1.08 V  −0.62 mV/V         fail
pair, thr_dac, trim_dac  threshold   tt, 27 °C, 1.08 V   −0.16 mV/V         pass
pair, thr_dac, trim_dac  threshold   ss, rppd bcs        −0.12 mV/V         pass
pair, thr_dac, trim_dac  threshold   ff, rppd wcs        −0.66 mV/V         fail
pair tails, DAC units    tail        ss, −20 °C, 1.32 V  0.087 %            pass
pair tails, DAC units    tail        ff, 110 °C, 1.08 V  0.088 %            pass
pair tails, DAC units    tail        tt, 27 °C, 1.08 V   0.075 %            pass
pair tails, DAC units    tail        ss, rppd bcs        0.110 %            fail
pair tails, DAC units    tail        ff, rppd wcs        0.095 %            pass
ptat_mirror, npn_array   dvbe        ss, −20 °C, 1.32 V  60.12 mV           pass
ptat_mirror, npn_array   dvbe        ff, 110 °C, 1.08 V  60.04 mV           pass
ptat_mirror, npn_array   dvbe        tt, 27 °C, 1.08 V   60.06 mV           pass
ptat_mirror, npn_array   dvbe        ss, rppd bcs        60.11 mV           pass
ptat_mirror, npn_array   dvbe        ff, rppd wcs        60.04 mV           pass
bias, inswitch           frontend    ss, −20 °C, 1.32 V  372 mV             pass
bias, inswitch           frontend    ff, 110 °C, 1.08 V  246 mV             pass
bias, inswitch           frontend    tt, 27 °C, 1.08 V   176 mV             pass
bias, inswitch           frontend    ss, rppd bcs        124 mV             pass
bias, inswitch           frontend    ff, rppd wcs        498 mV             pass
=======================  ==========  ==================  =================  ========

Three runs fail and are listed here, not yet mended. The threshold's supply
sensitivity at ff and 110 °C is −0.62 mV/V at 1.08 V and −0.66 mV/V with
rppd wcs, against ±0.47 mV/V (−0.35 mV/V before the new front end); at 1.08
V it moves the threshold by about 0.15 mV, 0.8 °C, over the supply range,
against the budget's 0.3 °C, and the trip rows at ff_hot and 1.08 V stay
met. tail_conductance at ss and 110 °C with
rppd bcs is 0.110 % against 0.1 %, on side 1 of the pair, whose source
rises by ΔVBE at the trip; no row holds that crossing.

Channel model at the supply crossings
-------------------------------------

The model bench, whose block runs are the shortest runs of the drawn core
in the channel, was run once more at the two supply crossings on the
extracted core, commit fa5b1f9, 2026-12-26. At a crossing it fits the
model and reads its own calibration at all sixteen codes, and prints no
model_agreement, which is judged at tt alone.

.. code-block:: sh

   signoff sim signoff/duithermtrip.toml model --corner ss_cold --at vdd=1.32
   signoff sim signoff/duithermtrip.toml model --corner ff_hot --at vdd=1.08

==================  ===============  ===============  ==================  ======
crossing            code 0 trip      code 15 trip     worst over codes    result
==================  ===============  ===============  ==================  ======
ss, −20 °C, 1.32 V  50.91 °C         108.67 °C        −1.33 °C            pass
ff, 110 °C, 1.08 V  53.32 °C         111.18 °C        +3.32 °C            pass
==================  ===============  ===============  ==================  ======

The transistor trips at the same crossings, bisected to 0.5 °C, were 50.75
and 107.25 °C at ss and 53.25 and 110.75 °C at ff (clean-clone run of
824d34a), within 1.5 °C of the model's.
