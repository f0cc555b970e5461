# duithermtrip

duithermtrip is a hot-spot thermal trip sensor IP on IHP SG13G2 at 1.2 V.
From power-down it wakes on `en`, nulls its own offset and raises `flag` when
the junction is above one of sixteen thresholds, 50 to 110 °C in 4 °C steps
set by `code[3:0]`. It needs no temperature trim.

Two npn13G2 diodes at 1:8 current density give ΔVBE. A degenerated NMOS pair
compares ΔVBE with Rs·ΔI/2, where ΔI is a copy of the SoC's reference current
(a bandgap voltage across an rppd resistor), so every trip point is a ratio
of two rppd resistors times the bandgap. The pair's drains are cascoded, and
each cascode gate follows its own input through a level shift, so the two
input devices see the same drain-source voltage at the trip whatever vdd is.
At every wake a SAR sets a 7-bit trim DAC that nulls the pair's and the
comparator's offset with the pair's inputs shorted. A second search, from
that offset code, runs with the pair on the two npn groups at equal density
and nulls the kit's emitter area draw as well, and then one decision is
taken with that ratio code on the DAC.

```
 ib ──►[switch]──► bias ──┬──────────────┬───────────────┬──────────────┐
                          │ PMOS copies  │ NMOS copies   │              │
                          ▼              ▼               ▼              ▼
                    ptat_mirror      thr_dac ◄── code  trim_dac ◄── trim  preamp bias
                      │1/8   │1          │ ΔI          │ offset
                    npn_array (4x4)      ▼             ▼
                      │qy    │qx ──► inswitch ──► pair (Rs, RD, cascodes, tails, cap_cmim)
                                                    │ outp, outn
                                                    ▼
                                                 preamp ──► strongarm ──► dec
 clk, en, code ──► ctrl core (sequencer and SAR, gated clock) ◄─────────┘
                     │   on vdd_logic from logic_supply, off in power-down
                     ├──► cal, thr_on, code, trim DAC, strobe
                     └──► ctrl hold (always on) ──► pd, flag, valid, fault, trim[6:0]
```

The logic is split in two. Its core runs on a supply switched by en, so in
power-down it draws only the header's leakage, and a small always-on part
holds flag, fault and trim in kit latches and keeps the bias clamped.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ib | in | 10 µA reference from the SoC, opened in power-down |
| en | in | high wakes the channel, low is power-down |
| rst_n | in | asynchronous logic reset |
| clk | in | 20 MHz, gated inside while en is low |
| code[3:0] | in | threshold 50 + 4·code °C, latched at wake |
| tmode | in | test mode, decides every clock after the offset calibration, with the diodes at equal density, the threshold at zero and the offset code on the DAC |
| flag | out | junction above the threshold, held through power-down |
| valid | out | rises one clock after the decision, once flag, fault and trim are settled, and is cleared while en is low |
| fault | out | either search ended at trim 0 or 127, or ib was below about half its nominal at the decision, and flag is held low |
| trim[6:0] | out | offset calibration code of the last wake, raw offset = (trim − 63.5) × 0.2 mV |

## Results

The figures are from `.ci/run` on a clean clone of commit 7c3559e beside a
copy of the locked limits, 2026-12-27, which ended SIGNOFF OPEN. Its design
and benches are those of the last commit. The worst value of every row at
every corner, as the datasheet's table gives it, equals that of the
clean-clone run of 1f57d5d except ib_copy, which the trip bench now reads
over 8 runs a corner instead of 14. Every row of the channel simulates the
drawn core as extracted by Magic with capacitance, its parallel fingers
merged into one device each by layout/merge.py, with the other blocks as
schematics, except tail_conductance, whose tail and DAC units are schematic
copies held at fixed source voltages. Each corner is the specification's: tt
at 1.2 V and 27 °C, ss_cold at 1.08 V and −20 °C, ff_hot at 1.32 V and 110
°C. The supply bench, which gives active_current, powerdown_current and the
kit-cell rows below, now starts from power-up, with en 0.4 µs in, and runs
at every corner (doc/failures.rst).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, wrong flags at −20 and 80 °C | 0 | 0 | | | met |
| function, wrong flags at −20 and 80 °C | 0 | 0 | 0 | 0 | met |
| trip_error, codes 0 and 15 | ±5 °C | 1.75 °C | −2.25 °C | 2.75 °C | met |
| no_flag_below_50 | 0 | 0 | 0 | 0 | met |
| residual_offset, 10 mismatch samples, worst | ±0.4 mV | 0.25 mV | ±0.25 mV | ±0.15 mV | met |
| wake_time | 3 µs | 2.45 µs | 2.45 µs | 2.45 µs | met |
| active_current | 200 µA | 129.3 µA | | | met |
| powerdown_current | 2 µA | | | 1.69 µA | met |
| model_agreement, model less transistor trip, codes 0 and 15 | ±1 °C | 0.484 °C | | | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack, worst of slow and fast | 0, 0 ns, 0 ns | 0, 7.86 ns, 0.098 ns | | | met |
| trip_error_stretch | ±2 °C | 1.75 °C | −2.25 °C | 2.75 °C | missed, a stretch row |
| wake_time_stretch | 1 µs | 2.45 µs | 2.45 µs | 2.45 µs | missed, a stretch row |

Trip points in that run, in °C, bisected to 0.5 °C:

| point | code 0 | code 15 |
|---|---|---|
| tt, 1.2 V | 51.75 | 109.25 |
| ss_cold, 1.08 V | 50.75 | 107.75 |
| ff_hot, 1.32 V | 52.75 | 110.25 |
| ss_cold at 1.32 V | 50.75 | 107.25 |
| ff_hot at 1.08 V | 53.25 | 110.75 |

The input-referred threshold moves −0.19 to −0.27 mV/V with vdd at 80 °C
(−0.09 to −0.35 mV/V at each corner's own temperature), from the DC
threshold bench on the schematic of commit fea0b0f. Before the pair's drains
were cascoded it moved about −2.3 mV/V.

The codes bench fits the channel's real-number model (doc/model.rst) at each
corner from DC runs of the blocks on the same netlists, and runs it in
Icarus with the ctrl RTL. The model bench does the same at tt and compares
it with the transistors. There the transistor trips, bisected to 0.1 °C,
were 51.94 and 109.29 °C, both at trim 64, and the model with trim 64 held
tripped at 52.02 and 109.77 °C, so model_agreement reads 0.48 °C. The logic
testbench ran 440 polls and its special cases around the model with no
failure, and the reset test found no unknown among 72 output bits, both with
ctrl as RTL and as the kit-cell netlist of the supply bench, translated to
gate-level Verilog (doc/logic.rst). ctrl_core went through the kit's stock
OpenROAD flow in 26.5 minutes of that run, beside every other run of the
check, with no routing or antenna violation and 7.86 ns of setup and 0.098
ns of hold slack, worst over slow and fast Liberty with a 5% derate
(doc/flow.rst). The supply bench still simulates ctrl from a plain Yosys
synthesis, not the routed netlist, and doc/flow.rst lists how the two
differ. doc/datasheet.rst is written from that run by `make datasheet`.

Under the kit's mismatch models the model's trip spreads about 23 °C σ at
every code over 200 seeds (`make model-spread`, doc/model.rst), because
calibration nulls the offset but not the spread of ΔVBE that the kit draws
for each npn instance. No row of the specification runs the trip with
mismatch.

The project's own rows, from the design review:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trip crossings (trip_error, no_flag_below_50 at ss_cold 1.32 V and ff_hot 1.08 V) | ±5 °C, 0 | | −2.75 °C, 0 | 3.25 °C, 0 | met |
| model_codes, the model's trip error at all sixteen codes | ±5 °C | 2.02 °C | 1.35 °C | 2.61 °C | met |
| tail_conductance, at 110 °C | 0.1 % | −0.084 % | −0.088 % | −0.096 % | met |
| ib_copy | ±0.1 % | 0.0021 % | 0.0011 % | 0.0024 % | met |
| stale_valid | 0 | 0 | 0 | 0 | met |
| open_pin_fault, open_pin_flag, at 80 °C | fault 1, flag 0 | 1, 0 | 1, 0 | 1, 0 | met |
| partial_pin_fault, partial_pin_flag, ib at 40 %, code 15, −20 °C | fault 1, flag 0 | 1, 0 | 1, 0 | 1, 0 | met |
| decision_noise, an estimate from .noise | 0.1 mV rms | 0.0997 mV | 0.088 mV | 0.120 mV | pending at ff_hot, three attempts recorded |
| gate_logic, gate_reset, the logic bench with ctrl as kit cells | 0, 0 | 0, 0 | | | met |
| supply_flag, supply_trim (kit-cell logic) | 0, ±1 code | 0, 0 | 0, 0 | 0, 0 | met |
| supply_flag_lead | 1 ns | 49.7 ns | 49.6 ns | 49.8 ns | met |
| kit_logic_wake | 2.3 to 3 µs | 2.45 µs | 2.45 µs | 2.45 µs | met |
| logic_supply_droop | 100 mV | 100.5 mV | 56.1 mV | 136.4 mV | pending, four attempts recorded |

In decision_noise, 0.0997 mV at tt is 0.52 °C rms and 0.120 mV at ff_hot is
0.63 °C rms. The power-down current is 1.75 and 1.62 µA in the two halves of
its window at ff_hot, and 0.40 and 0.28 µA at tt; the supply bench's rshunt
of 1e10 ohm on every node adds about 0.05 µA to it. Started from a DC
solution of the powered-down channel, the bench before read
125.5 µA active and 67.1 mV of droop at tt, and 1.64 µA in power-down at
ff_hot (clean-clone run of 174818a); from power-up it reads 129.3 µA and
100.5 mV; in a record of both starts at tt the droop of only one clock edge
differs by more than 6 mV (doc/failures.rst).

The residual offset was missed at ff_hot (−0.55 mV) before each side of the
trim DAC got a 2.5 µA keep-alive unit and a cascode twice as wide; the
starved side node settled too slowly for the search (doc/failures.rst).

The drawn core has its own configuration, signoff/core.toml. There DRC in
the kit's deck, LVS by Magic and netgen, extraction with wire resistance,
the planted layout fault and core_threshold passed (SIGNOFF PASS), with
core_threshold between −0.081 and +0.048 mV of the schematic over the three
corners. The core measures 404.4 × 527.5 µm (doc/core_layout.png).

That run took 2,978 s on 8 cores: build, pytest and rules 15 s, the core
configuration 155 s, the channel's specification check 2,628 s and its
planted faults 176 s. All four planted faults of the channel were caught:
the npn-ratio fault by function_typical, the swap of thr_dac's bit 2 and 3
fingers by model_codes at every corner (8.6 to 9.8 °C), the early valid by
logic_bench (607 failures), and the swap of trim bits 5 and 6 in the
kit-cell top by gate_logic (40 failures). The kit-cell supply transient,
about half an hour a corner on one thread, is the longest run. `make test`
starts every run of the check at once, the supply bench raises its
scheduling priority so that the transient takes close to a core from the
start, and the logic bench, not a second round of supply transients, judges
the trim-bit swap on the gate-level translation of the same netlist. The run
is over the 30-minute aim; the design review (V5) gives the history. A
second clean-clone run, of 833ba2f, read the same values.csv line for line
and took 3,062 s. What is
not met is listed in signoff/pending, each row with its figure and what was
tried.

## Use

    make decide CODE=0 TJ=80    # one wake-and-decide at tt: flag, time to valid, trim
    make test                   # build, pytest, signoff run on each configuration, pending list

`make test` runs signoff with 96 jobs (SIGNOFF_JOBS), so that every run of
the channel's specification check starts at once. `make decide IB=open` runs the
same wake with the ib pin open, and `IB=partial` with 40 % of ib; both
must end in fault. `make blocks` runs the block testbenches at tt, outside
CI.
`make layout` draws the core into build/layout/core.gds, extracts it with
capacitance (`signoff extract`) and merges its parallel fingers into
build/layout/core_merged.spice, the netlist that the channel simulates.
`make rules` runs our own latch-up and wide-metal spacing check on the GDS.
`make flow` takes ctrl_core through the kit's stock OpenROAD flow into
build/flow (doc/flow.rst). `make datasheet` writes doc/datasheet.rst and its
plots from the last signoff run of the channel, and `make test` runs it after
sign-off. The model's long records, outside CI, are `make model-sweep`
(every code from −20 to 110 °C at each corner), `make model-spread` (the trip
over 200 mismatch seeds) and `make model-vbg` (the trip against the SoC's
reference voltage); doc/model.rst gives their results.

The project needs ngspice with OSDI for the PDK's MOS models, the IHP SG13G2 PDK,
Icarus Verilog, Yosys, Magic, OpenROAD-flow-scripts with OpenROAD and KLayout
(under $FLOW_HOME, /opt/orfs/flow by default), Python 3 with numpy, scipy,
pytest, matplotlib and klayout, and the
`signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in signoff/pending, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per block, the core and the channel |
| rtl | ctrl: the switched core (sequencer, SAR), the always-on hold part and the d_cosim wrapper |
| model | the real-number SystemVerilog model of the channel, its testbench and its long records |
| benches | sign-off testbenches and the block testbenches |
| measure | trip bisection, record reading, offset staircase, batch ngspice runs |
| flow | Yosys synthesis of ctrl to kit cells, its SPICE netlister and the kit-cell top of ctrl; the ORFS script, configuration and constraints of ctrl_core |
| layout | the Magic script of the drawn core, its EXTBlock fix-up, the parallel-finger merge of its extraction, our own rules check and the picture script |
| signoff | the locked limits, the configuration and the pending list |
| tests | pytest cases, RTL testbenches, the logic testbench and reset test, planted faults |
| doc | datasheet and its generator, design review table, design failures, crossing runs, wake description, model, logic and flow notes, layout pictures, the model's records |
