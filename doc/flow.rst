Control logic layout
====================

The switched part of the control logic, ctrl_core (enable synchroniser,
sequencer, SAR and the kit clock gate sg13g2_lgcp_1), is laid out by the
kit's stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform. It goes
through as a block of its own with one supply, whose VDD net becomes the
switched supply vdd_logic at the top. The always-on part, ctrl_hold, stays
outside the flow. Its nine sg13g2_dlhrq_1 latches and three gates (and3,
and4, nand2) are placed beside the block as kit cells in a row of their own
on vdd.

.. image:: ctrl_layout.png

We split it this way because the platform's power scripts know one voltage
domain (CORE, on VDD and VSS), and the two parts must never share a rail.
Two domains in one run would need a second domain with its own rows and
rings, and a placer that keeps every cell in its domain. That is a lot of
machinery for twelve cells that need no placement and no clock tree. It is
also the split that the supply testbench simulates, with the core on
vdd_logic and the hold part on vdd.

Running it
----------

``flow/run_orfs.sh [FOLDER]`` runs the flow from synthesis to the final
report (floorplan, placement, clock tree, global and detailed routing, fill
cells, metal fill) and then the platform's KLayout deck on the final GDS
(ORFS's ``make drc``). ORFS takes any work folder, so nothing has to sit in
a fixed place. The default is build/flow, and the flow testbench runs it in
its own run folder ($SIGNOFF_DIR/orfs). The flow uses three threads and
takes about two minutes on this machine. The picture above comes from
``make flow``, which runs ``layout/snapshot.py`` in KLayout on the routed GDS.

The settings that differ from the platform's defaults are in
flow/orfs/config.mk:

====================  ==============================  ====================================================
setting               value                           reason
====================  ==============================  ====================================================
CORNERS               slow fast                       repair sees both Liberty corners, not only one
SLOW_LIB_FILES        slow, 1.08 V, 125 °C
FAST_LIB_FILES        fast, 1.32 V, −40 °C
HOLD_SLACK_MARGIN     0.1 ns                          some hold margin left after routing
CTS_CLUSTER_SIZE      8                               the kit's Liberty allows a fanout of 8, clocks too
CTS_BUF_DISTANCE      100 µm                          the root needs it for the same limit
MAKE_TRACKS           0.48 by 0.42 µm, Metal1 to 5    the platform's tracks miss the cell grid
FASTROUTE_TCL         layer adjustment 0.3            with the tracks above, routing about 3 times faster
FILL_CELLS            sg13g2_fill_1, sg13g2_fill_2    no decap cells
USE_FILL              1                               metal density fill
CORE_UTILIZATION      35 %
SYNTH_HDL_FRONTEND    slang                           the RTL is SystemVerilog
====================  ==============================  ====================================================

The platform lists sg13g2_lgcp_1 among its cells not to use. That only keeps
the tools from choosing it, so the instance in the RTL stays. The clock tree
is built after it, with eight leaf buffers for the 38 registers and one
branch to the strobe gate.

Constraints
-----------

The clock is 20 MHz. Every input and output delay counts from the clock at
the block's clk pin, as the channel sees it. flow/orfs/constraint.sdc holds
the following:

====================  ========================================  ==============================================
port                  constraint                                reason
====================  ========================================  ==============================================
clk                   period 50 ns, uncertainty 0.5 ns setup,
                      0.1 ns hold
code[3:0], tmode      input delay 25 ns, no hold check          held from before en rises to the end of the
                                                                poll, and read on the third clock after en
dec                   15 ns after strobe rises at its pin       read at the next rising clock, half a period
                                                                later, so the preamp and latch get 15 ns
en, rst_n, logic_ok   25 ns at most to any pin, ignoring clock  asynchronous clears, and en also opens the
                      latency, no hold check                    clock gate and passes two synchronising
                                                                registers
ib_ok                 as en                                     analog detector output, registered once
strobe                gating check on its gate, output delay 0  clock gate of the comparator, see below
                      against the falling clock
other outputs         10 ns at most, 0 at least                 to the channel's switches and DAC and to
                                                                ctrl_hold
====================  ========================================  ==============================================

Every register that the asynchronous inputs clear is released while awake
is low, so the sequencer and the SAR stay idle and each register keeps its
reset value at the release. The exceptions are the first synchroniser stage,
which is there to take the hazard, and the ib_ok register, which samples an
asynchronous input anyway. A recovery check against clk therefore means
nothing here, and the bound of half a period only keeps the clear nets from
growing long. The static inputs code and tmode are latched when the
sequencer leaves IDLE, on the third clock edge after en rises, so a hold
check against clk means nothing for them either.

strobe is the gated clock's low half ANDed with the strobe enables, which
leave their registers on the rising edge. The pulse is clean only if the
enables change while the clock is high. Synthesis merged the AND and the
enable logic into one a21oi gate with the clock alone on its B1 input, which
keeps the pulse clean, but OpenSTA infers no clock gating check on such a
gate. The SDC therefore finds the gate behind the strobe pin (its name
changes with every synthesis) and puts two data checks on each enable input,
setup against the clock's fall at the gate and hold against its rise. A data
check counts from the same edge, so a multicycle pair moves the setup check
to the next falling edge and keeps the hold check on the launching edge. In
the run below the check had 23.8 ns of setup slack and 0.23 ns of hold slack
at fast, after 0.5 and 0.1 ns of uncertainty. OpenSTA warns that the enable pins are not endpoints when the
exceptions are read, because it takes the data checks into its graph later.
The checks are applied all the same, so the SDC mutes that warning, and the
flow's logs still show it for the copies of the SDC that the flow writes.
The strobe pin itself has output delays of 0 against the falling edge for
setup and the rising edge for hold.

dec is timed from the rising strobe at its own pin (``-reference_pin``), so
the strobe's insertion delay, about 0.7 ns at slow, is counted.

The SDC sets a 5% derate, early 0.95 and late 1.05, so that the flow's repair
sees it, and the timing script sets it again.

Sign-off figures
----------------

benches/flow.py runs the flow, reads its reports and times the routed block
again in OpenSTA, with each corner's Liberty loaded in its own session, the
flow's SPEF and the derate above. It fails if the flow fails, if a report is
missing or cannot be read, or if check_setup finds an unconstrained
endpoint, a missing clock or a loop. It also counts the pins over the
Liberty's slew, capacitance and fanout limits at both corners
(electrical_violations), which no row judges yet. violations is the detailed
router's DRC count (its last log line, which must agree with its report)
plus the nets that break an antenna rule on the final database.

The figures below come from ``signoff sim signoff/duithermtrip.toml flow``
on the RTL of commit a239474, with both trim searches of the ratio
calibration. The flow and its DRC took 125 s with three threads, and the
whole bench 2.1 minutes.

===========================  ========  ========  =============
figure                       slow      fast      limit
===========================  ========  ========  =============
setup slack                  7.686 ns  8.761 ns  at least 0 ns
hold slack                   0.377 ns  0.100 ns  at least 0 ns
routing DRC violations       0                   0 (with antennas)
antenna nets                 0
electrical violations        0         0
KLayout DRC, local rules     0
KLayout DRC, density rules   12
===========================  ========  ========  =============

The worst setup path runs from dec to bit 5 of the SAR's trial code. Its
25 ns half period less the 15 ns budget leaves 10 ns, of which the strobe's
insertion delay, the input buffer and seven gates of the step adder and its
saturation take 2.3 ns at slow, and the clock uncertainty and the
register's setup time another 0.7 ns. The capture clock's insertion delay
gives 0.7 ns back. The worst hold path is a register fed back on itself
through a mux (code_q[0]) at fast, with 0.1 ns of hold uncertainty already
taken off. Both Liberty corners put the block's supply at the pin voltage,
while vdd_logic sits below vdd by the header's drop and dips further at
each clock edge (the logic_supply_droop row). With 7.7 ns of slack on a
50 ns clock we don't expect that to matter, but it is not timed.

The platform's minimal KLayout deck (sg13g2_minimal, ORFS's ``make drc``)
finds no width, space or enclosure error on the final GDS. Its 12 items are the global density and coverage rules of Activ,
GatPoly and Metal1 to Metal5, which are judged on the whole chip, not on a
block of 166 µm. The bench prints them apart from the local ones.

The block's die is 27,619 µm² and its core 16,780 µm², and its 485 cells
(no fill) take 6,635 µm², 40% of the core. The SPEF comes from the flow's own
extraction with the platform's rules, one RC corner for both Liberty
corners. ``make lvs`` of the flow fails as installed, so there is no LVS of
the block yet.

Routed netlist against the supply testbench's
---------------------------------------------

The supply testbench simulates build/ctrl/ctrl.spice, which flow/synth.tcl
and flow/netlist_spice.py make from a plain Yosys synthesis. The flow
synthesises again with its own ABC script and then adds cells of its own.
The counts, from build/ctrl/ctrl_core.v, the flow's 1_2_yosys.v and its
6_final.v of the run above:

=====================================  ===========  ==============  ======
cells                                  plain Yosys  flow synthesis  routed
=====================================  ===========  ==============  ======
registers (sg13g2_dfrbpq_1)            38           38              38
clock gate (sg13g2_lgcp_1)             1            1               1
tie (sg13g2_tiehi)                     1            1               1
logic gates                            180          191             191
buffers from synthesis                 1            12              0
input and output buffers (buf_1)                                    30
repair buffers (buf_1)                                              17
hold delay cells (dlygate4sd3_1)                                    9
clock tree buffers (buf_4)                                          12
clock tree dummy loads (inv_1)                                      2
total                                  221          243             301
=====================================  ===========  ==============  ======

The routed block also holds 1767 fill cells (99 sg13g2_fill_1 and 1668
sg13g2_fill_2), which 6_final.v leaves out. The platform has no tap cells,
and no antenna diode was needed. The registers and the clock gate are the
same in all three. The logic differs in its mix of gates (the flow's
mapping uses no xor2 and more nor3 and or2), and the resizer removed every
buffer of the flow's synthesis and added its own.

The routed netlist converts with the same netlister::

    python3 flow/netlist_spice.py build/flow/results/ihp-sg13g2/ctrl_core/base/6_final.v \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice ctrl_core_routed.spice

It gives 301 cells. OpenROAD writes the ports in its own order (single ports
alphabetically, then the buses), not in the RTL's, so flow/ctrl_top.spice
cannot take it as it is. The supply testbench keeps the plain Yosys netlist.

To see that the two netlists behave alike, we ran both side by side in one
ngspice transient at tt and 1.2 V (a scratch deck of 2026-12-26, kit cells
at transistor level, the inputs of both driven by the same sources). It
covered one wake of 2.8 µs from reset, with code 5 and dec a square wave of
350 ns so that the SAR keeps and clears bits. Sampled late in every clock's
low half, the 18 outputs that were saved (all but code_q1 and code_q3)
agreed at every clock, with the trim at 85, flag and valid high and nine
strobe pulses in both. The run took 43 minutes on one thread.
