# Nestap

Nestap is a 6-bit gamma-correcting source-driver DAC channel for small-panel TFT-LCD drivers on IHP SG13G2. A display code selects a tap of a gamma-sized resistor string, and a rail-to-rail buffer drives that tap voltage onto a 30 pF panel column. At every power-up the channel trims its own buffer offset with a sign-only successive-approximation search, so that columns match. Every analog device is a 3.3 V sg13_hv transistor, an rppd resistor or a cmim capacitor. The calibration logic is synthesisable SystemVerilog on the 1.2 V domain and meets the 3.3 V domain through level shifters.

The target is the panel's gamma table, V_k = 0.3 + 2.4 (k/63)^(1/2.2) V. The string holds 63 individually sized rppd steps (60 kOhm, 4.5 um wide) folded into eight rows of eight taps, alternate rows reversed, so a 1-of-8 row decoder and a 1-of-8 column decoder on d[2:0] XOR d[3] select one tap.

```
             DVDD domain                         AVDD domain
 D[5:0] ──►┌────────────┐ dac_code  ┌────────┐   ┌──────────────┐ rows  ┌─────────────────┐
 CLK ─────►│ nestap_cal │─────────► │level_up│──►│ row, column  │─────► │ 8x8 tap array,  │ columns
 RST_N ───►│ (SAR, SV)  │ trim      │  x14   │   │ decoders     │─────► │ folded R-string │──► mux ──► VP
 CAL_DONE ◄│            │ cal       └────────┘   └──────────────┘       └─────────────────┘          │
           │            │ fb_open        │ trim, cal, fb_open, strobe       VREFH, VREFL          (+)│
           └────────────┘                ▼                                                          ▼
                 ▲        ┌──────────┐ ┌────────┐   ┌───────────────────────────────┐
                 └────────│StrongARM │◄│ preamp │◄──│ buffer: rail-to-rail input,   │──┬──────► OUT (30 pF)
               level_down └──────────┘ │OUT, VP │   │ two-stage Miller, trim DAC    │  │
                                       └────────┘   └───────────────────────────────┘  └ VN: OUT normally,
                                                                                          VP while integrating
```

## Results

The figures below come from the whole run `signoff run signoff/nestap.toml` that `bash .ci/run` made on a clean clone on 2026-12-23 (schematic netlists with estimated wire loads, eight fixed-seed mismatch samples where a row asks for them). Every figure is from the schematic: nothing is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet. The worst value over the corners is given, with the corner where it occurred.

| row | limit | result | where | status |
|---|---|---|---|---|
| code_error | at most 0.5 LSB | 0.106 LSB | ff_cold | met |
| offset_calibrated (8 samples a corner) | at most 2.0 mV | 0.68 mV | ss_hot, sample 4 | met |
| offset_untrimmed (reported) | at most 15.5 mV | 5.53 mV | ss_hot, sample 6 | met (stretch) |
| calibration_clocks | at most 64 | 56 | every corner | met |
| settling | at most 10 us | 2.65 us | ss_cold | met on the schematic; the row asks for the extracted layout |
| settling_stretch | at most 5 us | 2.65 us | ss_cold | met (stretch) |
| phase_margin | at least 50 deg | 65.3 deg | ff_cold, 1.3 V common mode | met on the schematic; the row asks for the extracted layout |
| supply_current | at most 200 uA | 130.3 uA | tt | met |
| model_agreement | at most 2.0 mV | none | | open: the model is not built |
| function_typical | at most 0.5 LSB | 0.086 LSB | tt | met |
| function_corners | at most 0.5 LSB | 0.105 LSB | ff_cold | met |
| bias_startup | at most 5 us | 0 us | every corner | met |
| logic_bench, logic_reset | 0 | none | | open: the logic bench and reset test are not built |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 | none | | open: the flow is not built |

The project adds rows of its own for the parts and cases it guards.

| row | limit | result | where |
|---|---|---|---|
| offset_late_reference (references rise after the supplies, RST_N follows them) | at most 2.0 mV | 0.54 mV | ss_hot |
| comparator_trip (real source networks on both inputs) | within 9.2 mV | 0.61 mV | ff_cold |
| decision_error_mv (goal: trip point over the integration gain of 23) | within 0.4 mV | 0.027 mV | ff_cold |
| cosim_trim (fixed decision pattern through the shifters) | exactly 9 | 9 | every corner |
| level_up_rise, level_up_fall | at most 50 ns | 0.73 ns, 3.71 ns | ss_hot |

Other figures of the same run: the buffer's unity-gain frequency lies between 0.94 MHz (ss_hot, p-pair alone) and 2.01 MHz (ff_cold, at the 1.3 V hand-over), the full-scale slew rate is at least 1.17 V/us rising and 1.42 V/us falling (ss_cold), and the trim step read from the calibration transients lies between 0.87 and 1.16 mV over the corners and samples (1.01 mV at tt). The supply current at tt is 90.4 uA from AVDD, 39.9 uA from VREFH and under 1 nA from DVDD (the logic itself runs as RTL and draws nothing in simulation).

## Use

| command | what it does |
|---|---|
| `make sim` | builds the netlists and the logic, then runs the whole channel (function bench) at tt and prints its figures |
| `make check` | builds everything from source, runs the unit tests, then `signoff run` on each configuration in `signoff/` |

One bench at one corner runs with `signoff sim signoff/nestap.toml BENCH --corner tt`. The decks that co-simulate the logic link the Icarus image through `$ROOT`, which signoff fills in, so they are not meant to be run by hand.

`signoff` is the project's sign-off tool and must be on PATH, with ngspice 45, xschem, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the open list, `signoff/pending`, which CI prints.

## Ports

| port | direction | level | function |
|---|---|---|---|
| AVDD | supply | 3.3 V (3.0 to 3.6) | analog, decoders, level-shifter outputs |
| DVDD | supply | 1.2 V (1.08 to 1.32) | calibration logic, level-shifter inputs |
| VSS | ground | 0 V | one substrate ground for both domains |
| VREFH, VREFL | input | 2.7 V, 0.3 V | string ends, each from a 50 Ohm source |
| D[5:0] | input | DVDD | display code |
| CLK | input | DVDD | 1 MHz calibration clock |
| RST_N | input | DVDD | power-on reset, low active; its release starts calibration |
| OUT | output | 0.3 to 2.7 V | panel column, 30 pF |
| CAL_DONE | output | DVDD | high once the trim is set |

RST_N must be released only once AVDD and DVDD are both in range and VREFH and VREFL have settled. With the references still low, VP sits near 0 V, every decision reads the same way and the trim ends at 00000 or 11111.

## Calibration

While `cal` is high the logic forces the code to 48, so VP holds the code-48 tap at 2.42 V, the preamp is enabled and the trim DAC's half-step cell subtracts half a trim step. After a 10-clock wait each of the five trim bits, MSB first, takes 3 clocks of tracking (feedback closed), 5 of integration (feedback open, VN on VP, so the Miller capacitor integrates the offset) and 1 of decision. The logic clears the trial bit when the comparator finds OUT above VP. CAL_DONE rises on the 56th clock after reset is released, and the display code takes over on the same edge.

| phase | clocks | feedback | VN | code |
|---|---|---|---|---|
| wait after reset | 10 | closed | OUT | 48 |
| track, each bit | 3 | closed | OUT | 48 |
| integrate, each bit | 5 | open | VP | 48 |
| decide, each bit | 1 | open | VP | 48 |
| hand-over | 1 | closed | OUT | 48, then D |

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells with their symbols (`rstring.sch` is written by `tools/gen_rstring.py`) |
| `spice/` | hand-written levels above the leaf cells: decoders, tap array, DAC, channel, logic wrapper |
| `rtl/` | calibration logic and its co-simulation wrapper |
| `benches/` | ngspice testbenches; `codes.py` drives the calibration transient and the DC code sweep |
| `measure/` | figures read from simulation data, tested in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `doc/` | design review and design notes |

## Run times

Wall time of each bench at tt on one ngspice thread, from the whole run above on an 8-core machine. The whole `bash .ci/run`, with the builds, the unit tests and `signoff run signoff/nestap.toml`, took 22.5 minutes (165 CPU-minutes).

| bench | what runs | seconds at tt |
|---|---|---|
| function | whole channel with its logic, 126 us transient | 173 |
| calibration | whole channel, 76 us transient, once a sample | 98 |
| calibration_late_reference | whole channel, 91 us transient | 138 |
| power | whole channel, 86 us transient | 107 |
| codes | calibration transient, then a DC sweep of 64 codes | 219 |
| cosim | logic, 14 shifters and the latch, 62 us transient | 160 |
| comparator | preamp and latch, 16 short transients | 62 |
| settling | dac and buffer, 42 us transient | 23 |
| startup | bias and its loads, 1.06 ms transient | 8 |
| stability | buffer loop gain at 17 common-mode points | 2 |
