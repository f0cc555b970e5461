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
comparator's offset with the pair's inputs shorted, and then one decision is
taken.

```
 ib ──►[switch]──► bias ──┬──────────────┬───────────────┬──────────────┐
                          │ PMOS copies  │ NMOS copies   │              │
                          ▼              ▼               ▼              ▼
                    ptat_mirror      thr_dac ◄── code  trim_dac ◄── trim  preamp bias
                      │1x    │8x         │ ΔI          │ offset
                    npn_array (3x3)      ▼             ▼
                      │q1    │q8 ──► inswitch ──► pair (Rs, RD, cascodes, tails, cap_cmim)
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
| tmode | in | test mode, decides every clock with the threshold at zero after calibration |
| flag | out | junction above the threshold, held through power-down |
| valid | out | rises one clock after the decision, once flag, fault and trim are settled, and is cleared while en is low |
| fault | out | calibration ended at trim 0 or 127, or ib was below about half its nominal at the decision, and flag is held low |
| trim[6:0] | out | calibration code of the last wake, raw offset = (trim − 63.5) × 0.2 mV |

## Results

The figures are from `.ci/run` on a clean clone of commit 4d4c5d4 beside a
copy of the locked limits, 2026-12-26. Its circuits and layout are those of
the last commit, and the extracted core that the channel simulates is the
same file byte for byte. Three things differ, in two benches and the pending
list. That run's core configuration failed one item: the code 15 sweep of
core_threshold at ff_hot failed its operating point on one extraction, and
the bench now sets gmin 1e-10 S (doc/failures.rst). Its noise bench gave no
value, as the deck's lines for the parts named schematic devices; the deck
now prints the estimate only. And the planted swap of trim bits 5 and 6
could not be judged, as supply_trim fails at ss_cold without it; the fault
is now on the pending list. No run of the whole CI on the last commit is
reported here: two later runs, of a design with keep-alive units in the trim
DAC, were stopped when they showed new misses, and that change was taken out
(doc/failures.rst).

Every row of the channel simulates the drawn core as extracted by Magic
with capacitance, its parallel fingers merged into one device each by
layout/merge.py, with the other blocks as schematics, except
tail_conductance, whose tail and DAC units are schematic copies held at fixed
source voltages. Each corner is the specification's: tt at 1.2 V and 27 °C,
ss_cold at 1.08 V and −20 °C, ff_hot at 1.32 V and 110 °C. The supply bench
does not run at ss_cold, so its rows there are pending.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, wrong flags at −20 and 80 °C | 0 | 0 | | | met |
| function, wrong flags at −20 and 80 °C | 0 | 0 | 0 | 0 | met |
| trip_error, codes 0 and 15 | ±5 °C | 2.25 °C | −2.25 °C | 3.25 °C | met |
| no_flag_below_50 | 0 | 0 | 0 | 0 | met |
| residual_offset, 10 mismatch samples, worst | ±0.4 mV | −0.35 mV | −0.35 mV | −0.55 mV | pending, missed at ff_hot |
| wake_time | 3 µs | 2.45 µs | 2.45 µs | 2.45 µs | met |
| active_current | 200 µA | 122.1 µA | | | met |
| powerdown_current | 2 µA | | | 1.62 µA | met |
| model_agreement | ±1 °C | | | | pending, the model is not built |
| logic_bench, logic_reset | 0 | | | | pending, the logic bench is not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | | pending, the flow is not built |
| trip_error_stretch | ±2 °C | 2.25 °C | −2.25 °C | 3.25 °C | missed, a stretch row |
| wake_time_stretch | 1 µs | 2.45 µs | 2.45 µs | 2.45 µs | missed, a stretch row |

Trip points in that run, in °C, bisected to 0.5 °C:

| point | code 0 | code 15 |
|---|---|---|
| tt, 1.2 V | 52.25 | 109.75 |
| ss_cold, 1.08 V | 51.75 | 107.75 |
| ff_hot, 1.32 V | 53.25 | 110.75 |
| ss_cold at 1.32 V | 51.75 | 107.75 |
| ff_hot at 1.08 V | 53.25 | 111.25 |

The input-referred threshold moves −0.19 to −0.27 mV/V with vdd at 80 °C
(−0.09 to −0.35 mV/V at each corner's own temperature), from the DC
threshold bench on the schematic of commit fea0b0f. Before the pair's drains
were cascoded it moved about −2.3 mV/V.

The project's own rows, from the design review:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trip crossings (trip_error, no_flag_below_50 at ss_cold 1.32 V and ff_hot 1.08 V) | ±5 °C, 0 | | −2.25 °C, 0 | 3.25 °C, 0 | met |
| tail_conductance, at 110 °C | 0.1 % | −0.081 % | −0.086 % | −0.090 % | met |
| ib_copy | ±0.1 % | 0.0027 % | 0.0017 % | 0.0030 % | met |
| stale_valid | 0 | 0 | 0 | 0 | met |
| open_pin_fault, open_pin_flag, at 80 °C | fault 1, flag 0 | 1, 0 | 1, 0 | 1, 0 | met |
| partial_pin_fault, partial_pin_flag, ib at 40 %, code 15, −20 °C | fault 1, flag 0 | 1, 0 | 1, 0 | 1, 0 | met |
| decision_noise, an estimate from .noise | 0.1 mV rms | no value | no value | no value | pending; 0.101, 0.089 and 0.128 mV from signoff sim of the last commit, outside CI |
| supply_flag, supply_trim (kit-cell logic) | 0, ±1 code | 0, 0 | no run | 0, 0 | pending at ss_cold, where the bench does not run |
| supply_flag_lead | 1 ns | 49.7 ns | no run | 49.8 ns | pending at ss_cold |
| kit_logic_wake | 2.3 to 3 µs | 2.45 µs | no run | 2.45 µs | pending at ss_cold |
| logic_supply_droop | 100 mV | 67.2 mV | no run | 136.4 mV | pending, three attempts recorded |

The power-down current is 1.68 and 1.55 µA in the two halves of its window
at ff_hot, and 0.35 and 0.24 µA at tt.

The drawn core has its own configuration, signoff/core.toml. In that run DRC
in the kit's deck, LVS by Magic and netgen, extraction with wire resistance
and the planted layout fault passed, and core_threshold failed to run at
ff_hot, as above. On the last commit, `signoff run signoff/core.toml`
outside CI ended SIGNOFF PASS, with core_threshold at −0.010, −0.051 and
+0.064 mV at tt, ss_cold and ff_hot. The core measures 388.7 × 525.9 µm
(doc/core_layout.png).

That run took 4,741 s on 8 cores: build, pytest and rules 10 s, the core
configuration 114 s, the channel's specification check 2,855 s and its
planted faults 1,761 s, in which the npn-ratio fault was caught. That is inside CI's 120 minutes and over the
45-minute aim. What is not built yet (the model, the logic bench, the flow,
the datasheet and two planted faults) is listed in signoff/pending with the
rows that are not met, each with its figure and what was tried.

## Use

    make decide CODE=0 TJ=80    # one wake-and-decide at tt: flag, time to valid, trim
    make test                   # build, pytest, signoff run on each configuration, pending list

`make decide IB=open` runs the same wake with the ib pin open, and `IB=partial`
with 40 % of ib; both must end in fault. `make blocks` runs the block testbenches at tt, outside CI.
`make layout` draws the core into build/layout/core.gds, extracts it with
capacitance (`signoff extract`) and merges its parallel fingers into
build/layout/core_merged.spice, the netlist that the channel simulates.
`make rules` runs our own latch-up and wide-metal spacing check on the GDS.

The project needs ngspice with OSDI for the PDK's MOS models, the IHP SG13G2 PDK,
Icarus Verilog, Yosys, Magic, Python 3 with numpy, scipy, pytest and klayout, and the
`signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in signoff/pending, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per block, the core and the channel |
| rtl | ctrl: the switched core (sequencer, SAR), the always-on hold part and the d_cosim wrapper |
| benches | sign-off testbenches and the block testbenches |
| measure | trip bisection, record reading, offset staircase |
| flow | Yosys synthesis of ctrl to kit cells, its SPICE netlister and the kit-cell top of ctrl |
| layout | the Magic script of the drawn core, its EXTBlock fix-up, the parallel-finger merge of its extraction, our own rules check and the picture script |
| signoff | the locked limits, the configuration and the pending list |
| tests | pytest cases, RTL testbench, planted faults |
| doc | design review table, design failures, crossing runs, wake description, layout picture |
