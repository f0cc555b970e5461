Logic bench
===========

The channel control (ctrl, with its sequencer, SAR and hold latches) is
checked in Icarus around the real-number model of the channel. The model's
comparator decides on ΔVBE against the threshold with its seeded decision
noise, so the same RTL that drives the transistors does a full wake,
calibration and decision in a few microseconds of simulated time, and a
testbench can run hundreds of polls in about a second. Two testbenches make
up the bench, and ``benches/logic.py`` compiles and runs both with the RTL,
the kit's latch and clock-gate models (``build/rtl/kit_cells.v``) and the
model at its tt defaults.

==============================  =======================  =======================================
testbench                       figure                   judged by
==============================  =======================  =======================================
tests/logic/logic_tb.sv         ``failures``             logic_bench, at most 0
tests/logic/reset_tb.sv         ``reset_unknowns``       logic_reset, at most 0
tests/logic/logic_tb.sv         ``gate_failures``        gate_logic, at most 0
tests/logic/reset_tb.sv         ``gate_reset_unknowns``  gate_reset, at most 0
==============================  =======================  =======================================

The last two rows run the same testbenches with ctrl as kit cells. The
supply bench simulates ctrl's kit-cell netlist (``build/ctrl/ctrl.spice``) in
ngspice, which takes about half an hour a corner. ``make ctrl`` also
translates that SPICE netlist, top-level wiring included, into gate-level
Verilog (``build/ctrl/ctrl_gates.v``, by ``flow/spice_verilog.py``), and the
bench runs it with the kit's Verilog cell models in a few seconds. A slip in
the synthesised netlist or in the wiring of its core and hold parts thus
shows up in the logic bench as well. The planted swap of trim bits 5 and 6
in the kit-cell top is caught there: the search ends at trim 96 and the
polls without noise fail.

Both testbenches print one line for every failure (``FAIL``) or unknown
output bit (``UNKNOWN``), and the bench passes those lines on. A compile or
run that fails, or a figure that is missing, makes the bench exit non-zero.
The bench runs once, because RTL simulation has no process corner.

Self-checking testbench
-----------------------

Every random draw comes from ``$dist_uniform`` on one seed (20261226), so a
run is repeated exactly. en rises at a random phase of the 20 MHz clock, kept
2 ns clear of the clock edges and of the switched supply's edge so that the
clock count has no race. Monitors run through the whole testbench:

- valid may rise only with en high, once a wake, within the specification's
  3 µs of en, and on the 49th rising clock edge after the enable synchroniser
  is released (2 + 1 + 16 + 24 + 4 + 1 + 1 clocks: synchronise, leave idle,
  wake, calibrate, measure, decide, valid). A wrong count
  is reported once for each count at the end of the run.
- flag, fault and trim may move only when rst_n clears them or from the
  decision on. They must be settled 1 ns before valid rises and must not move
  while valid is high, except in tmode.
- valid must read low 1 ns after en rises and 1 ns after en falls.

The cases are run in this order:

============================  =====================================================================
case                          what is checked
============================  =====================================================================
random polls (400)            code 0 to 15, half the junction temperatures from −20 to 125 °C and
                              half within 4 °C of the nominal threshold, vdd from 1.08 to 1.32 V,
                              the code pin moved after the wake in half the polls, power-down of 2
                              to 20 clocks with the die at a new temperature; flag against the
                              model's ``trip_c(code, trim)`` at the trim the poll ended at
polls without noise (40)      the model's noise set to zero; the flag within 0.05 °C of the trip,
                              the same trim in every poll, and that trim the code whose trip lies
                              nearest the trip after an ideal calibration
power-down hold               the held pins and a low valid through 200 clocks of power-down with
                              the die swept from −20 to 125 °C and back, after a hot and a cold poll
en glitch below a clock       en low for 2 to 20 ns at a random clock of the wake; the wake restarts
                              and decides correctly
en low for a few clocks       en low for 1 to 4 clocks in the wake, then the same
en pulses in power-down       en high for 2 to 19 ns or for 2 to 5 clocks; no decision, pins held
en dropped in calibration     en low for 1 to 10 clocks at a random clock of calibration; the pins
                              keep the previous decision and the next wake decides correctly
rst_n while enabled           rst_n asserted for 1 to 3 clocks in the wake or after valid; flag,
                              fault, trim and valid read 0, and a new wake follows its release
tmode                         tmode from the wake on, at −20 and 125 °C; after calibration, 20
                              decisions in 20 clocks with thr_on low and flag high (the threshold
                              is at zero, so ΔVBE alone decides)
ib open and partly open       ib_fraction 0 and 0.4, at −20 and 125 °C: fault high, flag low; with
                              ib back the next poll decides correctly
trim ends                     two more model instances with a raw offset of −16 and +16 mV, beyond
                              the ±12.7 mV of the trim range: fault high, flag low, trim at 0 or
                              127, and the two at different ends
============================  =====================================================================

A flag is accepted either way within a band of four noise sigmas around the
trip, converted to °C with the slope of ΔVBE less the threshold. With the
model's 0.0997 mV rms this band is ±2.11 °C. Outside it a wrong flag is a
failure.

Reset test
----------

Two instances of the model power up with every input unknown until 5 ns, and
rst_n falls at 10 ns. One has every input held (en low, clock stopped), the
other has en high and the clock running, and it decides, sleeps, wakes again
and has rst_n asserted for three clocks in calibration before it decides once
more. From 100 ns after rst_n first falls, every output bit of each
``duithermtrip_model`` and of its ``ctrl`` (36 bits an instance, 72 in all)
is read at every change and 1 ns after every clock edge. Each bit found X or Z
is counted once and listed. If the running instance never raises valid, the
test stops without a figure, because it has then checked nothing.

The inputs start unknown on purpose. An async reset or an enable held low
from time zero gives the flops no edge in simulation, so they would stay
unknown in Icarus although the silicon would be cleared.

Planted fault
-------------

``tests/faults/valid_early.patch`` sets valid in ctrl_core on the same clock as
decided, so valid rises as the hold latches open. The testbench reports the
held pins moving while valid is high and within 1 ns of its rise in every wake
where they change.

Results
-------

The figures are from ``signoff sim signoff/duithermtrip.toml logic`` on the
working tree of 2026-12-26 (after commit 04cd3a5). The run took 2.6 s.

==============  ======  =====  ======
row             limit   tt     status
==============  ======  =====  ======
logic_bench     0       0      met
logic_reset     0       0      met
==============  ======  =====  ======

The first runs of the bench gave three failures, which are in the design
failures list. Two came from the first cut of the model, whose ib detector
did not see a partly open pin, and one from the testbench, which counted the
wake one clock short of the sequencer's 49.

The planted fault, applied to a copy of the tree with ``make rtl``, gave 619
failures on the testbench before those fixes, and 607 in a copy with them,
where ``signoff run --only faults`` caught it by logic_bench.
