# duithermtrip

duithermtrip is a hot-spot thermal trip sensor IP on IHP SG13G2 at 1.2 V.
From power-down it wakes on `en`, nulls its own offset and raises `flag` when
the junction is above one of sixteen thresholds, 50 to 110 °C in 4 °C steps
set by `code[3:0]`. It needs no temperature trim.

Two npn13G2 diodes at 1:8 current density give ΔVBE. A degenerated NMOS pair
compares ΔVBE with Rs·ΔI/2, where ΔI is a copy of the SoC's reference current
(a bandgap voltage across an rppd resistor), so every trip point is a ratio
of two rppd resistors times the bandgap. At every wake a SAR sets a 7-bit trim
DAC that nulls the pair's and the comparator's offset with the pair's inputs
shorted, and then one decision is taken.

```
 ib ──►[switch]──► bias ──┬──────────────┬───────────────┬──────────────┐
                          │ PMOS copies  │ NMOS copies   │              │
                          ▼              ▼               ▼              ▼
                    ptat_mirror      thr_dac ◄── code  trim_dac ◄── trim  preamp bias
                      │1x    │8x         │ ΔI          │ offset
                    npn_array (3x3)      ▼             ▼
                      │q1    │q8 ──► inswitch ──► pair (Rs, RD, split tails, cap_cmim)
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
| valid | out | rises with the decision, cleared while en is low |
| fault | out | calibration ended at trim 0 or 127, or ib was missing at the decision, and flag is held low |
| trim[6:0] | out | calibration code of the last wake, raw offset = (trim − 63.5) × 0.2 mV |

## Results

RESULTS

## Use

    make decide CODE=0 TJ=80    # one wake-and-decide at tt: flag, time to valid, trim
    make test                   # build, pytest, signoff run on each configuration, pending list

`make decide IB=open` runs the same wake with the ib pin open, which must end
in fault. `make blocks` runs the block testbenches at tt, outside CI.

The project needs ngspice with OSDI for the PDK's MOS models, the IHP SG13G2 PDK,
Icarus Verilog, Yosys, Python 3 with numpy, scipy and pytest, and the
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
| signoff | the locked limits, the configuration and the pending list |
| tests | pytest cases, RTL testbench, planted faults |
| doc | design review table, design failures, wake description |
