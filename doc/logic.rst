Channel control
===============

The channel control (ctrl) wakes the channel, runs two trim searches and
takes one decision. Its core (sequencer, SAR, clock gate and enable
synchroniser) runs on the switched logic supply and starts every wake from
reset, and a small always-on part holds flag, fault and trim in kit latches.
The first search nulls the pair's and the comparator's offset with the pair's
inputs shorted, and its result is the offset code on the trim pins. The
second search starts from the offset code with the pair on the two npn groups
at equal density, where it nulls what is left: the area term
VT·ln(A_Y/A_X) of the kit's emitter area draw, and any change of offset
between the two configurations. The decision then takes the ratio code on the
trim DAC, so the trip sees neither the offset nor the area term.

Sequence
--------

Clocks are rising edges of the gated 20 MHz clock, counted from the release
of the enable synchroniser. The bias starts with en itself: pd is the
NAND of en, rst_n and logic_ok in the always-on part, and the core's registers
reset into the state of the wake (cal high, half high, trial 63), so the
front end settles through the synchroniser's clocks as well.

==================  ======  =====  ======  ====  ===========  =========================================
phase               clocks  cal    thr_on  half  trim DAC     what happens
==================  ======  =====  ======  ====  ===========  =========================================
synchronise         2       1      0       1     63           en passes two flops, the bias starts
leave idle          1       1      0       1     63           code and tmode latched
wake                8       1      0       1     63           bias and tails settle, the diodes run at
                                                              equal density
offset search       19      1      0       1     trials       seven decisions from 63.5
ratio search        22      0      0       1     trials       one clock to start, six decisions from the
                                                              offset code
measure             4       0      1       0     ratio code   seven copies to qy, threshold on tail 2
decide              1       0      1       0     ratio code   strobe, flag registered, latches open
valid               1       0      1       0     ratio code   valid rises
==================  ======  =====  ======  ====  ===========  =========================================

valid thus rises on the 58th clock, 2.90 µs after en at 20 MHz. With tmode
set at the wake, the ratio search is left out: measure follows the offset
search with cal low, thr_on low and the offset code on the DAC, and the
channel decides on every clock from then on, with valid on the 36th clock.
The offset testbench drives the qx side of the input switch from qy through
its staircase in that mode.

Each search moves its trial up when the latch reads a positive input and
down otherwise, with the half-LSB element on, so that its last decision
tests code + 0.5 and keeps the nearer code. Trial codes saturate at 0 and
127 and never wrap.

======  ============  ========================  ======================================
search  first trial   steps (codes)             clocks of each decision
======  ============  ========================  ======================================
offset  63.5          32, 16, 8, 4, 2, 1        1, then 3 for each of the other six
ratio   offset + 0.5  16, 8, 4, 2, 1            4 after the start clock, 3, 3, 3, 4, 4
======  ============  ========================  ======================================

The offset search's first decision comes 0.48 µs after en or later,
depending on en's phase, when the bias has settled from the wake: in
wake-and-decide runs of the nominal die at ss and tt it read the same sign
with nothing, 10 fF or 1 pF on the ib pin, and every later decision the
same to 0.02 mV at the preamp. Were it taken while vbp and the diodes
still come up, its sign would follow what hangs on the pin, since the
pin's charge enters vbn when its switch closes, and a binary search cannot
undo a wrong first decision.

The ratio search reaches 31 codes below the offset code and 32 above it, a
window of ±6.3 mV, which covers the area term of 8 + 8 units (σ of about
1.7 mV at 110 °C) to 3.7σ. Its first decision comes four clocks after the
switch moves to the diodes. The latch strobes in the low half of the clock
whose end registers the decision, so a decision of three clocks leaves
125 ns from the step to the strobe. A step of the trim DAC that toggles many
bits (63 to 64, for instance) kicks the pair outputs far more than its size:
on the schematic of the new front end the preamp outputs still read 9 to 19
LSB away from their final value 75 ns after such a step, 2.0 to 2.6 LSB
after 125 ns and 0.2 to 0.4 LSB after 175 ns, over the three corners. Steps
of two clocks, even with a redundant search, would therefore lose more than
they save, and every decision after a step takes three. The last two
decisions of the ratio search take four, because they set the code that the
trip uses. The design failures list gives the runs under "Two-clock steps
met the trim DAC's kick".

fault is set when either search ends at 0 or 127 and stays set for the
rest of the wake, and the ib detector, registered once, sets it as well.
flag is forced low while fault is set. A low pulse on en, even shorter than
a clock, clears the synchroniser, the sequencer, decided and valid at once,
so the next wake starts from the beginning; flag, fault and trim keep the
previous decision because the hold latches close with en.

Logic bench
-----------

The control is checked in Icarus around the real-number model of the
channel. The model's comparator decides on the input of each configuration
with its seeded decision noise, so the same RTL that drives the transistors
does a full wake, both searches and a decision in a few microseconds of
simulated time, and a testbench can run hundreds of polls in about two
seconds. Two testbenches make up the bench, and ``benches/logic.py``
compiles and runs both with the RTL, the kit's latch and clock-gate models
(``build/rtl/kit_cells.v``) and the model at its tt defaults.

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
shows up in the logic bench as well.

Both testbenches print one line for every failure (``FAIL``) or unknown
output bit (``UNKNOWN``), and the bench passes those lines on. A compile or
run that fails, or a figure that is missing, makes the bench exit non-zero.
The bench runs once, because RTL simulation has no process corner.

Self-checking testbench
-----------------------

Every random draw comes from ``$dist_uniform`` on one seed (20261226), so a
run is repeated exactly. en rises at a random phase of the 20 MHz clock, kept
2 ns clear of the clock edges and of the switched supply's edge so that the
clock count has no race. The model's area term (``analog.area_mv``) is set
by the testbench, and it is common to ΔVBE in measure and at equal density,
as the kit's draw is. Monitors run through the whole testbench:

- valid may rise only with en high, once a wake, within the specification's
  3 µs of en, and on the 58th rising clock edge after the enable synchroniser
  is released (36th in tmode). A wrong count is reported once for each count
  at the end of the run.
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
                              an area term from −5.5 to 5.5 mV, the code pin moved after the wake
                              in half the polls, power-down of 2 to 20 clocks with the die at a new
                              temperature; flag against the model's ``trip_c(code, dac)`` at the
                              ratio code that measure used
polls without noise (40)      the model's noise set to zero; the flag within 0.05 °C of the trip,
                              the same offset code in every poll, the offset code the one nearest
                              the offset and the ratio code the one nearest the null at equal
                              density
area term without noise (40)  area terms of 1 to 5.5 mV of either sign (about 5 to 29 °C), the die
                              within 1 °C of the trip with offset and area term nulled; the flag
                              within half an LSB of that trip (±0.58 °C), the ratio code nearest
                              its null and the trim pins still on the offset code. A measure that
                              kept the offset code would be 5 to 29 °C off.
power-down hold               the held pins and a low valid through 200 clocks of power-down with
                              the die swept from −20 to 125 °C and back, after a hot and a cold poll
en glitch below a clock       en low for 2 to 20 ns at a random clock of the wake; the wake restarts
                              and decides correctly
en low for a few clocks       en low for 1 to 4 clocks in the wake, then the same
en pulses in power-down       en high for 2 to 19 ns or for 2 to 5 clocks; no decision, pins held
en dropped in a search        en low for 1 to 10 clocks at a random clock of the offset search
                              (eight wakes) and of the ratio search (eight), with the switch state
                              checked when en falls; the pins keep the previous decision and the
                              next wake decides correctly
rst_n while enabled           rst_n asserted for 1 to 3 clocks in the wake or after valid; flag,
                              fault, trim and valid read 0, and a new wake follows its release
tmode                         tmode from the wake on; after the offset search, 20 decisions in 20
                              clocks with cal, thr_on and half low and the offset code on the DAC;
                              with an area term of +4 mV flag reads high on every clock, with
                              −4 mV low
ib open and partly open       ib_fraction 0 and 0.4, at −20 and 125 °C: fault high, flag low; with
                              ib back the next poll decides correctly
trim ends                     five more model instances, each decided at −20 and 125 °C (below)
============================  =====================================================================

A flag is accepted either way within a band of four noise sigmas around the
trip, converted to °C with the slope of ΔVBE less the threshold. With the
model's 0.0997 mV rms this band is ±2.11 °C. Outside it a wrong flag is a
failure.

The trim-end instances take a raw offset and an area term that drive one of
the searches to a trim end. Each must end with fault high and flag low, hot
or cold. A ratio search that ends at 0 must never try a code above the
offset code, and one that ends at 127 never one below, which a wrapping code
would.

===========  ==========  ==========  ==========  ===============================
raw offset   area term   trim        ratio code  case
===========  ==========  ==========  ==========  ===============================
−16 mV       0           0           0           offset search at the low end
+16 mV       0           127         127         offset search at the high end
−10 mV       −6 mV       13 or 14    0           ratio search past the low end
+10 mV       +6 mV       113 or 114  127         ratio search past the high end
+16 mV       −8 mV       127         about 103   first search at an end, the
                                                 second inside: fault stays set
===========  ==========  ==========  ==========  ===============================

Reset test
----------

Two instances of the model power up with every input unknown until 5 ns, and
rst_n falls at 10 ns. One has every input held (en low, clock stopped), the
other has en high and the clock running, and it decides, sleeps, wakes again
and has rst_n asserted for three clocks in the offset search before it
decides once more. From 100 ns after rst_n first falls, every output bit of
each ``duithermtrip_model`` and of its ``ctrl`` (36 bits an instance, 72 in
all) is read at every change and 1 ns after every clock edge. Each bit found
X or Z is counted once and listed. If the running instance never raises
valid within 80 clocks, the test stops without a figure, because it has then
checked nothing.

The inputs start unknown on purpose. An async reset or an enable held low
from time zero gives the flops no edge in simulation, so they would stay
unknown in Icarus although the silicon would be cleared.

Planted faults
--------------

``tests/faults/valid_early.patch`` sets valid in ctrl_core on the same clock as
decided, so valid rises as the hold latches open. The testbench reports the
held pins moving while valid is high and within 1 ns of its rise in every wake
where they change. On a patched copy of the tree (``make rtl``) the RTL run
gave 766 failures. The patched core no longer synthesises into the kit-cell
netlist, because Yosys merges the two identical registers and the SPICE
writer refuses to join two ports, so the copy took its gate-level netlist
from the unpatched tree, which gave 0 gate failures.

``tests/faults/dac_swap.patch`` swaps DAC bits 5 and 6 at the kit-cell
core's ports, so the trim DAC sees them swapped while the trim latches do
not. The first trial, 63, then sets code 95 in the DAC. On a patched copy
(``make ctrl``) the gate-level run gave 185 failures, the first of them in
the polls without noise (trim 32, 6.4 mV from the offset), and the RTL run
none.

Results
-------

The figures are from ``signoff sim signoff/duithermtrip.toml logic`` on the
RTL of commit a239474, with ctrl as RTL and as kit cells.

==============  ======  =====  ======
row             limit   tt     status
==============  ======  =====  ======
logic_bench     0       0      met
logic_reset     0       0      met
gate_logic      0       0      met
gate_reset      0       0      met
==============  ======  =====  ======

The testbench ran 480 polls and its special cases, and the reset test found
no unknown among 72 output bits, in both views.
