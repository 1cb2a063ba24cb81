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

The table below is written by `tools/results.py` from the reports of the whole sign-off run (`build/signoff/NAME/report.json` and the per-corner values beside it), so it is regenerated after each whole run rather than edited. For each row it gives the worst value over the corners and mismatch samples, the corner where it occurred, and the netlists it came from. The buffer and trim DAC are drawn, so every bench that holds them simulates their extraction (capacitance only) and the remaining cells as schematics with estimated wire loads. The model does not exist yet.

<!-- results: begin -->
<!-- results: end -->

The project's own rows guard the parts and cases that the specification's rows do not reach: offset_late_reference (references rising after the supplies), comparator_trip (the comparator between the real source networks, with the decision_error_mv goal at a gain of 23), cosim_trim and the level-shifter delays (the logic through the transistor shifters), and, on the drawn core, latchup_tie_distance and wide_line_margin, which `layout/rules.py` measures on the GDS.

## Use

| command | what it does |
|---|---|
| `make sim` | builds the netlists, the logic and the layout, then runs the whole channel (function bench) at tt and prints its figures |
| `make check` | builds everything from source, runs the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the buffer and trim DAC with Magic (`layout/core.tcl`) into `build/layout/` |
| `make plot` | rewrites `doc/core_layout.png` from the layout with `layout/plot.py` |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and process ranges (`signoff/crossings/crossings.toml`, results in `doc/crossings.rst`) |
| `make supply-order` | the calibration with DVDD first and AVDD ramping over 1 ms (`signoff/records/supply_order.toml`) |
| `make slow-bias` | the calibration with the bias slowed to its 5 us start-up limit (`signoff/records/slow_bias.toml`) |

The last three are recorded runs outside CI. Their results are in `doc/crossings.rst` and `doc/notes.rst`.

One bench at one corner runs with `signoff sim signoff/nestap.toml BENCH --corner tt`. The decks that co-simulate the logic link the Icarus image through `$ROOT`, which signoff fills in, so they are not meant to be run by hand.

`signoff` is the project's sign-off tool and must be on PATH, with ngspice 45, xschem, Icarus Verilog, Magic, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the open list, `signoff/pending`, which CI prints.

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

## Core layout

The buffer and the trim DAC are drawn by `layout/core.tcl`, one Magic script that places the kit's device generators and routes with explicit wires. The buffer occupies 150.7 x 136.7 um and the trim DAC, with its substrate tie ring, 176.7 x 62.9 um, 31,700 um2 in all. Both pass the kit's DRC and match their schematics in LVS (`signoff run signoff/core.toml`).

| group | devices | arrangement |
|---|---|---|
| n-pair | XMNA, XMNB, 9u/6u | four 2.25u/6u units a side in two rows, ABBA over BAAB, a dummy at each row end |
| p-pair and tail switch | XMPA, XMPB, XMSW, 40u/6u each | two rows of D S A B B A S D over D S B A A B S D, 10u/6u units |
| fold sources | XMTA, XMTB, 11 units each | one row, interdigitated ABAB on one gate line, dummies at the ends |
| bottom mirror | XMBA, XMBB, 16u/8u | two 8u/8u units a side, D A B B A D |
| second stage | XMO, XML, XMTP | four 10u/1u fingers; 60 load units and 8 tail-source units in two rows |
| Miller capacitor | XCC, 50 x 50 um cmim | beside the second stage, bottom plate on OUT |
| nulling resistor | XRZ, rppd 1u/38u | upright beside the capacitor |
| trim DAC units | 31 binary units and the half-step unit, 0.5u/33u | two inner columns of 16, each weight point-symmetric about the array centre, dummy columns and rows all round |

Every NMOS group sits in its own substrate-tie ring and every PMOS group in an n-well tie ring. AVDD and VSS run as wide Metal1 and Metal2 rails. The kit's KLayout deck does not check LU.b point by point and skips the wide-line spacing rules in its precheck mode, so `layout/rules.py` measures both on the GDS as two rows of signoff/core.toml.

![Core layout: buffer on the left, trim DAC on the right](doc/core_layout.png)

The plot is written by `layout/plot.py` (`make plot`) from the GDS of `make layout`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells with their symbols (`rstring.sch` is written by `tools/gen_rstring.py`) |
| `spice/` | hand-written levels above the leaf cells: decoders, tap array, DAC, channel, logic wrapper |
| `layout/` | the Magic script of the drawn core, the rule measurement and the layout plot |
| `rtl/` | calibration logic and its co-simulation wrapper |
| `benches/` | ngspice testbenches; `codes.py` drives the calibration transient and the DC code sweep |
| `measure/` | figures read from simulation data, tested in `tests/` |
| `signoff/` | sign-off configurations (the channel, the drawn core), the locked limits, the open list, and the configurations of the crossings and recorded runs in subfolders |
| `tools/` | the string generator and the results-table generator |
| `tests/` | unit tests of the measurements and tools, their cases, and the planted faults (`tests/faults/`) |
| `doc/` | design review, design notes, crossings and the core's plot |

## Run times

Wall time of each bench at tt on one ngspice thread, from the whole run named in the results, read from the file times of its run folders by `tools/results.py`.

<!-- times: begin -->
<!-- times: end -->
