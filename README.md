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
| ib | in | 10 µA reference from the SoC, opened in power-down; the figures hold for a copy of the SoC's replica current within ±0.1% (row ib_copy) with up to 1 pF on the pin (rows no_flag_below_50_ib_cap, residual_offset_ib_small, residual_offset_ib_large) |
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

The figures are from `.ci/run` on a clean clone of commit 3b8f608 beside a
copy of the locked limits, 2026-12-28, which took 109 min 48 s (777
CPU-minutes on 8 cores) and ended SIGNOFF FAIL: the specification check was
open (every row that failed is on the pending list), but the planted dac_swap
fault did not apply to the changed kit-cell top, which the next commit mends.
The channel's rows simulate the drawn core as extracted by Magic with
capacitance, its parallel fingers merged, with the other blocks as
schematics; tail_conductance holds schematic copies of the tail and DAC
units. Each corner is the specification's: tt at 1.2 V and 27 °C, ss_cold at
1.08 V and −20 °C, ff_hot at 1.32 V and 110 °C. Every row not met is in
signoff/pending with its figure and what was tried, and doc/failures.rst
keeps the history.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, wrong flags at −20 and 80 °C | 0 | 0 | | | met |
| function, wrong flags at −20 and 80 °C | 0 | 0 | 0 | 0 | met |
| trip_error, codes 0 and 15 | ±5 °C | 2.75 °C | 1.75 °C | 3.25 °C | met |
| no_flag_below_50 | 0 | 0 | 0 | 0 | met |
| residual_offset, 10 mismatch samples, worst | ±0.4 mV | −0.55 mV | −0.45 mV | −0.35 mV | not met, pending |
| wake_time | 3 µs | 2.901 µs | 2.901 µs | 2.901 µs | met |
| active_current | 200 µA | 181.0 µA | | | met |
| powerdown_current | 2 µA | | | 1.841 µA | met |
| model_agreement, model less transistor trip, codes 0 and 15 | ±1 °C | 0.175 °C | | | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack, worst of slow and fast | 0, 0 ns, 0 ns | 0, 7.54 ns, 0.0985 ns | | | met |
| trip_error_stretch | ±2 °C | 2.75 °C | 1.75 °C | 3.25 °C | missed, a stretch row |
| wake_time_stretch | 1 µs | 2.901 µs | 2.901 µs | 2.901 µs | missed, a stretch row |

Trip points in that run, in °C, bisected to 0.5 °C:

| point | code 0 | code 15 |
|---|---|---|
| tt, 1.2 V | 52.75 | 110.25 |
| ss_cold, 1.08 V | 51.75 | 109.25 |
| ff_hot, 1.32 V | 53.25 | 110.75 |
| ss_cold at 1.32 V | 51.25 | 108.75 |
| ff_hot at 1.08 V | 53.75 | 111.75 |
| ss_cold, 1.08 V, 1 pF on ib | 51.75 | |

The project's own rows, from the design review:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trip crossings (trip_error, no_flag_below_50 at ss_cold 1.32 V and ff_hot 1.08 V) | ±5 °C, 0 | | 1.25 °C, 0 | 3.75 °C, 0 | met |
| no_flag_below_50_ib_cap, code 0 with 1 pF on ib | 0 | | 0 | | met |
| residual_offset_ib_small and _large, 10 fF and 1 pF on ib, 3 samples | ±0.4 mV | −0.15 mV, −0.15 mV | | | met |
| model_codes, the model's trip error at all sixteen codes | ±5 °C | 2.708 °C | 2.016 °C | 3.452 °C | met |
| tail_conductance, at 110 °C | 0.1 % | 0.0749 % | 0.0888 % | 0.0871 % | met |
| ib_copy | ±0.1 % | 0.0024 % | 0.0015 % | 0.0027 % | met |
| stale_valid | 0 | 0 | 0 | 0 | met |
| open_pin_fault, open_pin_flag, at 80 °C | fault 1, flag 0 | 1, 0 | 1, 0 | 1, 0 | met |
| partial_pin_fault, partial_pin_flag, ib at 40 %, code 15, −20 °C | fault 1, flag 0 | 1, 0 | 1, 0 | 1, 0 | met |
| decision_noise, an estimate from .noise | 0.1 mV rms | 0.0966 mV | 0.0854 mV | 0.1163 mV | not met at ff_hot, pending |
| gate_logic, gate_reset, the logic bench with ctrl as kit cells | 0, 0 | 0, 0 | | | met |
| supply_flag, supply_trim, supply_flag_lead, kit_logic_wake, logic_supply_droop | 0, ±1 code, 1 ns, 2.5 to 3 µs, 100 mV | 0, 0, 49.7 ns, 2.901 µs, 81.7 mV | no value | 0, 0, 49.8 ns, 2.901 µs, 119.7 mV | not met, pending |
| trip_error_mismatch, no_flag_below_50_mismatch, codes bench, 10 samples a corner | ±5 °C, 0 | no value (sample 6) | | | pending |
| trip_window_mismatch, 5 samples, wrong decisions | 0 | 1 (samples 2 and 3) | | | not met, pending |
| model_agreement_mismatch, 2 samples | ±1 °C | 1.141, 2.113 °C | | | not met, pending |
| model_same_die, draws that differ | 0 | 0, 0 | | | met |

The supply testbench's kit-cell transient now runs through at tt, since the
bias starts with en, and stops early only at ss_cold. The codes bench gave
no mismatch rows in that run, as one block run of tt sample 6 found no
operating point, so the trip over mismatch is last given by the run of
3b9b9b2 (−6.41 to 5.04 °C over 28 samples, signoff/pending). The drawn core
has its own configuration, signoff/core.toml, which passed in that run
(SIGNOFF PASS core: DRC, LVS, extraction, core_threshold at every corner and
its planted layout fault). The core measures 0.2617 mm²
(doc/core_layout.png), and doc/datasheet.rst is generated from that run.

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
