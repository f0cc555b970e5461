Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it, and fixed for every fault found. A second reading of the plan and
the specification added two cases (S1, S2). The switched logic supply, which
the first supply runs called for, changes the plan; its cases were worked
through in the same way before it was simulated (L1 to L3). The landed
design with the split logic, the ib detector and the three-clock SAR was read
again, and its supply crossings and a DC bench of the front end were run
(V1 to V5). The ratio calibration was read against the specification and
the landed cells before it was built (M1 to M6). A case found
later in wake-and-decide runs, the ib pin's capacitance, is W1. The table keeps each
finding with the test or run that covers it today. "Not yet covered" means the part that would cover it is on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 0 centred at 50 °C: one SAR LSB of residual at ss_cold puts its
       trip at 49 °C, so the 49.5 °C decision flags.
     - fatal
     - Code 0 aimed at 52.5 °C, code 15 at 110 °C, base and step fitted to
       simulated trips. The SAR ends with a rounding decision on a half-LSB
       element. A code-0 trip below 50 °C counts as a false flag.
     - trip bench at every corner (rows trip_error, no_flag_below_50)
   * - R2
     - At the trip the source of M2 sits about 60 mV below its calibration
       voltage. Near 0.2 V tail 2 loses several percent of current.
     - fatal
     - Wide, long input devices in weak inversion keep the sources high.
       Tail 2 and every DAC unit are cascoded. M1 and M2 are isolated NMOS
       with each body on its own source, so the source step adds no body
       effect (their extraction is left to the drawn core).
     - tail bench at 110 °C at every corner (own row tail_conductance);
       trip bench at every corner
   * - R3
     - Unfiltered, the pair output's bandwidth gives 0.2 to 0.5 mV rms of
       noise per decision, more than one LSB.
     - serious
     - cap_cmim of about 1.5 pF on each pair output, two clocks for every SAR
       bit and four for measure.
     - noise bench at every corner, .noise of the front end, extracted
       core, preamp and latch input, an estimate (own row decision_noise,
       0.1 mV rms). On the merged extraction it reads 0.0997, 0.088 and
       0.120 mV at tt, ss_cold and ff_hot (signoff run --only spec of
       b7685d5, outside CI) and is pending at ff_hot with its attempts.
       The rppd resistors and the tails are among the contributors that
       the block bench benches/blocks/noise_parts.sp prints on the
       schematic.
   * - R4
     - Shunting ib to vss, a free-running clock and an RTL ctrl that draws
       no current each break the 2 µA power-down limit unseen.
     - serious
     - Series switch on ib, bench ib through a kit PMOS from its own supply,
       kit clock gate on en, supply bench with ctrl as kit cells and clk
       running in power-down, vdd plus ib pin current.
     - supply bench (rows active_current at tt, powerdown_current at
       ff_hot)
   * - R5
     - About 410 full transients, 38 to 77 minutes of sign-off.
     - serious
     - Offset staircase in one transient under tmode, ±2 °C trip brackets,
       the circuit fault aimed at the short wake bench.
     - the stage times that .ci/run prints
   * - R6
     - One trim LSB is about 1 °C, the width of the model agreement window.
     - serious
     - The model runs with the transistor run's trim code; the transistor
       trip for that row is bisected to 0.1 °C.
     - model bench at tt (row model_agreement: both trips, the transistor
       run's trim and their difference printed); codes bench at every
       corner (own row model_codes) for codes 1 to 14
   * - R7
     - A drawn core listed only in kind models is never checked for DRC or
       LVS.
     - serious
     - signoff/core.toml of kind analog, with the core drawn by
       layout/core.tcl. The models configuration simulates the extracted
       core in every row.
     - core configuration: drc, lvs (M1, M2, the cascodes and the shift
       devices isolated, bodies on their sources), extraction with wire
       resistance, own row core_threshold (threshold at codes 0 and 15
       within ±0.2 mV of the schematic at every corner), the planted
       layout fault caught by lvs; layout/rules.py (LU.b, wide-metal
       spacing) in make test
   * - R8
     - With ib open the SAR ends at 0 or 127 and valid rises with a
       meaningless flag.
     - moderate
     - fault output when the trim ends at 0 or 127, flag held low. The
       transistor run showed that an open pin can also end the search
       inside the range, so an ib detector in the bias block is read with
       the decision and raises fault as well.
     - tests/rtl/valid_tb.sv (fault at 127, fault with ib missing); open_pin
       bench at 80 °C at every corner (own rows open_pin_fault,
       open_pin_flag); logic bench cases ib open, ib at 0.4 and both trim
       ends (row logic_bench)
   * - R9
     - Power-down cleared trim, and zero was stated at code 64.
     - moderate
     - trim held through power-down; raw offset = (trim − 63.5) × 0.2 mV.
     - tests/rtl/valid_tb.sv (trim held); offset bench prints raw_mv;
       logic bench holds flag, fault and trim through power-down with the
       die swept from −20 to 125 °C (row logic_bench)
   * - R10
     - An en glitch clamps the bias without restarting the count, a code
       change in measure corrupts the decision, a wake count set from
       ΔVBE decides before tail 2 settles.
     - moderate
     - en clears the synchroniser at once and is released through two
       flops, code latched at wake, wake count of 16 clocks.
     - tests/rtl/valid_tb.sv (glitch restarts the wake, code changed in
       measure); wake bench at ss_cold; logic bench cases en glitches
       shorter than a clock and of a few clocks, en dropped in calibration,
       code moved after the wake (row logic_bench)
   * - S1
     - valid held from the previous poll reads high for a clock after en
       rises, so the power manager can take a stale flag on a hot die.
     - serious
     - valid is cleared asynchronously while en is low and rises only with
       the new decision; flag, fault and trim alone are held.
     - tests/rtl/valid_tb.sv samples valid 1 ns and three clocks after en
       rises; wake bench at every corner samples it 2 ns and 150 ns after
       the second poll's en (own row stale_valid)
   * - S2
     - A bench mirror that delivers 2% too much current is built into the
       fitted thresholds, so an SoC with the specified current trips code 0
       near 46 °C.
     - serious
     - The bench reference is a regulated PMOS mirror, and the trip bench
       holds its ib pin current to the replica current.
     - trip bench at every corner (own row ib_copy, within ±0.1%)
   * - L1
     - When en falls, a core register cleared by en races the hold latches
       closing, so a high flag can be lost at the start of power-down.
     - fatal
     - The decision, fault and trim registers are cleared only by rst_n and
       the supply sense. The latches close on en itself, before the core's
       supply collapses.
     - tests/rtl/valid_tb.sv (hot flag and trim held in power-down)
   * - L2
     - At power-up the core's registers come up at random, and a valid that
       comes up high opens the latches and shows a flag that was never
       decided.
     - serious
     - The core is held in reset until its supply sense trips near 0.8 V,
       and the latch enable and valid are gated with that sense as well.
     - supply bench with ctrl as kit cells, first valid after en (own row
       kit_logic_wake at tt and ff_hot)
   * - L3
     - The core's clock edges draw their charge through the header, and a
       large dip on the switched supply could upset the registers.
     - moderate
     - 4 pF of cap_cmim on the switched supply, a header of one 60 µm
       finger, and the strobe driver on vdd. The dip is still 139 mV at
       ff_hot in the supply bench of the clean-clone CI run, against the
       100 mV aimed at, and is listed as pending.
     - supply bench (own row logic_supply_droop, within 100 mV, at tt and
       ff_hot)
   * - V1
     - The pair's drains followed vdd through RD, and at the trip VDS(M2)
       exceeded VDS(M1) by ΔVBE. The threshold moved about 2.3 mV/V, and
       code 0 tripped at 55.25 °C at ff and 1.08 V.
     - serious
     - Cascodes on M1 and M2 whose gates follow their own inputs through a
       level shift (follower, diode and 44 kΩ of rppd), so each drain sits
       a fixed 0.13 to 0.16 V above its source. The DC threshold bench
       reads −0.09 to −0.35 mV/V over the corners. Thresholds refitted.
     - DC threshold bench at 1.08, 1.2 and 1.32 V (outside CI, recorded in
       doc/crossings.rst); trip bench at ss_cold with vdd at 1.32 V and at
       ff_hot with vdd at 1.08 V (own rows trip_error_ss_high_supply,
       no_flag_below_50_ss_high_supply, trip_error_ff_low_supply,
       no_flag_below_50_ff_low_supply)
   * - V2
     - valid was the hold latches' gate, so flag reached its pin 0.17 to
       0.37 ns after valid rose, and a manager sampling on valid read the
       previous poll's flag.
     - moderate
     - The core opens the hold latches at the decision and raises valid one
       gated clock later. valid is still cleared at once while en is low.
       The wake time grows from 2.40 to 2.45 µs.
     - tests/rtl/valid_tb.sv (held pins still from 1 ns before valid's
       rise); supply bench at every corner (own row supply_flag_lead, at
       least 1 ns)
   * - V3
     - The ib detector tripped near 12% of ib, so a partly open pin gave a
       lowered threshold and a flag with no fault.
     - moderate
     - The detector's load is a fixed rppd of about 370 kΩ, switched off in
       power-down, and trips at 51 to 60% of ib over corners and −20 to
       110 °C. ibok is registered once and that copy feeds flag and fault.
     - detector block bench (outside CI); partial_pin bench, ib at 40%, code
       15, −20 °C, at every corner (own rows partial_pin_fault,
       partial_pin_flag); open_pin rows
   * - V4
     - The kit-cell logic was checked for time and current only, and did
       not run at ss_cold.
     - moderate
     - The supply bench reads flag, fault and trim 5 ns after valid, holds
       them to the corner's temperature and to the RTL channel's trim
       within one code, and runs at every corner. A swap of trim bits 5 and
       6 in the kit-cell top is a planted fault. A swap of bits 2 and 3, as
       first proposed, is not caught, because with no mismatch the search
       ends at 64 and every trial of those bits decides the same way.
     - supply bench (own rows supply_flag, supply_trim); logic bench on
       the gate-level translation of the same netlist (own rows gate_logic
       and gate_reset), which catches the planted swap
       (tests/faults/dac_swap.patch). On the extracted core the supply
       bench did not start at ss_cold; it now starts from power-up, with
       the npn units' self-heating off and rshunt, and runs at every corner
       (doc/failures.rst).
   * - V5
     - Sign-off took 41 to 43 minutes against the 30-minute aim.
     - moderate
     - The kit-cell supply transient takes about half an hour a corner on
       one thread. ngspice's resource report of a 0.6 µs supply run at tt
       (supply deck of 93e6540, outside CI) put 205 of its 262 s in loading
       the models of about 2,800 MOSFETs, 2,552 of them in ctrl's 233 kit
       cells, and a whole run holds about 10,500 time points, 8,000 of them
       in the 2.5 µs of clocking. KLU, reltol of 1e-3 and trtol of 20 did
       not shorten it (KLU was no faster, the others stalled its start-up).
       The channel simulates the extraction with its parallel fingers
       merged, which cut a wake-and-decide at tt from 119 s to 47 s. signoff
       queues runs in the order of the rows and starts the locked rows' 42
       wake, trip and offset runs first, so in the clean-clone runs of
       1f57d5d and c550916 the supply transients started 35 to 42 minutes
       into the specification check, and the planted trim-bit swap, then
       judged by supply_trim, ran them again at every corner. Those runs
       took 6,883 and 7,315 s, and a CI run of 3d78b5b did not end within
       120 minutes. The swap is now judged by the logic bench on a
       gate-level translation of the same kit-cell netlist, `make test`
       starts every run of the check at once (96 jobs), the supply bench
       raises its scheduling priority, and the trip and model benches start
       their searches from the last run's brackets. With every run started
       at once and no priority, the clean-clone run of 5854ffe left the
       three supply transients running alone on three cores for the last 18
       minutes of the check. The clean-clone run of 7c3559e took 2,978 s,
       the specification check 2,628 s and the planted faults 176 s. The
       30-minute aim is still missed.
     - the stage times that .ci/run prints
   * - S3
     - Power-down current was read 0.8 µs after en fell, with no sign that
       it had settled.
     - moderate
     - The supply bench prints the mean of each half of its window. The
       second half is 3 to 30% below the first, so the window was kept.
     - supply bench (figures i_pd_first_ua and i_pd_second_ua beside the
       powerdown_current row)
   * - M1
     - With the ratio calibration the sequence does not fit 3 µs: at three
       clocks a step the second search adds 21 clocks to the landed 49.
     - fatal
     - Binary searches with the half-LSB element on and a rounding last
       decision, seven for the offset and six for the ratio, the first
       ratio decision four clocks after the search starts, every other
       decision three clocks, the last two of the ratio search four; wake
       8 clocks instead of 16, with the bias started by en itself. valid
       rises on the 58th clock, 2.90 µs after en, within the
       specification's 3 µs. Two-clock steps were dropped because a step
       that toggles many trim bits kicks the preamp outputs by up to 19 LSB
       two clocks later (design failures list).
     - wake bench at tt, ss_cold and ff_hot (row wake_time);
       logic bench clock count (row logic_bench); offset bench over 10
       samples a corner (row residual_offset)
   * - M2
     - The threshold's magnitude cannot meet its budget at the base copy's
       inversion level: two 4/4 µm units at gm/ID of about 12 against the
       four-unit ib diode spread about 0.8 mV σ.
     - serious
     - Not yet built. The copies that carry the threshold go to strong
       inversion where the drain has room, with a wider Rs; the tails keep
       their bias, since calibration nulls them.
     - not yet covered; rows trip_error_mismatch and
       no_flag_below_50_mismatch are on the pending list with their figures
   * - M3
     - The random budget broke its own rule: 0.5 °C systematic plus 3 × 0.8
       °C exceeds the 2.5 °C that code 0 has above 50 °C.
     - serious
     - Random total budgeted at 0.11 mV σ and the residual taken from the
       offset bench; rows over mismatch samples at every corner with the
       specification's limits: trip error and no flag below 50 °C from the
       codes bench (10 samples at tt, 2 at ss_cold and ff_hot), and the
       window bench (5 samples at tt). The budget's threshold line is the
       part of M2 not yet built.
     - rows trip_error_mismatch, no_flag_below_50_mismatch and
       trip_window_mismatch (pending with their figures); trip rows at
       every corner and both supply crossings (met); row residual_offset
       over 10 samples a corner (met)
   * - M4
     - One mismatch seed is two dies: the kit draws per instance in netlist
       order, and the model's block deck and the channel deck expanded
       their instances in different orders.
     - serious
     - Every deck of a sample expands the SoC's replica, bias, ptat_mirror
       and the core first, in that order, ahead of the input switch, the
       comparator, the buffers, logic_supply and ctrl, and prints the draws
       of a few devices of each block (die lines).
     - rows model_agreement_mismatch and model_same_die (the model bench on
       2 samples at tt); the planted fault that lists the channel's buffers
       and logic first, aimed at model_same_die (not counted in the
       clean-clone run of 3b9b9b2, where the bench ended in an error; the
       bench now prints the count and ends, and on a patched copy
       model_same_die reads 8); a bench fails when two of its runs print
       different draws
   * - M5
     - With one copy of 1.25 µA into eight units the inputs and sources fall
       41 to 55 mV at 110 °C and tail_conductance fails at ff_hot; with inp
       on the sparse group the pair never trips.
     - serious
     - Nine PMOS copies of about 5 µA each: one fixed into each group and
       seven steered into qy in measure, so qy carries 5 µA a unit and qx
       0.6 µA; inp sits on qy, the group that is dense in measure; the tail
       and trim cascodes are 96/8 µm; the frontend bench judges the margin of
       the fixed copies and a steered copy above VDSAT.
     - row tail_conductance at every corner, at 110 °C; the tail bench at
       both supply crossings (crossing runs); function rows at every corner;
       the frontend bench (copy margin, at least 100 mV)
   * - M6
     - The second search's window can pass a trim end, and a code that
       wraps ends mid-range with about 20 mV of error and no fault.
     - moderate
     - Trial codes saturate at 0 and 127, and fault is set once either
       search ends at an end and stays set for the wake, with flag low.
     - logic bench cases at the trim ends: offset searches at 0 and 127,
       ratio searches past 0 and 127 from mid-range offset codes with no
       trial on the far side of the offset code, and an offset search at
       127 whose ratio search ends inside (row logic_bench)
   * - W1
     - 1 pF on the ib pin moves both searches' first decisions, and code 0
       trips at 49.75 °C at ss_cold.
     - serious
     - The bias starts with en in the wake's state; the first ratio
       decision waits four clocks.
     - rows no_flag_below_50_ib_cap, residual_offset_ib_small and
       residual_offset_ib_large

The first review also reported, not as a fault of the plan, that the kit's
npn13G2 mismatch model draws 10% σ of emitter area for every instance, so
with 1 + 8 units ΔVBE spreads about 15 °C σ over seeds, and that no locked
row covers it. The model now gives the figure. Fitted from 10 mismatch
samples of the block runs at tt, with the npn units counted, it puts the
trip's spread at 22.7 to 23.1 °C σ at every code over 200 seeds, with 166
to 169 of them outside ±5 °C of the threshold (``make model-spread`` on the
working tree of 2026-12-26, doc/model.rst). Calibration nulls only the
offset of the pair and the comparator, so this spread reached the trip in
full. That was the design before the ratio calibration. With it, the steps
of ``make model-spread`` on the schematic core put the trip at 2.72 to 2.79
°C σ over 200 seeds (2026-12-27, doc/model.rst), and what is left is mainly
the base threshold's copy ratio (M2).
