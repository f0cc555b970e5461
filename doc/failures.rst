Design failures
===============

Each entry is a failure met while the first cut was built, with its cause
and the fix that went in.

Bench reference loop oscillated
  The first bench reference regulated its PMOS copy on the error between the
  sensed pin current and the replica current. The sensed current included
  capacitive current, so the loop rang between 15 and 370 µA in the
  transient and one run took over 10 minutes. The copy is now a cascode
  mirror whose cascode gate is regulated on the two drain voltages, which
  leaves under 0.003% of copy error.

Plain cascode reference left 0.19% of copy error
  At ff_hot the reference-side cascode of the bench mirror sat close to
  triode. Regulating the copy cascode's gate so that both mirror devices see
  the same source-drain voltage removed it.

PTAT copies settled too slowly
  With the PTAT unit at l = 10 µm about 10 pF hung on vbp, charged by 5 µA,
  and ΔVBE took 870 ns to settle, more than the wake phase. The unit was cut
  to l = 5 µm at the same W/L, which settles ΔVBE in 0.29 µs for a PTAT ratio
  error of 0.12 to 0.28% over corners.

Bias leaked 192 nA in power-down at ff_hot
  The single pin switch (l = 0.5 µm) leaked 62 nA from the pin and the two
  vbp sink units another 104 nA. The pin switch became a stack of two short
  devices, whose threshold is higher, and the sink got a series switch,
  which brought the bias block to 37 nA.

SR latch hysteresis in the comparator
  The NAND SR latch loaded the StrongARM outputs with a gate capacitance that
  depends on the held state, which gave 2 to 10 mV of hysteresis at the
  latch input, and ±0.4 mV inputs were decided wrong. A two-inverter buffer
  on each side now gives both outputs the same load in reset.

Reference replica short by about 1%
  The bench reference is {vbg} across a kit rppd replica. At l = 461.5 µm
  the replica came out about 1% below the plan's 120 kΩ in the tail bench,
  so every bench ran on a current about 1% high. It was lengthened to
  l = 466.8 µm.

Body effect moved the fitted thresholds
  With the pair's bodies at vss, the 60 mV source step at the trip changed
  the threshold voltage of M2 and the fit gave rs_half = 40.60 µm and
  step_len = 29.49 µm. With the bodies on their own sources (isolated NMOS)
  the same fit gives 44.75 µm and 33.81 µm, and the source step no longer
  reaches the threshold through the body.

Trip bench never saw valid rise
  The trip bench read benches/lib/ctrl_rtl.spice through an .include. The
  d_cosim line in that file names the compiled logic under $ROOT, which is
  replaced only in text that the bench writes itself, so ngspice looked for a
  literal "$ROOT/build/rtl/ctrl.vvp" and the logic never ran. The bench now
  reads the included files into its deck and replaces $ROOT there.

Comparison read as redirection in the wake deck
  A comparison written with ">" in the wake deck's control block was read
  by ngspice as output redirection, and the figure was never computed.
  Comparisons in the decks are written with gt.

Transients too slow for the plan's sign-off time
  The channel with the logic in d_cosim simulates at about 25 s per µs on
  one thread, so the wake deck (5.4 µs) takes over two minutes a run. The
  offset staircase was kept in one transient of 4 µs and the fault aimed at
  the wake bench, as the design review asks.

Open ib pin gave a flag without a fault
  With the ib pin open, code 0 and the junction at 80 °C (tt), calibration
  ended at trim 85, inside the range, so fault stayed low and flag read high.
  With no bias the comparator's decisions follow whatever the unbiased
  circuit settles to, and the search can stop at any code. The bias block
  now has a detector, a bias unit against a weak PMOS load, and ctrl reads
  its output with the decision. The same run (make decide CODE=0 TJ=80
  IB=open) now gives fault high, flag low.

Offset record had no staircase
  The offset deck saved only the difference v(q1,q8_switch), and ngspice
  builds such an expression from the saved node voltages, so every run ended
  with "no such vector q1". The deck now saves q1 and q8_switch and writes
  their difference.

Power-down current three times the limit at ff_hot
  The supply bench gave 6.04 µA in power-down at ff_hot against the
  specification's 2 µA. An operating point with each block on its own supply
  source put 3.20 µA in ctrl's kit cells, 0.60 µA in the preamp's twelve tail
  units at VGS = 0, 0.55 µA in the kit buffers and 0.47 µA in the core, and
  the running clock added about 1.1 µA through the clock pin's input buffer
  and the clock gate. A tail switch in the preamp and the clock pin taken
  straight to the clock gate left 4.37 µA static and 5.28 µA in the supply
  bench, still dominated by the logic. ctrl was then split into a core on a switched supply (a PMOS header
  opened by en, with a clamp, a 2 pF decoupling capacitor and a supply sense
  that holds the core in reset until its supply is up) and an always-on part
  of nine kit latches that hold flag, fault and trim. The same operating
  point now gives 1.21 µA, and the supply bench 1.30 µA.

Switched logic supply dipped by 225 mV
  With 2 pF on the switched supply and the strobe driver on it, the supply
  bench showed a dip of 225 mV at ff_hot during the wake. The logic still
  decided correctly, but the margin was thin. Moving the strobe driver, whose
  load is the latch's clock gates, to vdd and growing the capacitor to 4 pF
  left 188 mV. A header of one 60 µm finger in place of 20 µm left 139 mV.
  The dip is the charge of the core's clock tree at each edge, about 0.5 pC.
  With 8 pF the ff_hot transient stopped at 2.81 µs, as the bias shut down,
  on a time step too small in the npn array, so the capacitor went back to
  4 pF. The dip stays on the pending list with its best figure.

Supply bench stalled at ff_hot on the clock node
  The first supply transient at ff_hot stopped at 0.63 µs with a time step too
  small at clk, which the bench drove through 100 Ω with nothing else on the
  node. The clock pin's wire (20 fF) was added to the bench, after which the
  run completes.

Residual offset of 0.45 mV from unsettled trials
  With one clock of settling per SAR bit, the offset bench at tt (two mismatch
  samples) gave 0.25 and 0.45 mV. The wake record showed the pair outputs
  still about 9% of a step from their final value at each strobe, always on
  the side of the previous trial. Each bit now has two clocks of settling and
  a strobe clock. The first two samples then gave 0.05 and 0.15 mV (the
  mismatch draw had moved with the devices added in between), and the ten
  samples of the clean-clone CI run stay within 0.25 mV at every corner.

Benches ended before the longer calibration
  With three clocks per bit valid rises 0.4 µs later, and the offset bench's
  staircase began before valid ("valid did not rise before the staircase
  started"). The staircase, the wake cycles, the trip and supply transients
  were moved out by 0.4 µs.


Threshold followed the supply
  The pair's drains sat on RD from vdd. At the trip the source of M2 is ΔVBE
  below that of M1, so VDS(M2) exceeded VDS(M1) by about 60 mV, and the
  output conductance turned the drain voltage into an input-referred error
  of about 2.3 mV/V (DC threshold bench, 80 °C, code 0). Code 0 tripped at
  55.25 °C at ff and 1.08 V. M1 and M2 now have cascodes whose gates follow
  their own inputs through a level shift, so each drain sits a fixed 0.13 to
  0.16 V above its source. The same bench gives −0.09 to −0.35 mV/V.

Filtered cascode gates made trips early
  A capacitor on each cascode gate, added for noise, slowed the gate's
  tracking of inn's step at measure. The gate's slew current reached the
  output through M2's drain capacitance, left 0.6 mV on the pair output at
  the code-15 decision (ss, 108 °C), and the trips came 2 to 3 °C early. The
  gates are left unfiltered.

Preamp capacitance broke the comparator bench
  With 500 fF on the preamp outputs, for noise, the comparator bench's
  recovery decision (0.1 mV, 25 ns after −20 mV) was decided wrong at every
  crossing and at tt, because the slower pole had not settled. The
  capacitors went back to 200 fF.

DC sweep failed at ff, 110 °C, 1.32 V
  An operating point after alter hit NaN in the rppd thermal node. The DC
  threshold bench now reads its operating points from the sweep, with
  reltol=1e-5.

No EXTBlock on Magic's rppd
  Magic writes no EXTBlock over its rppd, and LVS saw no resistors in the
  layout. layout/extblock.py adds EXTBlock over each rppd body and its heads,
  grown by 0.18 µm, right after Magic writes the GDS.

Isolated wells floated
  Ties drawn as ptap inside nBuLay left each p-well a net of its own, so the
  bodies of M1 and M2 missed their sources. Magic joins ptap only to the
  global substrate. The tub ties are now psd on a painted pwell.

Device generator dialog in batch mode
  magic::gencell with an empty instance name opens its parameter dialog and
  fails in batch. Every device now gets a serial name.

MIM squares stop at 30 µm
  Magic's cap_cmim generator draws no square above 30 µm, so each 1.7 pF
  output capacitor is two 23.79 µm squares, in the schematic as well.

Wire resistance moved the core's threshold by up to 2 mV
  With 0.3 µm Metal3 everywhere the extracted threshold at tt was 0.9 mV off
  the schematic's. Widening only the Rs chain nets gave −1.8 to −2.2 mV,
  because the drop along thin vss tracks gave the bias units different
  source voltages, and a unit's current moves about 2% per millivolt. With
  vss at 6 µm, vdd at 2 µm and the chain nets at 3 µm, the shift is −0.084
  to +0.040 mV over the corners.

Core threshold bench took 6 to 7 minutes a corner
  The core extracted with wire resistance has about 6,000 resistors, and
  ngspice's default solver spent minutes in gmin stepping. KLU brings a
  corner to about a minute, and the schematic's ff_hot operating point then
  needs rshunt=1e12 to converge.

Supply transient stalled at ss_cold
  With the default gmin the 1x npn stopped the kit-cell transient at bias
  start-up (0.30 µs, time step too small). Turning self-heating off did not
  help. A gmin of 1e-10 S fixed it and is set in the supply bench. It moved
  the tt power-down current from 0.1313 to 0.1316 µA.

A 10 ns step limit stalled the supply bench
  A larger step limit, tried to shorten the kit-cell transient, stalled in
  the same device at 1.15 µs at tt and was hardly faster. The limit stays at
  2 ns. KLU was slower as well (1756 s for 3.95 µs).

ib detector tripped near 12% of ib
  The detector's weak PMOS load carried only 0.2 to 0.3 µA against the
  unit's 2.5 µA. It was replaced by a fixed rppd load.

A swap of trim bits 2 and 3 was not caught
  With no mismatch the SAR ends at 64, where bits 2 and 3 are both clear, so
  every trial of those bits decides the same way and the swapped search
  also ends at 64. The planted fault swaps bits 5 and 6, whose trials differ.

Residual offset regressed on the extracted core
  With the drawn core extracted, the offset bench gave 0.45 mV at two of ten
  samples at tt and at the first sample at ss_cold, against the 0.4 mV limit
  (commit 8730712). In the clean-clone run of 4a7f3e9, whose mismatch draws
  differ, it gave 0.35 mV at tt and ss_cold and ±0.55 mV at ff_hot.
  The schematic of the same design gives −0.05 to 0.15 mV over the same ten
  seeds at tt. Every residual above 0.2 mV came with a trim whose low bits
  were all set (61, 63, 71, 79), so the search fell short at a carry into a
  higher bit. Reruns of tt sample 3 outside CI found the cause. With the MOS
  mismatch off the extracted core still ended at trim 63 with 0.25 mV, and a
  wake of 24 clocks gave the same, so it is neither mismatch nor start-up.
  The extraction couples the half line to the cascode gate of M2 (18 fF) and
  code3 to that of M1 (17 fF). The gates are high-impedance nodes with a
  time constant near 150 ns, so the kick of the centring trial is still
  moving M2's drain at the strobe. With those two capacitors taken out of
  the extracted netlist the same run gave 0.05 mV.

  Attempt 1: the core script now routes g1 and g2 last in each row's
  channel, each between two tracks of the row's tie net, and puts a vss
  shield on both sides of their spines. No logic net couples more than
  1.1 fF to any net of the pair afterwards (it was 18 fF), and the gates
  gained about 125 fF to vss and 40 fF to vdd each. With no mismatch the
  residual at tt went from 0.25 to 0.05 mV. With mismatch (ten samples,
  signoff sim ... offset --samples 10, outside CI) it is −0.35 to 0.15 mV at
  tt, −0.35 to 0.25 mV at ss_cold and −0.55 to 0.45 mV at ff_hot, two
  samples outside. At ff_hot the residual grows with the raw offset: the
  samples with raw offsets of −11.1 and +6.5 mV (trims 8 and 96) end at
  −0.55 and +0.45 mV, about 5 to 7% of the raw offset, and those within
  1 mV of zero end within ±0.05 mV. So the search leaves a fixed fraction of
  the correction undone, as a trim step that has not settled at the strobe
  would. The worst sample rerun with a 10 MHz clock, every slot twice as
  long, ended at trim 10 with 0.05 mV; with an ideal buffer on vcas it
  stayed at −0.55 mV, so the cascode bias line was not the slow node.

  Attempt 2, withdrawn: probes of that sample showed the trim DAC's side
  node ys2 still moving 3 to 12 mV in the last 50 ns before each strobe. At
  trim 8 the side 2 cascode carries the current of eight fingers, about
  0.15 µA, and its 1/gm in weak inversion (n·VT/I) is then about 200 kΩ, so
  a step of the side current settles over several slots. A 2.5 µA bias
  unit on each side kept both side cascodes above 2.5 µA. With an 11 mV
  input offset forced at ff_hot and no mismatch, the search ended at trim 8
  with the residual below the staircase (under −0.8 mV) without the units,
  and at trim 12 with 0.05 mV with them; over ten mismatch samples at each
  corner the residual stayed within −0.15 to 0.25 mV. But the units lower
  ys and with it the trim fingers' drains: tail_conductance went from
  −0.090 to −0.117% at ff_hot, the code 0 trips came 0.5 to 1 °C lower
  (50.75 °C at ss_cold), and in the clean-clone run of a81f349 the trip run
  at code 15, 110.5 °C, ff_hot at 1.08 V failed its operating point. That
  run was stopped and the units were taken out again. Two unit cascodes on
  each side brought tail_conductance back to −0.096% with the units on the
  tail bench; the rest was not run with them.

  Attempt 3, kept: the keep-alive units again, with each side cascode two
  units wide (w = 64 µm, 16 fingers). tail_conductance is −0.084, −0.088
  and −0.096% at tt, ss_cold and ff_hot (signoff sim of the tail bench).
  In a run of the whole specification check on the merged extraction,
  outside CI (signoff run --only spec), the ten samples end within −0.15
  to 0.25 mV at tt, −0.25 to 0.25 mV at ss_cold and −0.15 to 0.15 mV at
  ff_hot; every trip run solved its operating point at the first try, the
  code 0 trips are 50.75 to 53.25 °C, and decision_noise is 0.0997,
  0.088 and 0.120 mV rms. The trip bench now runs a run whose operating
  point fails once more with gmin 1e-10 S, and says so in its output.

Supply bench did not start at ss_cold on the extracted core
  With the drawn core extracted, the kit-cell supply transient at ss_cold
  fails its operating point and then its first time point on the 1x npn13G2,
  which carries no current in power-down at −20 °C (time step too small). tt
  and ff_hot run. gmin of 1e-9 and rshunt of 1e12 on the same deck fail in
  the same way. With the merged extraction, reruns of the ss_cold deck
  outside CI gave: the default gmin passes the operating point, and the
  transient stalls at 0.32 µs on a unit of the 8x npn; 1e-9 S alone fails
  the operating point; 1e-9 S with rshunt of 1e11 ohm stalls at 0.30 µs;
  trap integration, and reltol of 1e-3, stall at 0.107 µs; a 0.5 ns step
  limit passes the start-up with 46% more time points up to 0.7 µs. 1e-9 S
  with rshunt of 1e10 ohm passes the start-up at ss_cold (run to 2.6 µs),
  but at ff_hot the same deck reached 0.30 µs in 13 minutes against 0.35 µs
  in 2.7 minutes with the deck's own options, and the rshunt resistors add
  about 0.04 µA to the power-down figure (1.4875 against 1.4506 µA in a DC
  run at ff_hot). The rows of that bench at ss_cold stay on the pending
  list. With the trim keep-alive units of the withdrawn offset attempt the
  deck passed the operating point at ss_cold and stalled at 0.40 µs on a
  unit of the 8x npn.
  On the design before those units, a pulse source whose corners are
  time points that the transient must hit, one every 0.5 ns from 0.1 to
  0.6 µs, with the default gmin, stalled at 0.322 µs on the same unit;
  and reltol of 1e-3 at tt, tried to shorten the bench, stalled at
  0.105 µs on it. With the keep-alive units and the wider side cascodes
  of the design now, the deck at ss_cold fails its initial time point on
  a unit of the 8x npn (run of the whole specification check outside CI).

  Fixed. Reruns of the ss_cold deck outside CI, each from the deck that
  signoff wrote, showed first that the operating point fails for want of a
  DC solution of the powered-down logic: with the npn units' self-heating
  off it still failed, on a singular matrix at a PMOS of ctrl's core, whose
  inner nodes sit between off transistors while the header is open. The
  bench now ramps its supplies from zero in 20 ns and starts the transient
  from all nodes at zero (uic). From there, with gmin 1e-10 S and
  self-heating, ss_cold stalled at 0.60 µs after ngspice's temperature
  limiting read NaN; with self-heating off, at 0.80 µs; with the default
  gmin and self-heating, at 1.85 µs; each time on an npn unit at a clock
  edge. gmin 1e-9 S with rshunt 1e10 ohm ran to the end at ss_cold, with
  and without self-heating, to the same figures; with self-heating the same
  options stalled tt at 0.31 µs after a NaN temperature. reltol of 1e-3
  stalled tt at 0.104 µs even from uic. The supply bench is now a command,
  benches/supply.py, that puts selft=0 on each npn13G2 line of the netlist
  and runs the deck with gmin 1e-9 S and rshunt 1e10 ohm at every corner.
  With en at 0.4 µs (below), those options stalled ss_cold at 2.50 µs on a
  unit of the 8x npn, as did the same with up to 40 iterations a time point;
  rshunt of 1e9 ohm stalled it at 2.65 µs. An absolute current tolerance of
  100 pA in place of 1 pA took it to the end, and with up to 40 iterations
  as well it ran to the end at all three corners, with the figures of the
  1 pA runs at tt and ff_hot to within 0.05 mV and 0.01 µA, and about a
  fifth faster (the deck of e05fece, run outside CI from the deck that
  signoff sim wrote). ngspice's convergence test of a bipolar device holds
  its currents to reltol times the current plus abstol, and with 1 pA that
  is likely what a cold unit's small branch currents failed; this was not
  traced further.

First poll after power-up drew more current
  The power-up start moved the tt figures of the supply bench: active
  current 129.2 against 125.5 µA from the solved power-down state, and the
  switched supply's droop 100.4 against 67.1 mV. A record of vdd current
  showed the power-up still settling when en rose at 0.1 µs (8 µA at 99 ns,
  halving about every 20 ns), and the wake that followed drew 12 µA more
  from 0.3 to 1 µs. The droop of every clock edge from 1 µs to valid was
  within 6 mV of the other start but one, at 2.25 µs, where it was
  100.4 against 66.5 mV. en now rises 0.4 µs in, and the droop is taken
  from 0.9 µs after en, as before. With the power-up settled by then, the
  bench gave 129.3 µA and 100.5 mV at tt (signoff sim of the supply bench
  on e950f4b, outside CI), the figures of the start at 0.1 µs, so the
  difference lies in the powered-down state that each start reaches, not
  in the settling: the DC solution fixed the unpowered logic's floating
  nodes through gmin, the power-up through the transient itself.

Channel transients slow with the drawn core
  Magic extracts every finger of a multi-finger MOSFET as a device of its
  own, so the extracted core held 610 MOSFETs against 60 in its schematic.
  A wake-and-decide run at tt took 119 s, 98 s of it loading the PSP
  devices, against about half that on the schematic, and CI of the last
  commit in that state did not finish within its 7,200 s.
  layout/merge.py now joins the fingers that share all four nets, model,
  finger width and length into one device with ng fingers, summing widths
  and junction areas, and the channel simulates that netlist
  (extracted = in its configuration; signoff matches it against the
  schematic). The same run takes 47 s with the same flag, trim and valid
  time.

npn fault not caught on the extracted core
  The planted npn-ratio fault patched only the schematic npn array. Once the
  channel simulated the extracted core, the patch no longer reached the
  simulation, and function_typical read no wrong flag under it. The patch
  now moves the unit in layout/core.tcl as well, and its fault entry
  rebuilds the layout. On a patched copy, the wake bench at tt then read one
  wrong flag at 80 °C.

Noise bench gave no value on the merged extraction
  Its lines for the parts of the total named the schematic's devices
  (xcore.xpair.xrd1 and so on), which the merged extraction does not keep,
  and ngspice's errors on them voided every run in the clean-clone run of
  4d4c5d4. The sign-off deck now prints the estimate only, and the parts
  moved to benches/blocks/noise_parts.sp, which runs on the schematic
  outside sign-off.

Core threshold sweep failed its operating point in CI
  In the clean-clone run of 4d4c5d4 the code 15 sweep of core_threshold at
  ff_hot failed its operating point on an npn unit, although the same
  commit had passed twice outside CI: Magic cuts the wires into different
  pieces at every extraction with resistance. That run's netlist failed the
  same way when rerun, and passed with gmin of 1e-10 S (offset and code 0
  figures the same to 0.1 µV), with the sweep run downwards, and with
  rshunt of 1e11 ohm. The bench sets gmin 1e-10 S, and its schematic
  reference was measured again with it.

Core threshold sweep failed its operating point in CI, again
  The CI run of 683b78d ended with the core configuration failed: on that
  run's extraction every sweep of core_threshold at ff_hot failed its
  operating point with gmin 1e-10 S, the first one on an npn unit of q8
  after ngspice's temperature limiting read NaN, and the others because that
  NaN stayed for the rest of the run. The same netlist solved all three
  sweeps with gmin 1e-12 S (offset −0.1482, code 0 60.1196, code 15
  71.3952 mV), and the calibration sweep alone without KLU. Each sweep
  solves its operating point from the start, and on an extraction with
  resistance, whose pieces are ordered anew each time, one gmin or the
  other fails on some netlists. The bench is now a command,
  benches/core_threshold.py, that runs the whole deck with gmin 1e-10 S and,
  where that run names an error, again with 1e-12 S; a run that neither
  solves fails. On that netlist it read the figures above in 99 s; the
  schematic references at all three corners read the same as before.

Planted trim-bit swap could not be judged
  The planted dac5/dac6 swap was caught by supply_trim, but that row failed
  at ss_cold without the fault, where the supply bench did not run, so
  signoff refused to judge the fault (clean-clone run of 4d4c5d4, which also
  read trim 96 against 64 under the fault at ff_hot). The bench now runs
  at ss_cold, and a run there outside CI, from power-up with en at 0.1 µs,
  the npn units' self-heating off, gmin 1e-9 S and rshunt 1e10 ohm, and
  dac5 and dac6 exchanged in ctrl's top as the patch does, read trim 96
  against 64, so the fault left the pending list. gate_logic now judges
  it (see the last note).

Model's ib detector did not see a partly open pin
  The first cut of the channel model wrote ib_ok as a continuous assignment
  of a function with no arguments that read ib_fraction. Icarus evaluates
  such an assignment again only when the function's arguments change, so
  with ib at 40% of nominal the logic testbench got fault 0 and flag 1. The
  assignment now spells out ib_fraction · vbg_ratio, and tests/test_model.py
  holds a case that changes ib_fraction in mid-run.

Logic testbench counted the wake one clock short
  The first logic testbench expected valid on the 48th clock after the
  synchroniser's release, as the plan's sequence counts. The sequencer
  spends one clock in IDLE after awake before the wake, so valid rises on
  the 49th, 2.45 µs after en, as every transistor run shows. The testbench
  now counts that clock, and its en-drop case picks its clock inside
  calibration, clear of the edge on which cal falls.

Strobe gate had no timing check in the flow
  Synthesis merged strobe's AND with the enable logic into one a21oi gate,
  and OpenSTA infers no clock gating check on it, so the strobe enables were
  untimed against the clock that they gate. The flow's constraints find the
  gate behind the strobe pin and put a setup and a hold data check on each
  enable input (doc/flow.rst).

Sign-off ran over 120 minutes
  The clean-clone run of fa5b1f9 took 7,397 s, those of 1f57d5d and c550916
  6,883 and 7,315 s, and a CI run of 3d78b5b did not end within 120 minutes.
  The kit-cell supply transient, about half an hour a corner, bounded both
  stages of the channel's check. signoff starts runs in the order of the
  rows, locked rows first, so the supply transients waited 35 to 42 minutes
  behind the wake, trip and offset runs, and the planted trim-bit swap,
  judged by supply_trim, ran them again at every corner. More jobs (12, so
  that the swap got three) and fewer ngspice processes in the trip and model
  benches did not fix the margin. The swap is now judged by the logic bench
  on a gate-level translation of the same kit-cell netlist, in seconds.
  `make test` gives signoff 96 jobs, so every run of the check starts at
  once. With an equal share of the cores, the supply transients then ran
  alone on three cores for the last 18 minutes of the check (clean-clone run
  of 5854ffe, 4,215 s in all), so the supply bench now raises its scheduling
  priority. The trip and model benches start their searches from the last
  run's final brackets on the same grid, 8 runs a corner instead of 14 and 4
  instead of 10. The clean-clone run of 7c3559e took 2,978 s.

PTAT copies held vbp back at the wake
  With nine PTAT copies of 225 µm² each on vbp, the 5 µA sink alone pulled
  vbp from vdd into conduction in about 0.7 µs, and the diodes followed only
  after that (frontend block bench, tt). A boost of eight bias units now
  sinks from vbp until a half-size copy of the diode outruns half a unit, and
  in the same bench vbp is within 0.1 % about 0.7 µs after pd falls, with the
  diodes up well before.

qy pulled below ground at the wake
  In the channel at tt and 80 °C the pair's sources and the followers fell
  with their tails when pd fell, and through the input gates they took qy to
  −112 mV. Its one copy then needed until about 0.8 µs after en to bring it back,
  because in calibration qy carries both inputs, about 2.6 pF. The seven
  steered copies now feed qy for about 250 ns after pd falls (an RC one-shot
  in ptat_mirror), and qy then comes up with vbp.

A one-unit dummy stopped the operating point
  The seven steered copies first ran into one npn unit outside measure. At
  tt and 80 °C the wake deck's operating point failed (temperature limiting
  read NaN, and gmin and source stepping failed), while two or seven units
  solved it. The dummy is now seven units, one a copy, which also sits where
  qy sits in measure, so the steered drains do not move at the switch.

Side 1 of the pair missed tail_conductance
  Both calibrations now run at the low density level, so at the trip s1
  rises by ΔVBE instead of s2 falling. Tail 1 with the trim DAC's side 1
  changed by 0.117 % at ff_hot and 110 °C, and by 0.199 % once the tail bench
  let vcas follow inp from calibration to the trip, as it does in the core,
  because the feed cascode's gate took inp. The feed cascode now takes inn,
  which stays at the low density level in every phase, at twice the width,
  and the tail and trim side cascodes are 96/8 µm. The tail bench reads
  0.075, 0.089 and 0.088 % at tt, ss_cold and ff_hot. A W/L of 16 at l = 8 µm
  gave 0.097 % at ss_cold, and a W/L of 8 gave 0.105 % at ff_hot.

Front end leaked twice as much in power-down
  The steering logic, the kick and the boost first used logic-size gates,
  each of which leaks about 10 nA at ff_hot, and the boost's sense copy held
  a path from vdd to its clamp. A DC run of the front end in power-down at
  ff_hot, 1.32 V and 110 °C read 153 nA against 42.5 nA for the landed
  bias, copies, array and switch. With narrow gates, a switch in the sense
  path and a narrow boost switch it reads 77 nA.

Two-clock steps met the trim DAC's kick
  The plan gave the small late steps of each search two clocks, from a lag
  of about 9% of the previous step seen with the first SAR. Copies of the
  tree whose SAR stepped through a fixed list of trial codes, six or twenty
  clocks each, read the preamp outputs after every step in the wake
  testbench (schematic, front end of c5719aa, tt, ss_cold and ff_hot). A
  step that toggles bits of the trim DAC kicks the outputs in its own
  direction, far beyond its size. After 63.5 to 64.5 they were still 9.1 to
  19.3 LSB from their final value at 75 ns, 2.0 to 2.6 LSB at 125 ns and
  0.21 to 0.43 LSB at 175 ns, and after 64.5 to 63.5 3.9 to 8.7, 0.85 to
  1.13 and 0.11 to 0.18 LSB. Clearing bit 0 alone (53.5 to 52.5) left 0.5
  LSB at 125 ns. With twenty clocks a step nothing slower showed: every step
  was within 0.08 LSB at 225 ns. The front end before c5719aa gave 6.0 and
  8.0 LSB at 75 ns and 1.1 and 1.2 LSB at 125 ns after 63.5 to 64.5 at tt
  and ss_cold. With the trim switches cut from 2/0.5 µm to 1/0.13 µm in a
  further copy, the kick at tt fell to 2.3, 0.37 and 0.06 LSB at 75, 125
  and 175 ns, so most of it is the charge of the switch gates.

  A search with two clocks a step would have to absorb errors of up to 19
  LSB, so every decision after a step now takes three clocks and the
  searches are binary, with a wake of 8 clocks (16 before). Over 10 mismatch
  samples the offset testbench gave residuals of −0.25 to 0.05 mV at tt and
  −0.15 to 0.05 mV at ss_cold and ff_hot. The ratio search was checked with
  a copy whose tmode decided after it, at the ratio code, on the same
  staircase. With three clocks for all its decisions it left −0.25 to
  +0.25 mV at tt over the same 10 samples, and in two of them a decision
  after a step of one or two codes went the wrong way. With the last two
  decisions at four clocks it left −0.05 to +0.15 mV, so they take four,
  and valid rises on the 56th clock.
Supply bench stalled on the PTAT dummy units
  With the front end of c5719aa and the deck's 100 pA of absolute current
  tolerance, the kit-cell supply transient at tt stopped at 0.62 µs (time
  step too small) on one of the seven dummy npn units, as the steered copies
  move onto them at the end of their kick. A copy of the deck cut at 1.2 µs
  ran through with 1 nA, and the deck now uses 1 nA. The whole bench at tt
  then gave 172.0 µA active, 0.28 µA in power-down, 81.8 mV of droop on the
  switched logic supply, valid 2.80 µs after en, flag low and trim 63, the
  RTL channel's code (signoff sim of the supply bench, schematic).

Threshold bench stopped on the floating PTAT dummy
  On the clean-clone run of b2fd231, core_threshold at ss_cold found no
  operating point at either gmin (time step too small on the first dummy npn
  unit of ptat_mirror). With the threshold on, the seven steered copies feed
  qy and the seven dummy npn units carry no current, so their node floats.
  A narrow copy of vbp keeping about 25 nA in them, with their self-heating
  off, solved that run (−0.103 mV), but in the clean-clone run of 3b9b9b2
  the same bench failed again at code 15 on the same unit, and in that of
  f398f61 one of the model's DC block runs (tt, sample 4, 110 °C,
  threshold on) stopped with singular inner nodes of the dummy units. The
  dummy is now two NMOS diodes in series, which sit within about 70 mV of
  qy's measure level at tt from −20 to 110 °C and need no npn model:
  core_threshold gave −0.053, −0.103 and +0.041 mV at tt, ss_cold and
  ff_hot (signoff sim of core_threshold on a copy of the working tree after
  3b9b9b2). The clean-clone runs named in the README are of the design
  before this change.

Supply transient stops at the wake's start
  Not fixed. In the clean-clone run of f398f61 the kit-cell supply
  transient stopped at tt (2.0 µs) and at ss_cold (0.57 µs) on the first
  dummy npn unit, with time steps of 2.5e-21 s; ff_hot ran through. Copies
  of the deck that signoff wrote, run outside CI at ss_cold, stopped on a
  dummy unit in every form of the npn dummy tried: with no keeper (0.95 µs,
  and 0.57 µs at tt), with its self-heating left on (0.57 µs), a keeper of
  2.5 µA (0.65 µs), an NMOS holding the unused dummy at vss (0.65 µs), one
  unit of seven emitters (0.57 µs) and 1 pF on the dummy node (0.57 µs).
  With the NMOS dummy the tt deck stopped at 0.566 µs on a unit of the npn
  array instead (x628 of the extracted core). Six of these ten stops fall
  within 1.5 ns of 0.566 µs, 166 ns after en rises, early in the wake,
  whichever unit ngspice names. The likely cause is the kit's npn model,
  with the self-heating that this bench turns off, in the new front end's
  start-up; the other transient benches keep self-heating and run through
  the same start. With the NMOS dummy and the core as a schematic, the
  ss_cold deck stopped at 0.566 µs as well, on a unit of the array's qy
  group (signoff sim of the supply bench with --schematic after a9140e0),
  while the tt deck on the schematic core ran through: 171.9 µA active,
  0.28 µA in power-down, 81.5 mV of droop, valid 2.80 µs after en, flag low
  and trim 63. This was not traced further. The rows of the supply bench at tt and
  ss_cold stay on the pending list.

Residual offset regressed with the ratio-calibrated front end
  In the clean-clone run of f398f61, with the new front end (trim and tail
  side cascodes at l = 8 µm) and the searches at three clocks a decision,
  residual_offset read −0.55 to 0.15 mV at tt, −0.55 to −0.05 mV at
  ss_cold and −0.85 to 0.05 mV at ff_hot, 10 of 30 samples outside ±0.4 mV
  and most of them negative. The trims that missed again ended with their
  low bits set (31, 47, 71, 79), a search left short at a carry. The worst
  sample at ff_hot (trim 31, −0.85 mV on the circuit of 02eb135) ended at
  trim 39 with +0.05 mV with a 10 MHz clock, every slot twice as long, so
  a trial step has not settled at the strobe. With the 30 fF that the core
  extraction puts between trim6 and vcas taken out, it ended as before
  (trim 31, −0.85 mV). A copy with the trim switches cut to 1/0.13 µm had
  shown the switch gates' charge to be most of the kick, so they are now
  1/0.13 µm, in the schematic and the drawn core. Over the same 30 samples
  (signoff sim of the offset bench outside CI on the working tree after
  f398f61) the residual is −0.55 to 0.05 mV at tt, −0.35 to 0.05 mV at
  ss_cold and −0.45 to 0.05 mV at ff_hot, 3 samples outside, and ss_cold
  sample 9 stopped at 2.83 µs on an npn unit of the array (time step too
  small). Not yet met; what is left of the kick is the next thing to find.

Code 0 below 50 °C at ss_cold and 1.32 V
  Not fixed. In the clean-clone run of 3b9b9b2, with the trim switches at
  1/0.13 µm, the nominal die's ratio search ended at 63 where it had ended
  at 64 (f398f61), and the trips moved by about −1.5 °C at some points: code
  0 at ss_cold and 1.32 V tripped at 49.25 °C (50.75 °C before), so
  no_flag_below_50_ss_high_supply saw 2 flags, and code 15 at tt at
  108.25 °C (109.75 °C). On the nominal die the search sits near a code
  boundary, and code 0's aim was set against the search before. The
  threshold is centred again with the threshold copies sized for matching,
  whose systematic spread over corners and crossings must tighten as well
  (design review M3).

Channel-order fault not counted as caught
  In the clean-clone run of 3b9b9b2 the planted channel-order fault's model
  bench printed die_differences = 8 on both samples and then raised an
  error, so model_same_die got no value rather than a failing one, and
  signoff counts a fault as caught only where a row fails. The bench now
  prints the draws that differ and the count, and ends without the trip
  comparison; on a patched copy model_same_die read 8 against 0 (signoff
  sim of the model bench after 386f5d3). Not yet run in CI.

Code 0 below 50 °C with capacitance on the ib pin
  With 1 pF from the ib pin to ground, code 0 at ss_cold tripped at
  49.75 °C (trip_ib_cap, signoff sim after 0eae848), where the testbench's
  own source, with only its drain capacitance, gave 51.75 °C. On the
  nominal die both searches sit near a code boundary, and their first
  decisions came before the front end had settled. pd fell three clocks
  after en, the offset search's first decision came 0.32 µs after that,
  while vbp and the diodes were still coming up, and it read −0.99 mV at
  the pair outputs with 1 pF and +0.76 mV without (wake-and-decide decks of
  the trip testbench at ss, 1.08 V and 49.5 °C, outside CI). The pin rises
  to the SoC's rail in power-down and its charge enters vbn when its switch
  closes, so the course of the wake follows the capacitance. The ratio
  search's first decision, two clocks after its start, read 0.19 mV low at
  the pair outputs and kept 63 where the settled input calls for 64. Now
  pd falls with en itself, the core's registers reset into the wake's
  state (cal and half high, trial 63), so the bias starts in the state it
  settles in, and the first ratio decision waits four clocks after the
  start. valid rises on the 58th clock, 2.90 µs after en. In the same decks
  on the new sequence, with nothing or 1 pF on the pin at ss and with
  10 fF or 1 pF at tt, every decision after the first reads the same to
  0.02 mV at the preamp, and both searches keep the same codes (63 and 64
  at ss, 63 and 64 at tt). A redundant offset search (steps 32, 16, 12, 8,
  4, 2, 1, one decision more, with a wake of six clocks) was tried first
  and withdrawn: at ss its decision at 67.5, three clocks after the step
  from 59.5 across the carry from 63 to 64, read the wrong side by about 4
  codes, and the search kept 68.
  With the settled searches code 0 tripped at 50.75 °C at ss_cold, both at
  1.08 V with 1 pF on the pin and at 1.32 V (code 15 at 108.25 °C), and at
  53.25 °C at ff_hot and 1.08 V (code 15 at 110.75 °C), which leaves less
  than the last decision's half code (0.55 °C) above 50 °C. rs_half went
  from 45.83 to 45.94 µm (+0.24%, about +0.8 °C), in the schematic and the
  drawn core, and the 1 pF case at ss_cold then tripped at 51.75 °C
  (signoff sim of the trip testbenches on the working tree after 0eae848,
  outside CI).
