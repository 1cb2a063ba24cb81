Design review
=============

The channel plan was reviewed before circuit work by reading and hand calculation, with cases worked at the worst corner. A second reading of the plan and the specification added case P1. The table keeps each fault that held, its severity, the change made, and the run that covers it. "Exists" means the covering run is in the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Reset released at the end of a 10 us supply ramp started the first decision while the bias was still starting and OUT was still slewing to 2.42 V. The kept MSB cannot be undone by a sign-only search, so offsets of +3 to +7 mV ended near 3.5 to 7.7 mV.
     - serious
     - Ten wait clocks after reset, and a 5 us start-up limit on the bias, so the first decision sees a settled output (done on clock 56 of 64).
     - function and calibration benches release RST_N at the ramp's end (exists); bias_startup row (exists); ``make slow-bias``, calibration with the bias slowed to its 5 us limit, recorded in the design notes (exists).
   * - R2
     - DVDD up first, RST_N following it and AVDD still ramping over 1 ms: the comparator never moves, the trim ends at 00000 or 11111 and CAL_DONE still rises.
     - serious
     - RST_N may be released only once AVDD and DVDD are both in range. The datasheet states it.
     - ``make supply-order``, DVDD first and a 1 ms AVDD ramp with RST_N at AVDD valid, recorded in the design notes (exists).
   * - R3
     - StrongARM kickback of 25 to 70 fC dips VP by 80 to 300 mV behind about 7 kOhm of string and switches, always reading OUT above VP, which shifts the mean final offset to -1.5 mV or worse.
     - serious
     - A resistor-loaded preamp (gain about 5, on only during calibration) isolates the latch from VP and OUT. Kickback has its own line in the offset budget.
     - comparator bench with the real source networks at every corner, row comparator_trip and the decision-error goal (exists); offset_calibrated over 8 samples at four corners (exists).
   * - R4
     - The trim step follows I_D/g_m of the n-pair and spreads from 0.65 to 1.5 mV over corners. At ss_hot a one-sided residual takes the whole offset budget.
     - serious
     - A half-step cell on during the search centres the residual within half a step. Untrimmed offset sigma at most 2.5 mV. Step budgeted 0.65 to 1.5 mV.
     - calibration bench prints trim_step_mv at every corner (exists); offset_calibrated over 8 samples at four corners (exists); the model yield run with the trim step found at each corner (exists).
   * - R5
     - Constant-gm currents fall to about 0.6 of typical at ss_cold, so a 40 uA sink slews below 1 V/us and the 5 us stretch fails.
     - moderate
     - The second stage carries 60 uA at typical.
     - settling bench prints rise and fall slew at every corner (exists).
   * - R6
     - Resistor and capacitor corners move f_u by about 1.5 times, and both input pairs conduct near 1.5 V, so the margin falls to 47 to 51 deg at ff_cold.
     - serious
     - Hand-over at about 1.3 V, f_u window 0.7 to 1.7 MHz, 55 deg target at the worst common-mode point.
     - stability bench sweeps 13 common-mode points from 0.3 to 2.7 V at every corner (exists).
   * - R7
     - Contact heads (-950 ppm/K against +170 ppm/K of the body) move mid-code taps by up to 4.5 mV over corners, so a model with designed ratios misses agreement by 2.5 mV.
     - moderate
     - Steps at least 4 um wide. The model takes its 64 taps from a DC run of the string at each corner.
     - code_error at ff_cold and ss_hot (exists). model_agreement does not cover the heads, because the model takes its taps from the string's own DC run at the corner, so the heads move model and transistors together.
   * - R8
     - A whole-channel transient of 56 us takes about 3 minutes, and the plan repeated it in several benches, for about 200 CPU-minutes.
     - moderate
     - The model finds its trim by a DC search, and faults aim at short benches. Each bench's run time is recorded in the README.
     - run times in the README (exists).
   * - R9
     - The trim current follows 1/(beta R) while the offset barely moves, so a trim set at -30 C is about 8.5 mV wrong at 80 C.
     - moderate
     - None in this version. The drift is reported. A ratiometric trim is the change if it must be bounded.
     - the model bench finds the trim with the trim step of a DC run at -30 C and applies it with the step at 80 C, at the process and supply of each corner, and prints drift_mv (exists). The step rises about 1.22 times over that range, so a 10 mV trim is about 2 mV wrong hot, not 8.5 mV (model on the extracted buffer and trim DAC, clean-clone CI run of 2026-12-24); the datasheet gives the figures.
   * - P1
     - VREFH and VREFL still at 0 V when RST_N is released: VP sits near 0 V, the n-pair is off, and every decision reads the same way. The trim ends at 00000 or 11111 and code 48 stays about 15 mV wrong until the next reset.
     - serious
     - RST_N may be released only once AVDD and DVDD are in range and VREFH and VREFL have settled. The datasheet's port table states it.
     - calibration_late_reference bench, row offset_late_reference: the references rise 5 us after the supplies and RST_N follows them (exists). A recorded run outside CI with the references 40 us late and RST_N at 10 us showed the fault (trim 11100, 12.6 mV).

Review of the core layout, model, logic and crossings plan
-----------------------------------------------------------

Once the whole channel worked on the schematic, the plan for the drawn core, the model, the logic's verification and the crossings was read again against the specification. Cases L1 to L4 changed the plan. Case L5 was checked against the built buffer and did not hold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The model wrote the residual as V_os - s (c - 16), the opposite sign to the logic, which clears a trial bit when OUT is above VP. Such a model runs to a rail (V_os = +3 mV with s = 1 mV ends at code 0 and +19 mV), and a logic bench written from it fails against the RTL.
     - serious
     - One convention for the model, the logic bench and the RTL: the offset at trim code c is V_os + s (c - 15.5), a trial sees V_os + s (c - 16) + e and clears its bit when that is positive, and the code saturates at 0 and 31.
     - logic_bench with offsets beyond the range and exactly on each trial threshold, its expected trims from the model's search (exists); model_agreement and the yield run, which use the same search (exists).
   * - L2
     - Once the buffer and trim DAC are simulated from their extraction, a slip patched into their schematics (a quarter-size Miller capacitor) moves no figure, and only LVS fails.
     - moderate
     - Circuit faults sit in cells that stay schematics and that their bench reads: the first in the bias, the one that moves a model figure in the string. A slip in the drawn core is the layout fault, patched into the layout script.
     - bias start-up fault, caught by bias_startup (exists); string fault (the contact-head allowance with its sign flipped), caught by model_yield on the model bench (exists); layout fault in signoff/core.toml (exists).
   * - L3
     - The level shifters are weakest at ss, -30 C, DVDD 1.08 V and AVDD 3.6 V, a combination no lock corner holds. A shifter that does not flip stops cal, fb_open, the trim and the strobe.
     - serious
     - The slow-cold crossing is ss, -30 C, AVDD 3.6 V, DVDD 1.08 V, with the co-simulation and function benches run there.
     - crossings runs in doc/crossings.rst (exists).
   * - L4
     - The layout table split the n-pair into fingers that extract at twice the schematic width, and listed 32 trim units against 1 + 2 + 4 + 8 + 16 = 31, which breaks the half-step cancellation or LVS.
     - serious
     - Four 2.25u/6u units a side for the n-pair, four 10u/6u a side for the p-pair, two 8u/8u a side for the bottom mirror, 31 trim units and the half-step unit. LVS merges parallel units, so the schematics keep their sizes.
     - LVS of signoff/core.toml (exists).
   * - L5
     - Estimated from a 0.7 MHz unity-gain frequency, the tail would carry 1.7 uA at ss_cold, so I_tail/C_c would be 0.45 V/us and settling about 7.4 us.
     - did not hold
     - None needed. The built buffer has an 8 uA tail and a 3.75 pF Miller capacitor, and the whole run of 2026-12-23 measured 1.17 V/us rising and 1.42 V/us falling at ss_cold (schematic). Both slew limits, I_tail/C_c and I_2/C_L, are in the budget.
     - settling bench, rise and fall slew rates at every corner on the extracted core (exists).

Release review
--------------

The release with every locked row met was read again from its netlists, benches, the run folders of a clean-clone CI run and the documents. Cases V1 to V5 and I2 changed the design or its benches. Case V6 has no fix yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The model bench fitted an offset and a trim step at every code from the same DC runs it then compared, so the model was an interpolation of the transistors' own outputs and the loop gain and string dropped out. Under the planted string fault the agreement stayed at 0.154 mV while the channel missed the table by 0.66 to 0.78 LSB.
     - serious
     - The model takes the string's 64 taps from its DC run, the buffer's offset and trim step at six input levels (0.3 and 0.9 V on the p-pair, 1.3 V at the hand-over, 1.7, 2.2 and 2.7 V on the n-pair) with straight lines between them, and the loop gain from the AC run. It finds its own trim with its own search and is compared with the transistor sweep of all 64 codes at the transistor's trim. Both trims are printed, and the project row model_trim fails when they differ.
     - model_agreement and model_trim at every corner (exists); unit tests in which a model with a tenfold loop-gain error or one tap moved by 5 mV fails the 2 mV limit (exists); the column-fold fault, caught by model_agreement (exists). The level offsets are worked out with the AC run's loop gain, so a wrong loop gain in the bench would cancel in them, and only the unit test shows that case.
   * - V2
     - The start-up time was clamped at zero, so a bias that settled 4 to 312 us before the ramp ended printed 0, and so did one stuck at 1.2 uA instead of 10 uA, because the reference was the run's own last sample.
     - serious
     - The signed time, listed as printed in the bench because a negative time is the honest figure. An operating point at full supply in the same deck is the reference, and a final current more than 10% away from it counts as never settled.
     - bias_startup in both configurations (exists); unit tests of a bias that settles during the ramp, one that settles after it, one stuck at 1.2 uA and a missing or garbled operating point (exists); the bias fault, caught by bias_startup (exists).
   * - V3
     - The core configuration kept the bias, preamp and transmission gate as schematics in its stability bench, and kind analog then fails the row as 'no layout yet', which is the documented behaviour and no fault of the tool.
     - serious
     - The bias, preamp, StrongARM and transmission gate are drawn, so the core's benches hold drawn cells alone. The core has its own comparator deck, because the channel's comparator bench holds the undrawn level shifters.
     - phase_margin, bias_startup, preamp_trip and strongarm_trip in signoff/core.toml (exists); DRC and LVS of the six cells (exists).
   * - V4
     - The decision error held only the comparator's offset, one draw for all five trials, the output had no noise and every sample used the nominal trim step, although the trim units are 16.5 um2 devices with their own mismatch.
     - moderate
     - The buffer's input noise averaged over the 5 us integration and the comparator's noise over the integration gain, both estimated from .noise at the corner, are drawn afresh for every trial. The output noise in unity gain into 30 pF is printed. Each binary weight and the half-step unit is drawn from the kit's mismatch coefficients over its own area in every sample.
     - the model bench's noise figures and model_yield at every corner (exists).
   * - V5
     - The trim step rises from 0.94 mV at -30 C to 1.15 mV at 80 C at tt, so a 10 mV offset trimmed cold is 1.9 to 2.3 mV off when hot, which no per-corner run shows.
     - moderate
     - The datasheet gives the drift and the temperature change after which RST_N must be pulsed to find the trim again. A trim step that tracks the pair's g_m is left to a later buffer.
     - the model bench's drift_mv and recal_delta_c at every corner (exists).
   * - V6
     - The rising full-scale step overshoots by 139 to 261 mV. During the rising slew the first stage pulls the second stage's gate to the bottom and turns XMO off, and near the final value that node's recharge current flows through the Miller capacitor into OUT.
     - moderate
     - None yet, because the settling rows are met. A clamp on that node or a class-AB output stage would remove it, and polarity inversion makes rising and falling steps equally common, so it is a case for the next buffer.
     - the settling bench prints overshoot_rise_mv and overshoot_fall_mv at every corner (exists).
   * - I2
     - Once the bias is drawn, the bias fault patched into its schematic changes nothing that the start-up bench simulates, so the fault is reported as not caught.
     - moderate
     - The bias fault moves into the bias's layout script. The second circuit fault sits in a SPICE level that every bench reads as SPICE (the column fold in ``spice/dac.sp``).
     - bias fault, caught by bias_startup in both configurations and by LVS (exists); column-fold fault, caught by model_agreement (exists); string fault, caught by model_yield (exists).

Review of the polarity-inversion plan
-------------------------------------

The plan for line inversion (a POL input, the reference crossbar, a second comparator and a second trim) was read against the specification and the release before any of it was built. Cases I1, I3 and I4 changed the plan. The crossbar's sizes, the break-before-make selects, the p-comparator's own trip row and the loop gain at 0.58 V were noted in the same reading and are part of the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - I1
     - A trim chosen by POL gives code 10 at POL high (1.661 V, where the n-pair conducts) the p-pair's trim. At ss_hot with +4 mV on the n-pair and -4 mV on the p-pair, the line is +8.73 mV off against -2.80 mV at POL low, so codes 8 to 21 carry a DC residue of 2.97 mV.
     - serious
     - The trim follows the pair that the line's target lies on: trim_p for POL low with code 9 or below and for POL high with code 20 or above, trim_n otherwise. The DC residue is held over all 64 codes.
     - logic bench, the trim checked for both polarities and all 64 codes (exists); the planted slip that chooses the trim by POL alone, caught by logic_bench (exists); dc_residue on the codes bench at every corner (exists). In the clean-clone CI run of commit 9182c09 (2026-12-25) logic_bench had no failure and dc_residue was 0.435 mV at worst (ss_hot).
   * - I3
     - Separate sampled calibrations of 126 us for the inverted polarity, with their own function and code runs, would add about 133 CPU-minutes, as much as the whole first run.
     - moderate
     - Both searches run in the one calibration transient, which keeps 62 clocks where it had 56. The calibration, codes and function benches report both tables, and the mirrored table adds DC sweeps, not a transient.
     - run times in the README (exists), from the clean-clone CI run of commit 9182c09 (2026-12-25), which took 97.4 minutes.
   * - I4
     - A second search of 9 clocks a bit puts CAL_DONE on clock 106, against the specification's 64.
     - serious
     - Each bit takes 2 clocks of tracking, 2 of integration and 1 of decision, after 8 clocks of wait, with 3 clocks of swap wait between the searches, so CAL_DONE rises on clock 62. The integration gain falls to 12.9 at worst, so both comparators' trip points are held within +-5 mV.
     - calibration_clocks, offset_calibrated and offset_p_calibrated at every corner (exists); comparator_trip and comparator_p_trip over 8 samples at every corner (exists). In the clean-clone CI run of commit 9182c09 (2026-12-25) CAL_DONE rose on clock 62, the offsets after calibration were at most 0.566 mV (n-pair) and 0.509 mV (p-pair), and the trip points at most -2.12 mV and -4.06 mV.

Review of the release repairs
-----------------------------

The release with six drawn cells was read from a clean-clone run's folders, its configurations, the core's comparator deck, the layout scripts and the extracted StrongARM. Cases W1, W2, W4, W5 and W6 are repaired. W3 is repaired in part: no row, corner, sample or fault was removed and the run's CPU time is below that of the release before, but the run still takes more than the 30 minutes aimed at, and it stays on the open list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The crossings and the recorded runs (supply order, slow bias, offset spread) were last run with the bias, preamps, StrongARMs and switches as schematics.
     - moderate
     - Run them again once every leaf is drawn, with every cell extracted. The slowed-bias record now slows a copy of the drawn bias's extraction, since its configuration could no longer set the drawn layout aside.
     - ``make crossings`` on commit 8e852d6 (2026-12-25): 25 runs, all 50 rows met (doc/crossings.rst). ``make offset-spread``, ``make slow-bias`` and ``make supply-order`` on the same cells, with the figures and run names in the design notes and the datasheet. Every row of those runs was met, except that the slowed-bias record's nominal run at ss_cold stopped with "timestep too small" and gave no clock count; that run is on the open list.
   * - W2
     - The core's comparator deck drove the StrongARMs' clocks and the preamps' enables through 3 kOhm bench resistors and loaded the latch outputs with loose devices, in place of the undrawn shifters.
     - moderate
     - The deck takes its clocks and enables from drawn level_up cells fed from DVDD and loads each latch output with a drawn level_down.
     - preamp_trip, strongarm_trip, preamp_p_trip and strongarm_p_trip in signoff/core.toml, in the signoff runs of both configurations on a clean clone of commit e5963b4 (2026-12-25), with the trip points at most 3.22 mV (n) and -2.88 mV (p).
   * - W3
     - The whole CI run took 37.6 minutes against the 30 aimed at, before polarity inversion added a second search and a second table.
     - moderate
     - The DC tables run side by side and the comparator decks step at 50 ns at most while nothing moves. No row, corner, sample or fault was removed. Every transient deck but the channel's comparator and co-simulation decks uses ngspice's KLU solver, with the figures compared at tt unchanged (design notes, 'KLU solver for the transient decks'). A whole-channel calibration transient at tt was also timed with a 200 ns step limit and with trtol=10, and neither was faster; the trtol trial never took effect, because ngspice holds trtol at 1 with XSPICE devices in the deck (design notes, 'Truncation control with the logic in the deck'), and the sign-off cost review below takes it up.
     - open for the 30 minutes aimed at. The run-time table of the README gives the run of a clean clone of commit 68227e7 (2026-12-25, 89.1 minutes, 621 CPU-minutes, benches summed to 34,549 s) against that of commit 9182c09 (97.4 minutes, 39,821 s), so the CPU time no longer grows.
   * - W4
     - The core's trip rows stayed at +-9.2 mV while the channel's comparator rows tightened to +-5 mV.
     - moderate
     - The core's trip rows and the p comparator's take +-5 mV.
     - preamp_trip, strongarm_trip, preamp_p_trip and strongarm_p_trip in signoff/core.toml, in the clean-clone CI run of commit 9182c09 (2026-12-25).
   * - W5
     - The string's steps are sized but not drawn, so neither the head count of a segmented step nor a gradient across the rows is simulated.
     - moderate
     - One step table, ``xschem/rstring_steps.txt``, written by ``tools/gen_rstring.py`` and read by the schematic and ``layout/string.tcl`` alike; a step over 24 um drawn as an odd number of series segments, each counted with its heads; the string drawn in eight rows of eight, alternate rows reversed, with row-end dummies and a tie ring; a bench of the drawn string alone; the gradient estimate from the drawn positions. The string fault moved into the table's generator.
     - string_error in signoff/core.toml at the lock's corners, LVS of rstring, and the string fault caught by string_error and model_yield, in the signoff runs of both configurations on a clean clone of commit 68227e7 (2026-12-25, 89.1 minutes). The gradient and mismatch estimates are in the datasheet's layout section.
   * - W6
     - The drawn StrongARM alone, with no mismatch, tripped at -3.4 mV at tt and -5.8 mV at ss_hot, and after a low decision it read -5 mV as high. Its stacked crossovers loaded XP 0.55 fF above XN, and the Q and QB trunks lay beside the latch nodes' trunks.
     - serious
     - The crossovers are shielded by AVDD, as in strongarm_p, and the latch nodes' trunks sit between the pair drains and the inverter outputs. The latch bench holds each latch alone within +-1 mV with no mismatch and counts wrong decisions at +-5 mV after decisions of both signs. The planted fault that takes the repair back is caught by strongarm_offset and strongarm_memory.
     - strongarm_offset, strongarm_p_offset, strongarm_memory and strongarm_p_memory in signoff/core.toml, and cosim_trim and cosim_trim_p in signoff/nestap.toml, in the signoff runs of both configurations on a clean clone of commit e5963b4 (2026-12-25). The latches alone tripped within -0.111 mV (n) and 0.070 mV (p), with no wrong decision, and the trims were 9 and 26 at every corner.

Review of the drawn leaves
--------------------------

The channel with every leaf drawn was read from the string's generator and layout, the gates', shifters' and latches' layouts and benches, and the delay measurements, with the extracted cells simulated alone at single corners to confirm each case. All five cases are repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The latch bench held the StrongARM inputs at 2.42 V and 0.58 V and the co-simulation bench at 2.81 V and 0.65 V at every corner, while the drawn preamps deliver 2.48 to 3.16 V (n) and 0.53 to 0.68 V (p) over the corners, so the rows that guard the latches' offset and memory were judged at levels that never occur.
     - moderate
     - The latch bench reads the output level of a drawn preamp fed by a drawn bias at the run's corner and feeds each latch input from it through a copy of the preamp's load resistor. The co-simulation bench feeds each latch from a drawn preamp enabled by the logic's cal_n or cal_p, with its pattern on the preamp's input.
     - strongarm_offset, strongarm_p_offset, strongarm_memory and strongarm_p_memory in signoff/core.toml and cosim_trim and cosim_trim_p in signoff/nestap.toml, at every corner, in the signoff runs of both configurations on a clean clone of commit 1527022 (2026-12-26, 50.7 minutes, 356 CPU-minutes).
   * - L2
     - Each row's turn-in slot was empty and no dummy level lay above the top row or below the bottom one, so the first step of rows 1 to 7 and the smallest steps at the top had no dummy beside them.
     - minor
     - The turn's link runs on Metal2 so that its slot holds a dummy, and a level of dummies lies below row 0 and above row 7. The README and datasheet describe the string as drawn.
     - string_error at every corner and LVS of rstring in signoff/core.toml, in the signoff runs of both configurations on a clean clone of commit 1527022 (2026-12-26, 50.7 minutes, 356 CPU-minutes).
   * - L3
     - The level shifters are weakest with slow devices, DVDD at 1.08 V and AVDD at 3.6 V, which no lock corner holds, and the crossings that showed it ran on a commit that did not land.
     - moderate
     - The four shifter rows of signoff/core.toml are also judged with AVDD at 3.6 V at ss_hot and ss_cold. ``make crossings`` runs the core's shifter, decoder and comparator decks at their crossings too, and was run again on a commit that landed.
     - level_up_rise_avdd_high, level_up_fall_avdd_high, level_down_rise_avdd_high and level_down_fall_avdd_high, in the signoff runs of both configurations on a clean clone of commit 1527022 (2026-12-26, 50.7 minutes, 356 CPU-minutes); ``make crossings`` on commit 1527022, with the shifter and decoder benches at ss_cold_high and sf_cold_high (doc/crossings.rst).
   * - L4
     - The code-bit lines DA0 to DA5 fan out across both decoders and the fold gates but carried no wire load.
     - minor
     - 20 fF on each in the select-wire subcircuit that the channel and the decoder bench share, and on the shifter bench's code copy.
     - decode_delay and decoder_miscodes, in the signoff runs of both configurations on a clean clone of commit 1527022 (2026-12-26, 50.7 minutes, 356 CPU-minutes).
   * - L5
     - level_down_fall timed the input at half of AVDD, which a rising input reaches after the DVDD inverter has switched, so the figure stayed near zero however weak the pull-down.
     - moderate
     - The input is timed at DVDD/2 in the shifter and co-simulation benches. A unit test gives a ramped input with known delays in both orders.
     - level_down_fall in signoff/core.toml, in the signoff runs of both configurations on a clean clone of commit 1527022 (2026-12-26, 50.7 minutes, 356 CPU-minutes); ``tests/test_measure.py``.

Review of the sign-off cost plan
--------------------------------

The plan to cut the sign-off cost (truncation control, a lean extraction, one comparator deck) was read against the specification, the configurations and the kit's mismatch model. S2 and S5 are the plan as built. S1 holds for the cells whose extraction is lean. For the buffer and bias it could not be built, because signoff gives no value for a project extraction that does not match its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A layout fault rebuilds only its GDS, so a lean extraction made from the clean layout would still be simulated and seven fault entries would catch nothing.
     - serious
     - One make target writes each drawn cell's GDS and its lean extraction, which names the GDS by its SHA-256 and which ``make check`` refuses once the GDS has changed. The buffer and bias, whose layout faults change their device lists, keep signoff's own extraction, because a lean netlist that does not match its schematic gives every row no value, which signoff counts as no catch (design notes, 'Lean extraction').
     - every fault of both configurations failing the row it names (6 of 6 in each), in the signoff runs of both configurations on a clean clone of commit 1527022 (2026-12-26, 50.7 minutes, 356 CPU-minutes); ``tests/test_lean.py``.
   * - S2
     - Removing the clock's 50 fF would leave the logic an ideal ramp, and a kit buffer in the clock path costs more than today's source.
     - moderate
     - The clock stays a 100 Ohm source with 50 fF and 5 ns edges.
     - the calibration bench's clock, unchanged.
   * - S3
     - The channel's comparator deck took an ideal 5 uA source and loaded QB only, while the core's deck held the drawn bias and loaded both outputs, so neither carried the other's rows faithfully.
     - moderate
     - One deck in signoff/core.toml with the drawn bias, the real source networks and the channel's latch load carries comparator_trip, comparator_p_trip and both goals beside the core's trip rows.
     - those rows and goals at every corner and sample, in the signoff runs of both configurations on a clean clone of commit 1527022 (2026-12-26, 50.7 minutes, 356 CPU-minutes).
   * - S4
     - The measured levers did not reach the first budget, and a 2-core machine would need 150 minutes or more for 300 CPU-minutes.
     - moderate
     - The budget is 360 CPU-minutes with 240 as the aim, ci_time stays open until a whole run meets 30 minutes, and the README gives the per-bench sums before and after.
     - the README's run-time table, from the whole run of a clean clone of commit 1527022 (2026-12-26): 50.7 minutes and 356 CPU-minutes, within the budget and over the aim; ci_time stays open.
   * - S5
     - A slip in the bias schematic reaches only LVS, because every bench reads the bias's extraction.
     - moderate
     - The bias start-up fault is a slip in its layout script.
     - bias_startup in both configurations and LVS in signoff/core.toml, in the signoff runs of both configurations on a clean clone of commit 1527022 (2026-12-26, 50.7 minutes, 356 CPU-minutes).
