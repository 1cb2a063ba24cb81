Nestap gamma source-driver channel
==================================

Nestap is one column of a small-panel TFT-LCD source driver on IHP SG13G2. A 6-bit display code selects a tap of a gamma-sized resistor string, and a rail-to-rail buffer drives that tap voltage onto a 30 pF panel column. The taps follow the panel's gamma table, V_k = 0.3 + 2.4 (k/63)^(1/2.2) V, from 0.3 V at code 0 to 2.7 V at code 63. For line inversion the POL input swaps the string's two ends through a reference crossbar, and the column then takes the mirrored table 3.0 V - V_k. At every power-up the channel trims the offset of both of its buffer's input pairs with sign-only successive-approximation searches, so that columns match in either polarity. Every analog device is a 3.3 V sg13_hv transistor, an rppd resistor or a cmim capacitor. The calibration logic uses the kit's 1.2 V standard cells and meets the 3.3 V domain through level shifters.

.. code-block:: text

                 DVDD domain                         AVDD domain                VREFH, VREFL
     D[5:0] ──►┌────────────┐ dac_code  ┌────────┐   ┌──────────────┐ rows  ┌─────────────────┐   ┌─────────┐
     POL ─────►│ nestap_cal │─────────► │level_up│──►│ row, column  │─────► │ 8x8 tap array,  │◄──│ refswap │◄─ cross
     CLK ─────►│ (SAR, SV)  │ trim      │  x17   │   │ decoders     │─────► │ folded R-string │   │crossbar │
     RST_N ───►│ trim_n,    │ cal,      └────────┘   └──────────────┘       └─────────────────┘   └─────────┘
     CAL_DONE ◄│ trim_p     │ cal_n, cal_p   │ trim, cal, cal_n, cal_p,             │ columns, mux
               │            │ fb_open, cross │ fb_open, strobe, cross               ▼ VP
               └────────────┘                ▼                                   (+)
                   ▲   ▲      ┌────────────┐ ┌──────────┐   ┌───────────────────────────────┐
     level_down x2 │   └──────│ StrongARM  │◄│ preamp   │◄──│ buffer: rail-to-rail input,   │──┬──► OUT (30 pF)
                   │          └────────────┘ │ (n)      │   │ two-stage Miller, trim DAC    │  │
                   │          ┌────────────┐ ┌──────────┐   └───────────────────────────────┘  └ VN: OUT normally,
                   └──────────│StrongARM_p │◄│ preamp_p │◄── OUT, VP                               VP while integrating
                              └────────────┘ └──────────┘

Every analog block in the diagram is built from drawn leaf cells, each simulated from its extraction (a lean netlist with parallel fingers merged for all but the buffer and bias): level_up and level_down; the decoders' inv_hv, nand3_hv and xor2_hv; the tap array's and the feedback's transmission gates (tgate); the string (rstring); the crossbar (refswap); the buffer, trim DAC and bias; and both preamps and StrongARMs. The decoders, tap array, DAC and channel above them are SPICE levels that join the drawn cells with estimated wire loads. The logic (``nestap_cal``) runs as RTL in co-simulation, and the kit's OpenROAD flow places and routes it for its timing rows.

The string holds 63 individually sized rppd steps, 60 kOhm in all and 4.5 um wide, folded into eight rows of eight taps with alternate rows reversed. A 1-of-8 row decoder drives the transmission-gate tap array onto eight column lines, and a 1-of-8 column decoder on d[2:0] XOR d[3] picks one of them. The crossbar between VREFH, VREFL and the string's ends has four switches with break-before-make selects: a PMOS of 400 um for each of VREFH's two and an NMOS of 96 um for each of VREFL's two, since each always carries the same reference. The buffer has an n-pair and a p-pair that share one tail current through a switch, which hands all of it to the n-pair above about 1.3 V of input common mode. Its second stage is class A with a cmim Miller capacitor and an rppd nulling resistor. The 5-bit trim DAC steers binary-weighted currents between the buffer's two summing nodes, so the trim range is about 31 steps of 1 mV at typical. Its half-step cell subtracts half a step while calibration runs. Two comparators decide the calibration, an NMOS-input preamp and StrongARM for the n-pair's point at 2.42 V and a PMOS-input preamp_p and strongarm_p for the p-pair's at 0.58 V.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 54

   * - port
     - direction
     - level
     - function
   * - AVDD
     - supply
     - 3.3 V (3.0 to 3.6)
     - analog, decoders, level-shifter outputs
   * - DVDD
     - supply
     - 1.2 V (1.08 to 1.32)
     - calibration logic, level-shifter inputs
   * - VSS
     - ground
     - 0 V
     - one substrate ground for both domains
   * - VREFH, VREFL
     - input
     - 2.7 V, 0.3 V
     - string ends through the crossbar, each from a 50 Ohm source
   * - D[5:0]
     - input
     - DVDD
     - display code
   * - POL
     - input
     - DVDD
     - line polarity: low gives V(k), high gives 3.0 V - V(k); changes with D at a line start, ignored while CAL_DONE is low
   * - CLK
     - input
     - DVDD
     - 1 MHz calibration clock
   * - RST_N
     - input
     - DVDD
     - power-on reset, low active; its release starts calibration
   * - OUT
     - output
     - 0.3 to 2.7 V
     - panel column, 30 pF
   * - CAL_DONE
     - output
     - DVDD
     - high once both trims are set

Operation
---------

Once CAL_DONE is high the channel follows D and POL. The display code selects tap D of the string, and the buffer in unity gain drives it onto OUT. With POL low the string runs from VREFL at tap 0 to VREFH at tap 63. With POL high the crossbar swaps the ends, so tap D lies at 3.0 V - V(D), the same distance from the other end. The crossbar's selects are break-before-make, so VREFH and VREFL never join through a string end while POL changes. A full-scale step into 30 pF, and a flip of POL at code 0 (0.3 V to 2.7 V), settle to within 5 mV in the times given in the characteristics below. A panel without inversion ties POL low.

The buffer's offset belongs to the input pair that conducts, not to the polarity. Only the n-pair conducts above about 1.3 V and only the p-pair below it, so the trim DAC takes trim_p where the line's target lies below the hand-over (POL low and code 9 or below, POL high and code 20 or above) and trim_n otherwise. Codes near the hand-over see both pairs and a mix of both offsets, but their half LSB is 17 mV or more. The two polarities' errors at the same code, half summed, appear across the liquid crystal as DC, and the characteristics give that DC residue over all 64 codes.

Calibration
~~~~~~~~~~~

Calibration starts when RST_N is released. While ``cal`` is high the logic forces the code to 48 and the half-step cell is on. After an 8-clock wait the n-pair search runs with the references straight, so VP holds the code-48 tap at 2.42 V and the n comparator is enabled. After a 3-clock swap wait, in which the references cross and OUT slews to 0.58 V, the p-pair search runs with the p comparator enabled. Each of the five trim bits of a search, most significant first, takes 2 clocks of tracking with the feedback closed, 2 of integration and 1 of decision. During integration the feedback switch is open and VN is switched to VP, so the Miller capacitor integrates the residual offset, and OUT moves from the tap by at least 12.9 times the offset in 2 us. At the decision the search's comparator compares OUT with VP, and the logic clears the trial bit when OUT is above VP. Each trim starts at 10000.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14

   * - phase
     - clocks
     - references
     - comparator
     - code
   * - wait after reset
     - 8
     - straight
     - n, enabled
     - 48
   * - n-pair search, each bit: track, integrate, decide
     - 2 + 2 + 1
     - straight
     - n
     - 48
   * - swap wait
     - 3
     - crossed
     - p, enabled
     - 48
   * - p-pair search, each bit: track, integrate, decide
     - 2 + 2 + 1
     - crossed
     - p
     - 48
   * - hand-over
     - 1
     - by POL
     - off
     - 48, then D

CAL_DONE rises on the 62nd clock after RST_N is released, and D and POL take over on the same edge. After it the trim and the crossbar follow D and POL without the clock, which may stop. The offset at trim code c is V_os + s (c - 15.5), with s the trim step of the pair. A trial at code c sees V_os + s (c - 16) because the half-step cell is on, so each search ends with the residual within half a step of zero. An offset beyond the trim range ends at code 0 or 31.

Power-up requirements
~~~~~~~~~~~~~~~~~~~~~

RST_N must be released only once AVDD and DVDD are both in range and VREFH and VREFL have settled. The wait and the first track phase after reset cover the bias start-up (at most 5 us after the supply ramp) and the first slew of OUT to 2.42 V. The swap wait and the first track phase of the p-pair search give OUT 5 us for its 1.84 V slew to 0.58 V. With AVDD still ramping, or the references still low, the comparator's decisions carry no information about the offset, the trim ends at 00000 or 11111, and CAL_DONE still rises.

Electrical characteristics
--------------------------

Each row gives the worst value over the four corners of the table below and, where the row is sampled, over eight fixed-seed mismatch samples a corner. The rows of the logic and its flow have no analog corner, and the flow times its own slow and fast standard-cell corners. "From" names the netlist each figure was simulated on, as the headers of that run's own netlist give it. Every leaf cell is drawn, so every bench of both configurations simulates the Magic extraction of each cell that it holds (device parasitics and wiring capacitance, no wiring resistance), joined by estimated wire loads for the runs between cells.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 58

   * - corner
     - process
     - AVDD
     - DVDD
     - temperature, passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C, typical
   * - ss_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 80 C, worst-case resistors and capacitors
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -30 C, worst-case resistors and capacitors
   * - ff_cold
     - ff
     - 3.6 V
     - 1.32 V
     - -30 C, best-case resistors and capacitors

.. results: begin

Generated by ``tools/results.py`` from the whole run of ``bash .ci/run`` on a clean clone of commit 1527022 with an empty HOME on 2026-12-26 (8 cores, 50.7 minutes, 356 CPU-minutes), which ran ``signoff run signoff/core.toml`` and then ``signoff run signoff/nestap.toml``.

``signoff run signoff/nestap.toml`` ended SIGNOFF PASS.

.. csv-table::
   :header: "row", "condition", "limit", "result", "corner", "from", "status"
   :widths: 14, 34, 10, 10, 10, 14, 8

   code_error,"worst code after calibration against V_k = 0.3 + 2.4 (k/63)^(1/2.2) V, in local LSB (the smaller neighbouring step), all 64 codes",at most 0.5 LSB,0.1731 LSB,ff_cold,extracted layout,met
   offset_calibrated,"magnitude of output minus the code-48 tap after calibration, 30 pF load, over mismatch",at most 2 mV,0.5893 mV,ss_hot sample 5,extracted layout,met
   offset_untrimmed,"the same offset before trim, reported; the trim range is 15.5 mV",at most 15.5 mV,3.344 mV,ss_cold sample 5,extracted layout,met (stretch)
   calibration_clocks,reset release to calibration done at 1 MHz,at most 64 clocks,62 clocks,tt,extracted layout,met
   settling,"full-scale code step up and down into 30 pF, to within 5 mV of the final value; extracted layout",at most 10 us,2.715 us,ss_cold,extracted layout,met
   settling_stretch,full-scale settling within 5 us,at most 5 us,2.715 us,ss_cold,extracted layout,met (stretch)
   phase_margin,"buffer loop in unity gain with 30 pF, worst over the output range; extracted layout",at least 50 deg,63.56 deg,ff_cold,extracted layout,met
   supply_current,"all supplies and the string, settled, from a transient",at most 200 uA,128.7 uA,tt,extracted layout,met
   model_agreement,"largest model-minus-transistor difference over a DC sweep of all 64 codes, model parameters from block runs at the same corner",at most 2 mV,0.1465 mV,ss_cold,model against transistors (extracted layout),met
   function_typical,"whole channel with its logic: power-up calibration, then a code sequence into 30 pF, settled codes against the gamma table",at most 0.5 LSB,0.1569 LSB,tt,extracted layout,met
   function_corners,the same run at every corner,at most 0.5 LSB,0.173 LSB,ff_cold,extracted layout,met
   bias_startup,"self-biased block reaches 95% of its final current after the end of a 10 us and of a 1 ms supply ramp, the later of the two",at most 5 us,-3.802 us,ss_cold,extracted layout,met
   logic_bench,failed checks of the self-checking bench around the calibration model,at most 0,0,none,RTL in Icarus,met
   logic_reset,unknown outputs after reset,at most 0,0,none,RTL in Icarus,met
   flow_setup_slack,worst setup slack of the routed logic,at least 0 ns,597.5 ns,none,"routed netlist, OpenROAD flow at its slow and fast corners",met
   flow_hold_slack,worst hold slack of the routed logic,at least 0 ns,0.0976 ns,none,"routed netlist, OpenROAD flow at its slow and fast corners",met
   flow_violations,routing and antenna violations of the routed logic,at most 0,0,none,"routed netlist, OpenROAD flow at its slow and fast corners",met
   offset_p_calibrated,"magnitude of output minus the code-48 tap with the references crossed (0.58 V) after calibration, over mismatch",at most 2 mV,0.6744 mV,ss_hot sample 1,extracted layout,met
   offset_p_untrimmed,"the p-pair's offset before trim, reported; the trim range is 15.5 mV",at most 15.5 mV,2.67 mV,ss_hot sample 3,extracted layout,met (stretch)
   dc_residue_calibrated,"half the sum of both polarities' errors against their tables at code 48 after calibration, over mismatch",at most 2 mV,0.451 mV,ss_cold sample 6,extracted layout,met
   mirrored_code_error,"worst code of the mirrored table 3.0 V - V_k after calibration, in local LSB, all 64 codes",at most 0.5 LSB,0.1731 LSB,ff_cold,extracted layout,met
   dc_residue,worst half sum of the two polarities' errors over all 64 codes after calibration,at most 2 mV,0.4354 mV,ss_hot,extracted layout,met
   polarity_settling,"code 0 with the references crossed and back (0.3 V to 2.7 V and back) into 30 pF, to within 5 mV",at most 10 us,2.728 us,ss_cold,extracted layout,met
   polarity_settling_stretch,the polarity flip settled within 5 us,at most 5 us,2.728 us,ss_cold,extracted layout,met (stretch)
   offset_late_reference,offset at code 48 after a calibration whose references rose after the supplies,at most 2 mV,0.5632 mV,ss_hot,extracted layout,met
   offset_p_late_reference,the p-pair's offset at code 48 after the same calibration,at most 2 mV,0.2545 mV,ff_cold,extracted layout,met
   cosim_trim,"n-pair trim after the decisions 1 0 1 1 0 through the level shifters and latch, shown at pol low and code 21",exactly 9,9,tt,extracted layout,met
   cosim_trim_p,"p-pair trim after the decisions 0 0 1 0 1 on cmp_p, shown at pol high and code 42",exactly 26,26,tt,extracted layout,met
   level_up_rise,"DVDD to AVDD level shifter, rising output",at most 50 ns,1.184 ns,ss_hot,extracted layout,met
   level_up_fall,"DVDD to AVDD level shifter, falling output",at most 50 ns,6.829 ns,ss_hot,extracted layout,met
   model_trim,model's own trim code less the transistor trim found by the dc search at code 48,exactly 0,0,tt,"model, from block runs (extracted layout)",met
   model_yield,"share of 2,000 mismatch samples of the model with every code within 0.5 local LSB and at most 2 mV offset at code 48 after the trim search",at least 99.9 %,100 %,tt,"model, from block runs (extracted layout)",met

``signoff run signoff/core.toml`` ended SIGNOFF PASS.

.. csv-table::
   :header: "row", "condition", "limit", "result", "corner", "from", "status"
   :widths: 14, 34, 10, 10, 10, 14, 8

   phase_margin,"buffer loop in unity gain with 30 pF, worst over the output range, every cell of the bench extracted",at least 50 deg,63.56 deg,ff_cold,extracted layout,met
   tgate_phase_margin,"the same loop, held as the row of the drawn transmission gate that closes it",at least 50 deg,63.56 deg,ff_cold,extracted layout,met
   bias_startup,"drawn bias reaches 95% of its final current after the end of a 10 us and of a 1 ms supply ramp, the later of the two",at most 5 us,-3.802 us,ss_cold,extracted layout,met
   preamp_trip,trip point of the drawn preamp and StrongARM between the 30 pF output and the code-48 tap behind the string and two drawn switches,-5 to 5 mV,-3.412 mV,ss_hot sample 1,extracted layout,met
   strongarm_trip,"the same trip point, held as the StrongARM's row",-5 to 5 mV,-3.412 mV,ss_hot sample 1,extracted layout,met
   preamp_p_trip,trip point of the drawn p preamp and StrongARM between the 30 pF output and the 0.58 V tap behind the string and two drawn switches,-5 to 5 mV,-4.596 mV,ff_cold sample 8,extracted layout,met
   strongarm_p_trip,"the same trip point, held as the p StrongARM's row",-5 to 5 mV,-4.596 mV,ff_cold sample 8,extracted layout,met
   comparator_trip,trip point of preamp and StrongARM between the 30 pF output and the code-48 tap behind the string and two switches,-5 to 5 mV,-3.412 mV,ss_hot sample 1,extracted layout,met
   comparator_p_trip,"trip point of the p preamp and StrongARM between the 30 pF output and the code-48 tap with the references crossed (0.58 V), behind the string and two switches",-5 to 5 mV,-4.596 mV,ff_cold sample 8,extracted layout,met
   strongarm_offset,"trip point of the drawn n StrongARM alone at its preamp's output level with no mismatch, the worse of the two start states",-1 to 1 mV,-0.1428 mV,ff_cold,extracted layout,met
   strongarm_p_offset,"trip point of the drawn p StrongARM alone at its preamp's output level with no mismatch, the worse of the two start states",-1 to 1 mV,0.07446 mV,ss_cold,extracted layout,met
   strongarm_memory,"wrong decisions of the drawn n StrongARM among five of -5 and +5 mV in turn, each after one of the other sign",at most 0,0,tt,extracted layout,met
   strongarm_p_memory,the same count for the drawn p StrongARM,at most 0,0,tt,extracted layout,met
   refswap_resistance,"worst of the four crossbar switches with the 60 kOhm string's current through it, from the 50 Ohm references",at most 30 Ohm,22.43 Ohm,ss_hot,extracted layout,met
   refswap_leakage,"largest current a reference carries with the string ends open, through both off switches with 2.4 V across, at 80 C",at most 10 nA,0.8463 nA,ff_cold temp=80,extracted layout,met
   refswap_break_before_make,"shortest gap at either string end, both flip directions, between the old switch leaving and the new one reaching 1 uA at 0.1 V",at least 0 ns,3.905 ns,ff_cold,extracted layout,met
   level_up_rise,"DVDD input at half swing to a rising true or complement output at AVDD/2, worst of four loads",at most 50 ns,4.213 ns,ss_cold,extracted layout,met
   level_up_fall,"DVDD input at half swing to a falling true or complement output at AVDD/2, worst of four loads",at most 50 ns,7.873 ns,ss_hot,extracted layout,met
   level_down_rise,"AVDD input falling through DVDD/2, where the DVDD inverter switches, to the rising DVDD output at DVDD/2, into a kit buffer and 20 fF",at most 50 ns,2.721 ns,ss_cold,extracted layout,met
   level_down_fall,"AVDD input rising through DVDD/2, where the DVDD inverter switches, to the falling DVDD output at DVDD/2, into a kit buffer and 20 fF",at most 50 ns,0.2806 ns,ss_hot,extracted layout,met
   level_up_rise_avdd_high,the level up rise delay (rising true or complement output) with AVDD at 3.6 V at the slow corners,at most 50 ns,4.407 ns,ss_cold vdd=3.6,extracted layout,met
   level_up_fall_avdd_high,the level up fall delay (falling true or complement output) with AVDD at 3.6 V at the slow corners,at most 50 ns,7.268 ns,ss_hot vdd=3.6,extracted layout,met
   level_down_rise_avdd_high,the level down rise delay (rising DVDD output) with AVDD at 3.6 V at the slow corners,at most 50 ns,2.764 ns,ss_cold vdd=3.6,extracted layout,met
   level_down_fall_avdd_high,the level down fall delay (falling DVDD output) with AVDD at 3.6 V at the slow corners,at most 50 ns,0.2744 ns,ss_hot vdd=3.6,extracted layout,met
   decoder_miscodes,"codes of the 64, stepped in order from code 63, whose row or column selects, true or complement, are not within 10% of their rails at the end of 100 ns",at most 0,0,tt,extracted layout,met
   fold_miscodes,"the same count, held as the fold gate's row",at most 0,0,tt,extracted layout,met
   inverter_miscodes,"the same count, held as the inverter's row",at most 0,0,tt,extracted layout,met
   decode_delay,"DVDD code step at half swing to the last select crossing AVDD/2, worst of the 64 steps, level shifters included",at most 50 ns,10.44 ns,ss_hot,extracted layout,met
   string_error,"worst of the 64 taps of the drawn string, fed from VREFH and VREFL through their 50 Ohm sources, against the gamma table in local LSB",at most 0.25 LSB,0.1297 LSB,ff_cold,extracted layout,met
   latchup_tie_distance,"largest distance from any point of N+ Activ outside NWell to a substrate tie (LU.b), own measurement",at most 20 um,6.32 um,none,drawn GDS,met
   wide_line_margin,"smallest space beside a wide line less the wide-line spacing rule, worst over Metal1 to Metal5 and TopMetal2, own measurement",at least 0 um,0.36 um,none,drawn GDS,met

.. results: end

The settling row takes the later of the rising and falling full-scale steps. In the run named above the rising step (0.3 V to 2.7 V) slews at 1.15 to 1.68 V/us and overshoots the final value by 142 to 267 mV before it settles to within 5 mV in 1.96 to 2.71 us, over the four corners. The falling step slews at 1.39 to 2.15 V/us and settles in 1.22 to 1.95 us. The overshoot comes from the second stage's gate node, which the first stage pulls to the bottom during the rising slew and whose recharge current then flows through the Miller capacitor into OUT. No row covers it.

The start-up figure is signed. The bias reaches 95 percent of its current before the end of the 10 us supply ramp at every corner, so the row reads a negative time (-3.80 us at worst), and the current it settles to is checked against an operating point at full supply in the same deck.

Model, yield and trim drift
---------------------------

The behavioural model (``model/nestap.py``) gives the output of every code from a few parameters that the model bench (``benches/model.py``) takes from DC, AC and noise runs of the blocks at the same corner. Two DC runs of the string through the crossbar with its 50 Ohm sources, references straight and crossed, give the 64 tap voltages V_tap(k) of each table, with the contact heads, the switches and the reference drops included. An AC run of the buffer with 30 pF gives its DC loop gain A_0 and its unity-gain frequency f_u. DC runs of the buffer and trim DAC in unity gain at trim codes 0 and 31 give the offset V_os and the trim step s at seven input levels, 0.3, 0.58 and 0.9 V where the p-pair conducts, 1.3 V at the hand-over and 1.7, 2.2 and 2.7 V where the n-pair conducts. Between the levels both follow straight lines. The output at trim code c is

    V_out(k) = V_tap(k) (1 - 1/A_0) + V_os(V_tap(k)) + s(V_tap(k)) (c - 15.5)

where c is trim_p or trim_n by the pair that the line's target lies on, each the result of the model's own sign-only search at code 48 of its table, in which a trial at code c sees V_os + s (c - 16) + e and clears its bit when that is positive.

The bench finds both transistor trims by the same searches in five DC operating points each with the half-step cell on, and sweeps all 64 codes of both tables of the transistor channel in DC through the crossbar, decoders, tap array and column multiplexer, each code at the trim that the logic gives it. The agreement is the largest difference between the model at its own trims and those sweeps, and the model_trim row requires the model's trims to equal the transistors' (it prints the difference of the pair that differs more).

The decision error e of each trial holds the search's comparator's input-referred offset over the integration gain G = 1 + 2 pi f_u t (t = 2 us, f_u from an AC run at the search's own input level), one draw a channel, and noise drawn afresh for every trial. That noise is the buffer's input-referred noise averaged over the 2 us integration (a noise bandwidth of 250 kHz), leaving out what is slower than a calibration, and the preamp's input-referred noise over G. ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate from .noise at the corner. The output noise is that of the buffer in unity gain into 30 pF.

The yield run draws 2,000 channels with a fixed seed. Each buffer group that sets the offset adds the kit's threshold and current-factor mismatch over the square root of its area, weighted by its g_m and I_D at each code, each string step is drawn from the rppd coefficients for its width and length, and each of the five binary trim weights and the half-step unit from the threshold and current-factor coefficients over its own area and the unit's g_m/I_D. A sample's device mismatch moves both tables, each by its own weights, and its string errors appear mirrored in the crossed table. A channel passes when every code of both tables lies within 0.5 local LSB and both offsets at code 48 (2.42 V straight, 0.58 V crossed) are at most 2 mV.

.. model: begin

Generated by ``tools/results.py`` from the whole run of ``bash .ci/run`` on a clean clone of commit 1527022 with an empty HOME on 2026-12-26 (8 cores, 50.7 minutes, 356 CPU-minutes), which ran ``signoff run signoff/core.toml`` and then ``signoff run signoff/nestap.toml``.

.. csv-table::
   :header: "figure", "tt", "ss_hot", "ss_cold", "ff_cold"
   :widths: 44, 14, 14, 14, 14

   "trim step, n-pair (mV)",1.026,1.131,0.926,0.9456
   "trim step, p-pair (mV)",0.9422,1.085,0.7892,0.8166
   loop gain at 2.42 V (dB),116.5,113.4,117.5,118.2
   loop gain at 0.58 V (dB),90.52,85.1,97.85,97.52
   "integration gain, n-pair search",15.71,12.87,13.28,19.47
   "integration gain, p-pair search",16.7,13.15,15.15,21.86
   "offset sigma at 2.42 V, model (mV)",2.197,2.211,2.222,2.191
   "offset sigma, 8 transistor samples of the calibration bench (mV)",1.97,1.98,2.01,1.97
   "offset sigma at 0.58 V, model (mV)",2.096,2.084,2.05,2.072
   yield (%),100,100,100,100
   "worst offset, n-pair (mV)",0.749,0.8435,0.7456,0.6812
   "worst offset, p-pair (mV)",0.6629,0.7839,0.6098,0.5729
   worst code error (LSB),0.1967,0.1978,0.1851,0.2107
   "worst code error, mirrored table (LSB)",0.1896,0.1941,0.1723,0.1938
   worst dc residue (mV),1.273,1.334,2.435,1.246
   "agreement, both tables (mV)",0.05192,0.04394,0.1465,0.03239
   "trim_n, transistors",16,16,16,16
   "trim_n, model",16,16,16,16
   "trim_p, transistors",16,16,16,16
   "trim_p, model",16,16,16,16
   "buffer noise in one decision, .noise estimate (uV rms)",36.59,43.09,34.98,30.41
   "n comparator noise at its input, .noise estimate (uV rms)",85.85,95.77,76.62,74.65
   "p comparator noise at its input, .noise estimate (uV rms)",96.56,107,85.33,84.38
   "noise of one n decision at the buffer input, .noise estimate (uV rms)",37,43.72,35.45,30.65
   "noise of one p decision at the buffer input, .noise estimate (uV rms)",36.67,44.7,32.79,29
   "output noise, unity gain into 30 pF, .noise estimate (uV rms)",106.6,112.4,93.07,99.82
   trim unit current sigma (%),0.797,0.7029,0.9711,0.9123
   "drift, 10 mV offset (mV)",-2.021,-1.859,-1.861,-2.22
   "drift, 3 sigma offset (mV)",-2,-1.842,-1.81,-0.9991
   temperature change that calls for a new calibration (C),48.55,50.31,50.31,46.54

.. model: end

The model's untrimmed offset sigma agrees with the transistors within 1 percent. ``make offset-spread`` runs the buffer, trim DAC and bias (extracted) in unity gain at the code-48 tap over 200 DC mismatch samples a corner. Its recorded run on commit 8e852d6 (2026-12-25), with every leaf drawn, gave 2.18, 2.20, 2.20 and 2.17 mV at tt, ss_hot, ss_cold and ff_cold, against 2.20, 2.21, 2.22 and 2.19 mV from the model in the run named above. The calibration bench's eight samples a corner give 2.00 to 2.07 mV. They use the same eight seeds at every corner, so the four figures are one draw of eight, and a sigma from eight samples has a 95 percent interval of 0.66 to 2.0 times its value (1.3 to 4.1 mV here), which holds both. Those eight samples end within 0.56 mV of zero after calibration, and the model's 2,000 within 0.68 to 0.84 mV.

In the model, with the trim steps from DC runs of the extracted cells in the run named above, a trim found at -30 C and used at 80 C leaves -1.86 to -2.22 mV for a 10 mV offset, because the trim step rises about 1.22 times over that range while the offset it cancels does not. For the model's 3-sigma offset the drift is -1.0 to -2.0 mV. No row holds the channel across such a change. The worst offset inside the trim range, left at a rail code with half a step over, exceeds the 2 mV of the offset row after a temperature change of 46.5 C (the smallest over the corners), with the step taken as linear in temperature. After a change of that size since the last calibration, RST_N must be pulsed to find the trim again.

Layout
------

The buffer and the trim DAC are drawn in Magic from the kit's device generators and abut as in the floorplan. The n-pair and p-pair are common-centroid quads (ABBA over BAAB) with dummies, the fold sources are interdigitated on one gate line, and each trim weight is placed point-symmetric about the centre of the DAC array. The bias, both comparators' preamps and StrongARMs, the transmission gate and the reference crossbar are drawn the same way, one script a group. In the bias, XMN1 sits between the four units of XMN2 on one gate line and the PMOS mirror devices are interleaved on another, beside the rppd that sets g_m. Each preamp's pair and its two load resistors are common-centroid, and each StrongARM's right half is the mirror image of its left about one axis. In both StrongARMs the crossovers of the latch nodes and of the outputs are shielded by AVDD, and no output's trunk runs beside a latch node's, so that XN and XP carry the same load within 0.01 fF (28.6 fF in strongarm, 37 fF in strongarm_p). The crossbar's four switches share one band, so that the tracks of both string ends and both references, 3 um wide on Metal3, stay within it. Every device group sits in its own tie ring. Every cell passes the kit's DRC and matches its schematic in LVS, and every bench that holds it simulates its extraction (capacitance only).

The gamma string (``layout/string.tcl``) reads the same step table as its schematic, which ``tools/gen_rstring.py`` writes from the gamma equation and the kit's rppd sheet and head figures. Every step is 4.5 um wide. A step longer than 24 um is drawn as an odd number of equal series segments, each counted with its own heads. The steps lie in eight rows of eight, and alternate rows are reversed, so tap k lies beside taps k - 1 and k + 1 and the column lines run straight. Each row end has a dummy rppd, every free place in a row holds one, a level of dummies lies below the first row and above the last, and a substrate-tie ring runs round the array. Each turn's link to the next row runs on Metal2 over the dummy in the end slot to the next row's first head, which is that row's first tap. A row is as many bars high as its longest step has segments, the bars 5.5 um apart with no channel between rows, since the links, straps and taps all lie in the gaps between bar ends. The decoder gates (``layout/gates.tcl``) and both level shifters (``layout/shifters.tcl``) are drawn from the kit's device generators with explicit wires. The up shifter's half is one subcell placed twice, the second copy mirrored, so that its cross-coupled devices are symmetric.

A sheet gradient of 0.1 percent per 100 um, applied to the drawn positions of the string's segments by ``tools/string_gradient.py``, moves no tap by more than 0.16 mV (0.0054 local LSB) across the rows and 0.32 mV (0.0051 local LSB) along them. The model's random ratio errors are larger: from the same table and the kit's rppd mismatch coefficients, the same tool gives a tap sigma of at most 0.28 mV (code 14), or 0.010 local LSB (code 36). Both figures are estimates, not simulations: they come from the tool's run on the redrawn string of commit b6ec319 (the same figures as on commit 8673306, before the dummy levels), on the committed table and the GDS of ``make layout``, with ``--models`` set to the kit's ngspice model folder.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - cell
     - script
     - size (um)
     - bounding box (um2)
   * - buffer
     - ``layout/core.tcl``
     - 150.7 x 136.7
     - 20,597
   * - trimdac
     - ``layout/core.tcl``
     - 176.7 x 62.9
     - 11,116
   * - bias
     - ``layout/bias.tcl``
     - 113.2 x 69.7
     - 7,892
   * - preamp
     - ``layout/comparator.tcl``
     - 50.5 x 97.2
     - 4,914
   * - strongarm
     - ``layout/comparator.tcl``
     - 49.0 x 53.9
     - 2,637
   * - preamp_p
     - ``layout/comparator.tcl``
     - 51.2 x 126.1
     - 6,453
   * - strongarm_p
     - ``layout/comparator.tcl``
     - 57.3 x 49.1
     - 2,813
   * - tgate
     - ``layout/switches.tcl``
     - 11.5 x 10.9
     - 126
   * - refswap
     - ``layout/switches.tcl``
     - 142.8 x 132.3
     - 18,890
   * - rstring
     - ``layout/string.tcl``
     - 285.2 x 92.1
     - 26,251
   * - inv_hv
     - ``layout/gates.tcl``
     - 20.2 x 12.0
     - 242
   * - nand3_hv
     - ``layout/gates.tcl``
     - 26.5 x 15.2
     - 403
   * - xor2_hv
     - ``layout/gates.tcl``
     - 47.0 x 20.2
     - 948
   * - level_up
     - ``layout/shifters.tcl``
     - 76.8 x 14.7
     - 1,131
   * - level_down
     - ``layout/shifters.tcl``
     - 20.2 x 12.0
     - 242

The fifteen cells cover 104,655 um2 of bounding boxes, of which the string, the buffer and the crossbar take 63 percent. The areas are those of the GDS that ``make layout`` writes.

.. figure:: core_layout.png

   The drawn core: buffer on the left, trim DAC on the right.

.. figure:: cells_layout.png

   The other drawn cells, left to right: bias, preamp, StrongARM, preamp_p, strongarm_p, transmission gate, reference crossbar.

.. figure:: string_layout.png

   The gamma string: 63 rppd steps in eight rows of eight, alternate rows reversed, dummies at the row ends, in the turns' slots and in a level below and above the rows, and a substrate-tie ring round the array.

.. figure:: logic_layout.png

   The decoder gates and level shifters, left to right: inv_hv, nand3_hv, xor2_hv, level_up, level_down.

Calibration logic
-----------------

The logic (``rtl/nestap_cal.sv``) holds a 6-bit clock counter, a phase counter, the two 5-bit trim registers (trim_n and trim_p), the register that drives the trim DAC during calibration and the code multiplexer. Its outputs that switch the analog blocks during calibration are registered, so no decode glitch reaches them. After CAL_DONE the trim choice and the crossbar select follow POL and D without a register, because the clock may stop. A self-checking SystemVerilog testbench drives it with a behavioural buffer and two comparators over offsets across and beyond the trim range, several trim steps and offsets exactly on a decision threshold, one offset and step for each pair, and takes each expected trim from the model's search. It checks every output in every phase of both searches, that POL is ignored before CAL_DONE, and the trim chosen for both polarities and all 64 codes after it. A reset test in Icarus asserts RST_N at points through both searches and the swap wait and counts unknown outputs. The logic is placed and routed with the kit's stock OpenROAD flow at a 1 MHz clock, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5% derate.

.. logic: begin

Generated by ``tools/results.py`` from the whole run of ``bash .ci/run`` on a clean clone of commit 1527022 with an empty HOME on 2026-12-26 (8 cores, 50.7 minutes, 356 CPU-minutes), which ran ``signoff run signoff/core.toml`` and then ``signoff run signoff/nestap.toml``.

.. csv-table::
   :header: "figure", "value"
   :widths: 70, 30

   offsets and steps checked by the testbench,770
   checks made,1641640
   failed checks,0
   resets asserted in the reset test,70
   unknown output bits after reset,0
   "standard cells, without fill",314
   die width (um),133.0
   die height (um),133.0
   "worst setup slack, slow and fast corners (ns)",597.463
   "worst hold slack, slow and fast corners (ns)",0.0976
   detailed-route violations,0
   antenna violations,0

.. logic: end

The flow inserts no metal fill. The kit's KLayout DRC (the flow's ``make drc``), run once on 2026-12-24 outside CI on the routed GDS of a run of ``benches/flow.py`` at OR_SEED 1, reported 15 items, all of them density and fill rules, and no spacing, width or short.

Curves
------

The curves are written by ``doc/plots.py`` (``make curves``) from the signoff runs of both configurations in the whole run of ``bash .ci/run`` on a clean clone of commit 1527022 of 2026-12-26, the run of the results tables, and the layout plots by ``layout/plot.py`` from the GDS of ``make layout``.

.. figure:: transfer.png

   Output after calibration for all 64 codes of both tables at each corner, POL low (dots) against V(k) and POL high (crosses) against 3.0 V - V(k), from the codes bench's DC sweeps at the trims each corner found, and the code error in local LSB (every cell extracted).

.. figure:: settling.png

   Full-scale step up and down into 30 pF, then POL high and low again at code 0 (0.3 V to 2.7 V and back), at the corner with the longest settling time (every cell extracted).

.. figure:: loop.png

   Buffer loop gain and phase with 30 pF at the corner and common-mode point of the smallest phase margin (every cell extracted).

.. figure:: calibration.png

   One calibration, the n-pair search at 2.42 V and the p-pair search at 0.58 V: OUT minus VP and the trim code against time (whole channel, every cell extracted).

.. figure:: inversion.png

   Line inversion at tt: after calibration, lines of 6 us with codes 0, 63, 48, 1, 62 and 20, POL flipping at every line, OUT against the table of each line's polarity (whole channel, every cell extracted).

.. figure:: yield.png

   Offsets at code 48 of both pairs before and after calibration over the model's 2,000 samples at each corner (model).
