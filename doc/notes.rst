Design notes
============

Failures met while building the channel, its drawn core, the model and the logic's flow, each with its cause and the fix that stands in the design or the benches now.

String contact heads over 4 percent
-----------------------------------

At the planned 4 um width both rppd heads of a step add 17.5 Ohm, which is 4.02 percent of the smallest step (435 Ohm, codes 62 to 63). A DC run of the kit's rppd at 10 um and 100 um gave 259.7 Ohm a square and 70 Ohm um over the width for both heads. Every step is now 4.5 um wide, which brings the heads to 15.6 Ohm (3.6 percent). The lengths are computed by ``tools/gen_rstring.py`` with the heads counted.

Extracted string lengths rounded to 0.01 um
-------------------------------------------

The first step table held segment lengths on a 5 nm grid. Magic writes the length of an extracted resistor to 0.01 um, so a segment drawn 22.355 um long came back as 22.36 um, and the extracted string was simulated up to 0.3 Ohm a segment away from its own drawing. The table now rounds every segment to 0.01 um, so the schematic, the drawing and the extraction hold the same lengths. The coarser grid leaves at most 1.4 Ohm on step 0, which has seven segments, and 0.3 Ohm on the smallest step.

Latch hysteresis from the SR latch
----------------------------------

The first StrongARM drove its NAND SR latch straight from the latch nodes. The SR latch loaded the two nodes unequally, depending on its stored state, so the comparator kept its previous decision for inputs up to about 5 mV. Inverters now buffer both latch nodes into a NOR SR latch. In the clean-clone CI run of 2026-12-23 (schematic) the comparator bench finds a trip point of 0.49 mV with the real source networks at tt and 0.61 mV at worst (ff_cold).

Unequal source impedance at the latch inputs
--------------------------------------------

In the first co-simulation deck one latch input was driven through 1 kOhm and the other from a stiff source. Kickback then made every decision read OUT above VP. Both inputs must see matched impedances, which is why the preamp sits between the latch and the channel's OUT and VP.

Co-simulation image not found in the sign-off run folder
--------------------------------------------------------

The Icarus image was linked into the run folder by a path relative to the development run folders, and the sign-off runs, which use another folder depth, failed with "Unable to open input file". ngspice lower-cases ``.model`` strings and does not expand environment variables in them, but d_cosim opens the image only when the transient starts. Every deck now links ``$ROOT/build/rtl/nestap_cal.vvp`` into its run folder from its control block before the transient.

Measures not visible in the control block
-----------------------------------------

In batch mode a ``let`` cannot read the result of a top-level ``.meas``, so figures printed from it came out empty. The benches now write their waveforms with ``wrdata`` and the figures are computed by the ``measure`` package, which has its own tests.

Bias start-up stalls at ss_cold
-------------------------------

At ss and -30 C the bias core snaps on so fast that ngspice stopped with "timestep too small" at a 0.5 us step limit. The start-up bench now limits the step to 0.2 us. No oscillation was seen.

Calibration before the references are up
----------------------------------------

A run at tt outside CI, made from a copy of the calibration_late_reference bench with the references rising from 40 us to 50 us and RST_N released at 10 us, ended with the trim at 11100 and 12.6 mV of offset at code 48, where the same channel calibrates to 0.5 mV in the calibration bench at tt (schematic). While VP sits near 0 V the n-pair is off and the early decisions carry no information about the offset. With the references starting at 15 us the first decision (at 28 us) already saw settled references, and the result was normal. The port table now requires VREFH and VREFL to have settled before RST_N is released, and the calibration_late_reference bench, with RST_N following the references, holds that order at every corner.

Code sweep stopping at random codes
-----------------------------------

The first codes bench swept all 64 codes in one DC run of the whole channel. At ss_cold an operating point came out as NaN at code 2, and at tt and ss_hot the sweep stopped at codes 63 and 58. The cross-coupled level shifters and the comparator latch each have two DC solutions, and the solver had to jump between them wherever code bits flipped. The DC runs now hold the channel's analog path alone (DAC, bias, trim DAC, buffer, feedback switches and the idle preamp), fed at AVDD levels as the shifters deliver them, with 1 TOhm from every node to ground for the idle preamp bias input. A code where the sweep still stops gets an operating point of its own, and a second pass with more solver iterations takes what is left. In a development run of the new sweep at ss_hot it still stopped at code 63, whose own operating point then converged, and in the clean-clone CI run of 2026-12-23 every corner gave all 64 codes.

Comparator offset over mismatch
-------------------------------

The first comparator bench ran without mismatch. With the eight fixed-seed samples at tt its trip point with the real source networks spread from -9.63 mV to +5.68 mV (sigma about 4.8 mV), and one sample lay beyond the 9.2 mV of the comparator_trip row, against the 2.5 mV sigma of the offset budget. A DC run of the preamp alone over 30 samples gave 2.65 mV sigma, so the 20 um2 input pair took the budget by itself, and the StrongARM's 1.8 um2 pair and 0.45 um2 latch devices, divided by a gain of 5, added the rest. The preamp pair is now 40u/2u a side (1.34 mV sigma in the same DC run), its loads are twice as long for a gain of about 10, and the latch pair and cross-coupled devices have four times their area. With these sizes the eight samples at each corner lie within -2.53 and +3.01 mV (sigma 1.78 mV at tt), in development runs with ``signoff sim`` of the comparator bench (schematic). One sample of the first sizes had stopped with "timestep too small" at the strobe. None of the 32 samples of the new sizes did.

In the first clean-clone CI run with the samples, the comparator bench ran at tt alone. A row with ``samples`` and no ``corners`` list is sampled at the typical corner only, and its other corners are then not run at all, which the nominal row before it had covered. The row now lists the four corners, as offset_calibrated does.

The bisection transients of that bench had no step limit of their own, so ngspice took its 1 ns print step as the largest step. A 10 ns limit moves the trip point by at most 5 uV, one bisection step, and cuts the bench from about 60 s to about 17 s of CPU time a sample.

Co-simulation deck idling on a missing image
--------------------------------------------

When the Icarus image had not been built, d_cosim printed "Unable to open input file" and ngspice then waited for the simulator thread until signoff's time-out. Every co-simulating deck now tests for ``$ROOT/build/rtl/nestap_cal.vvp`` with ``shell`` and ``$shellstatus`` before its transient and quits with an error when it is missing, and the codes bench does the same before it writes its deck. After ``make netlist`` alone the cosim bench now fails within a second.

Drawing the core
----------------

The first drafts of ``layout/core.tcl`` failed the kit's DRC or LVS in these ways, each mended in the script:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - check
     - cause
     - fix
   * - pSD.i, pSD.j
     - With the gate contact on one side only, the generator's guard ring came too close to the gates.
     - ``diff_gate_space 0.6`` on every device.
   * - LVS, nulling resistor
     - Magic writes rppd without EXTBlock (111/0), so the kit's LVS found no resistor. Covering only the heads was not enough.
     - After Magic writes each GDS, KLayout adds EXTBlock over the resistor's poly and body. A GDS that cannot be mended is deleted, so the build fails.
   * - off-grid cuts and M1.a
     - Via centres and label positions off the 5 nm grid gave 0.195 um cuts and a ring tab below minimum width.
     - Every coordinate is snapped to 5 nm.
   * - M3.d, M4.d, M2.d
     - Via pads of a stack, and the generator's pads on the 0.5 um trim units, were below the minimum metal area.
     - Pads of 0.38 um, ``viasrc 0`` on the units and short Metal2 extensions on their dummy drains.
   * - M2.b at the trim switches
     - The gate's Metal2 drop at l = 0.5 um sat too close to the drain's.
     - ``gate_to_polycont 0.4`` moves the gate contact out.
   * - LVS, trim DAC ports
     - A label fell off a one-terminal track, and a variable clash cut the top AVDD rail short.
     - The VSS track is lengthened and the rail drawn across the whole array.
   * - Cnt.g2 at the trim DAC's substrate ring
     - The first ring painted contacts across the whole width of its diffusion, so pSD overlapped each cut by 0.07 um only.
     - The diffusion is 1 um wide and its contacts run in a 0.5 um strip along the middle.

Magic accepts the 50 x 50 um Miller capacitor as one device once its generator is given ``wmax 50 lmax 50`` (the kit allows 5625 um2 a MIM, rule MIM.g). The capacitor's top plate (TopMetal1) is on the nulling resistor and its bottom plate (Metal5) on OUT, as in the schematic (``XCC NZ OUT``, top plate first), so the bottom plate's parasitic lies on the node that drives 30 pF.

The trim DAC holds PMOS only, and the first layout had no substrate contact, so its extraction put its well and wiring capacitance on a floating substrate node. A substrate tie ring on VSS now surrounds the array.

Sign-off of the core on its own
-------------------------------

In signoff/core.toml, of kind analog, the phase-margin row failed with "bias, preamp, tgate has no layout yet; met on the schematic", although the buffer and trim DAC were simulated from their extraction and the margin was 63.8 deg at worst (ff_cold), in development runs and in the clean-clone CI run of 2026-12-24. Kind analog treats every cell of a bench without a layout as one still to be drawn, and the bias, preamp and transmission gate stay schematics by design. That is the tool's documented behaviour, not a fault of it, so the ``tool:`` reason under which the row first stood open was wrong. The bias, preamp, StrongARM and transmission gate are now drawn, and in the clean-clone CI run on commit 9416d2c the row passes on the extraction alone (63.7 deg at ff_cold) and signoff/core.toml ends SIGNOFF PASS.

The rule measurement first read the GDS files by name, and signoff refused its figures because the command never read ``$SIGNOFF_NETLIST``. ``layout/rules.py`` now takes its cells from the subcircuits of that netlist and measures ``build/layout/CELL.gds`` for each, so the files it measures are the cells that signoff extracted.

Calibration after a slow supply ramp (design review R2)
-------------------------------------------------------

``make supply-order`` runs ``benches/supply_order.sp`` through ``signoff/records/supply_order.toml`` at tt, nominal and with eight fixed-seed mismatch samples. DVDD ramps over 10 us, AVDD ramps from 20 us over 1 ms, the references follow AVDD to 2.7 V and 0.3 V, and RST_N is released where AVDD crosses 3.0 V, at 929.1 us. In the run of 2026-12-24 (extracted buffer and trim DAC, other cells schematic) every run took 56 clocks, the offset at code 48 after calibration was 0.058 to 0.557 mV (0.504 mV nominal) from untrimmed offsets of up to 5.29 mV, and the trim ended between codes 11 and 21, never at a rail. Calibration started at AVDD valid therefore works as it does after a 10 us ramp. The case that the review showed, calibration on a half-ramped AVDD, is excluded by the port table and was not run.

The record was made again on commit 8e852d6 (2026-12-25) with every leaf extracted and the two searches of 62 clocks, with ``signoff sim`` run as ``make supply-order`` runs it but with nine runs at once (``-j 9``) in place of three. Every run took 62 clocks. The offset at code 48 after calibration was 0.015 to 0.393 mV over the eight samples (0.511 mV nominal) from untrimmed offsets of up to 3.93 mV, and the p-pair's offset at 0.58 V 0.043 to 0.422 mV (0.097 mV nominal). trim_n ended between codes 13 and 19 and trim_p between 12 and 18, never at a rail. Each run took about 34 minutes of one core.

Calibration with a slow bias (design review R1)
-----------------------------------------------

``make slow-bias`` slows the bias in a copy of its netlist under ``build/slow_bias/``, never in the product's files: an ideal capacitor from the start-up node ST to VSS (2.7 pF at tt, 1.6 pF at ss_cold) holds the start-up pull-down off, so the core idles near 0.3 uA until it snaps on. A capacitor on VBP was tried first and was too sensitive to size (110 pF gave 0 us, 118 pF gave 9.2 us), and it left the core at 92 percent of its current at the ramp's end, a much milder case. In the run of 2026-12-24 the startup bench on the slowed copy gave 4.87 us at tt and 4.76 us at ss_cold against the 5 us limit (0 us unslowed).

The calibration bench on the slowed copy (extracted buffer and trim DAC, other cells schematic) took 56 clocks in every run. The offset after calibration was 0.058 to 0.557 mV over the tt run and its eight samples, and 0.093 to 0.491 mV over the ss_cold run and its eight samples, so the ten wait clocks still cover a bias that starts at its limit. In the first ss_cold run, sample 7 gave no figure: ngspice stopped with "timestep too small" at 5.84 us, while the slowed bias was snapping on. The ss_cold run was made again once the whole-channel decks carried ``rshunt=1e12`` (next section), and that sample then ended at 0.469 mV, with the other figures as before. The tt figures and the supply-order figures above come from runs made before that option.

The record was made again with ``make slow-bias`` on commit 376d0f3 (2026-12-25), every leaf extracted and the slowing capacitor on a copy of the drawn bias's extraction (see 'Slowed bias after the bias was drawn'). The startup bench on the slowed copy gave 4.90 us at tt and 4.86 us at ss_cold. At tt every run took 62 clocks, and the offsets after calibration were 0.016 to 0.390 mV (n-pair, 0.510 mV nominal) and 0.042 to 0.421 mV (p-pair) over the eight samples. At ss_cold the eight samples ended within 0.073 to 0.713 mV (n-pair) and 0.029 to 0.397 mV (p-pair), with untrimmed offsets of up to 4.58 mV, and the DC residue at code 48 was at most 0.40 mV. The nominal run at ss_cold stopped with "timestep too small" at 6.41 us, while the supplies ramp and the slowed bias starts, so calibration_clocks has no value there. That run is on the open list; the same failure at the same stage once stopped a mismatch sample of the first record (above).

Supply ramp stopping one mismatch sample
----------------------------------------

In the first clean-clone CI run with the extracted core (2026-12-24), sample 4 of the calibration bench at ff_cold stopped at 3.33 us, during the supply ramp, with "timestep too small" at node vrefh, so offset_calibrated had no value there and the run failed. The same deck run by hand stopped at the same point, and more Newton iterations (itl4) or a larger gmin did not help. With ``rshunt=1e12``, 1 TOhm from every node to ground, it ran through, and the development run of the calibration bench at ff_cold that followed gave all eight samples (0.003 to 0.501 mV). The whole-channel transients (calibration, calibration_late_reference, function, power, supply_order and the codes bench's calibration) now carry that option, as the codes bench's DC runs already did. Its 3.6 pA at most a node is far below any current of the channel.

Comparator offset estimate in the model
---------------------------------------

The model's decision error needs the comparator's input-referred offset from the kit's mismatch coefficients. The first estimate weighted the StrongARM's pair and cross-coupled devices by g_m ratios taken from an operating point of the latch at its metastable point, and gave 85 mV, far beyond the 1.8 mV sigma that the eight mismatch samples of the comparator bench (schematic) showed at tt in development runs. A latch at its metastable point has no meaningful small-signal weights, because its regeneration makes every device's g_m count fully. The model now weights the preamp pair by the preamp's own operating point and counts the latch devices at full weight, divided by the preamp gain, which is an upper bound. In the clean-clone CI run of 2026-12-24 this gives, at tt, 1.44 mV at the comparator's inputs (1.11 mV from the preamp, 9.5 mV from the latch over a gain of 10.4), and 0.038 mV of decision error after the integration gain of 38.

Model bench run time
--------------------

The model bench was planned at about a minute a corner. In its development runs it took about 2 minutes 15 seconds a corner at one thread, of which the 64-code transistor DC sweep takes about 110 s, because 55 of the 64 points fall back to gmin stepping. More Newton iterations (itl2=500) and a smooth ramp of the code bits made the sweep slower, and a looser reltol (1e-4 or 1e-5) did not remove the fallbacks. A stronger shunt to ground (rshunt=1e9) halved the time but moved the output by 2.7 mV, more than the 2 mV agreement limit, so the sweep keeps 1 TOhm. The CPU time of the whole run allows the longer bench, and the planted string fault is aimed at it because it is still the shortest bench that moves a model figure.

Trim drift smaller than the review estimate
-------------------------------------------

Design review R9 estimated that a 10 mV trim set at -30 C would be about 8.5 mV wrong at 80 C, from a trim current that follows 1/(beta R). In the clean-clone CI run of 2026-12-24 the model bench's DC runs of the extracted buffer and trim DAC at -30 C and 80 C give a trim step that rises only about 1.22 times over that range (0.942 to 1.152 mV at tt), so the drift for a 10 mV offset is about -2.1 mV at tt and -1.9 to -2.3 mV at the other corners. No fix was made, because no row holds the channel across a temperature change. The datasheet gives the figures, and a ratiometric trim remains the change if the drift must be bounded.

Flow resuming from stale results
--------------------------------

The stock flow's make resumes from whatever results it finds in its work folder, so a run after a change to the SDC or the configuration could report the routing and slack of the previous one. The flow script now empties its work folder before every run.

A model that could not fail
---------------------------

The first model bench took an offset and a trim step at each of the 64 codes from DC runs of the buffer at trim codes 0 and 31, and compared the model with a transistor sweep made from the same blocks. The model then reduced to an interpolation between two transistor outputs at each code, and its agreement stayed at 0.154 mV under the planted string fault. The model now takes the buffer's offset and trim step at six input levels only, two in each input pair's region and one at the hand-over, with straight lines between them, and finds its own trim with its own search. With the column address folded on the wrong bit in a copy of the project, a development run of the model bench at tt gave 310 mV of disagreement at code 8, where the nominal channel agrees to 0.05 mV.

The closer agreement then tripped the sign-off's unit check: at ff_cold and ss_hot the figure (0.049 mV) lay more than 40 times under the 2 mV limit, and the row was reported as not measured, as if the figure had lost its unit prefix. The model bench now lists agreement_mv as printed, because the figure is in mV and is that small.

Start-up time clamped at zero
-----------------------------

The start-up measurement counted the time after the supply ramp's end and gave 0 whenever the bias had settled before it, which it does at every corner, and it took the run's own last sample as the final current, so a bias stuck in a low state also gave 0. The figure is now signed (about -4.6 us for the 10 us ramp at tt on the drawn bias), and the deck takes an operating point at full supply from a third copy of the bias before the ramps, whose supply is then set to zero. A final current more than 10% from that operating point counts as never settled.

StrongARM routed on shared tracks
---------------------------------

The first StrongARM layout was routed like the other cells, with every net on a shared track and a Metal4 trunk. It passed DRC and LVS, but with no mismatch at all its trip point was -5.8 mV (0.0 mV on the schematic). The tracks loaded the latch nodes XN and XP unequally, and the clock coupled 1.6 fF into XP against 0.28 fF into XN. The cell is now drawn as a left half and its mirror image about one axis, each side's nets on mirrored tracks, and only the two pairs of Metal5 crossovers (XN and XP, Q and QB) break the symmetry. XN and XP then carry 29.1 and 29.7 fF, and the trip point with no mismatch is -0.02 mV with the real source networks at tt.

A GDS that held the wrong cell
------------------------------

Magic's ``load`` after ``cellname create`` stayed in the previous cell while that cell's top was still selected after ``gds write``, so the first ``strongarm.gds`` held the preamp. ``write_gds`` in ``layout/draw.tcl`` now clears the selection after writing.

Resistor segments and their EXTBlock
------------------------------------

The rppd segments of the preamp loads and the bias resistor, placed at the generator's own pitch, failed EXTB.b once ``write_gds`` had grown the EXTBlock round each body, because the grown shapes left slivers between neighbours. The segments now stand 0.7 um apart. In the bias, Metal2 drops beside stacked units broke M2.b against the full-length gate vias, so those units' gate vias are half their length.

Drawn preamp in the model bench
-------------------------------

Once the preamp was drawn, the model bench found no load resistor between AVDD and an output, because each load is now eight segments in series, and it stopped with "0 preamp load resistors found". It now follows each load as a chain of segments from AVDD to its output and takes the chain's mismatch as the segments' sigmas weighted by their share of the resistance.

Crossbar switches at the plan's size
------------------------------------

The crossbar's first sizes, 300 um of PMOS for each VREFH switch and 70 um of NMOS for each VREFL switch at 0.45 um length, measured 30.1 Ohm and 29.6 Ohm at ss_hot on the refswap bench (schematic), with no margin to the 30 Ohm budget. The switches are now 400 um (20 fingers of 20 um) and 96 um (8 fingers of 12 um), 22 Ohm at ss_hot on the extracted cell.

Operating point of the crossbar's interlock
-------------------------------------------

Each switch gate of the crossbar is driven by a NAND or NOR that also reads the gate of the other switch at the same string end, so that the new switch waits until the old one is off. The eight stages form a loop, and at ff_cold and partly at the ss corners Newton's iterations drove the models to NaN at full supply. In a deck with five copies even ngspice's fallback through a transient failed with "timestep too small". Every deck that starts the crossbar at full supply (the refswap, settling, codes and model benches) sets ``.nodeset`` on the four switch gates to the values its selects give. The channel's transients start from zero supply and need none.

Interlock proved by a removed gate
----------------------------------

With the interlock gates replaced by plain inverters, the refswap bench reads a dead time of -1.1 ns at tt: both switches of one string end conduct for about a nanosecond at every flip. With the interlock the dead time is 4.2 to 7.6 ns on the extracted cell over the corners.

``cross`` as a port name
------------------------

Icarus rejects ``cross`` as a port name, because it is a keyword of SystemVerilog's functional coverage. The logic's port is ``ref_cross``. Its place in the co-simulation vector is unchanged.

Level-down delay across the record
----------------------------------

The co-simulation deck's level_down on DVDD switches before the latch output reaches half of AVDD, so the delay measurement, which looked for the next target edge after the source edge, skipped to an edge 15 us later. ``measure.figures.delay`` now takes the nearest target edge, so a level_down delay can read slightly negative (-0.002 ns at tt). No row reads it.

Latch memory at 5 mV
--------------------

With the n-pair search and the p-pair search now both on the co-simulation deck, the drawn StrongARM alone at 2.42 V, with no mismatch, read an input of -5 mV as high whenever its previous decision was low, and read -10 mV correctly. A first pattern for the p search that asked for two low decisions in a row ended on trim 22 where 18 was expected. The n pattern, 1 0 1 1 0, never asks for two lows in a row and still ends on 01001. The p search of the co-simulation deck now runs on the p latch (strongarm_p) with a pattern that does ask for two lows in a row. The n latch's memory, like its systematic offset, is left for the repair of the drawn StrongARM and stands on the open list.

Systematic offset and memory of the drawn StrongARM (design review W6)
----------------------------------------------------------------------

The drawn n StrongARM alone, at 2.42 V with no mismatch and each input fed through a copy of the preamp's load resistor, tripped at -2.57 mV after a high decision and at -4.88 mV after a low one at tt, and at -2.62 and -6.94 mV at ss_hot, where the schematic trips at 0.00 mV after either. Two faults of the drawing added up. The crossovers of XN and XP and of Q and QB lay one above the other on Metal5 without shields, so the trunks reached different heights and XP carried 0.55 fF more than XN. The Metal4 trunks also stood in the order their tracks were drawn, which put the trunks of Q and QB beside those of the latch nodes, so each latch node took about 7 fF from the output on its own side and the trip point moved with the stored decision. After a low decision the latch then read -5 mV as high at ss_hot and at sf, 80 C, 3.0 V, and the co-simulation bench at that skew corner read every decision of the n search as high and gave no trim code. The crossovers now lie between AVDD shield lines, as in strongarm_p, and the latch nodes' trunks sit between the pair drains and the inverter outputs. XN and XP carry 28.64 and 28.65 fF, Q and QB couple at most 0.38 fF into either, and the cell grew from 2,520 to 2,637 um2. The latch bench then gives trip points from -0.11 to +0.07 mV for both latches at the lock corners and at both skew corners, the two start states lie within 0.07 mV of each other, and the co-simulation bench ends on trims 9 and 26 at tt, sf_hot_low and fs_cold_high.

The comparator bench with no mismatch at tt moved with the repair. Its stiff copy's trip point went from -0.89 to +0.12 mV, and the trip point with the real source networks from -0.15 to +0.86 mV, because the latch's offset had hidden most of the 0.75 mV that kickback into the real networks adds. With two mismatch samples at tt the trip point with the real networks lies from 0.77 to 1.24 mV, where it lay from -0.09 to +0.12 mV before.

A pattern that alternates between -5 and +5 mV did not show the memory, because the unrepaired latch read every such change correctly even at ss_hot. The fault was a repeated low decision, so the memory row's pattern holds both repeats and changes of sign.

The latch bench holds the inputs at the calibration points (2.42 V and 0.58 V), where the co-simulation bench held them when the repair was made. With the 5 uA bias, the preamps' outputs sit at 2.81 V and 0.65 V at tt, and at those levels the trip points are -0.10 and +0.05 mV. The co-simulation bench now holds its latches at the preamps' levels (see 'Latch levels in the co-simulation bench'), while the latch bench still holds them at the calibration points.

Late references at ss_cold
--------------------------

In the clean-clone run of ``bash .ci/run`` on commit 1130738 (2026-12-25, 110.5 minutes, which ended SIGNOFF FAIL for ``signoff/nestap.toml``) the calibration_late_reference bench stopped at ss_cold with "timestep too small" on vrefh at 5.06 us, while AVDD ramped and the references were still at 0 V behind the crossbar's 400 um switches, so offset_late_reference and offset_p_late_reference had no value there. Every other row of both configurations was met and every fault was caught. A 10 pF capacitor on each reference pin (0.5 ns with the 50 Ohm source) lets the same deck run past that point. With them the bench, run alone at ss_cold with ``signoff sim`` (nominal sample), met both rows at 0.47 mV and 0.24 mV. The landing run of commit bc1f24f, which holds the change, passed CI.

Run time of the two searches
----------------------------

The whole ``bash .ci/run`` of commit 1130738 took 110.5 minutes on 8 cores, against 37.6 minutes for the release before and a hard limit of 120 minutes. ``signoff/core.toml`` took about 16 minutes and ``signoff/nestap.toml`` about 94, of which its faults took 25. A whole-channel calibration transient now takes 420 to 490 s at one thread where it took 190 s: it runs 86 us where it ran 76 us, its bits of 5 clocks bring nearly twice the switching events a microsecond, and the channel holds the extracted crossbar (116 devices), the p comparator and three more level shifters. The function bench (144 us) takes about 11 minutes a corner and the codes bench about 12, of which its four partial DC sweeps take half. A test on the settling deck gave 25 percent less time with ngspice's KLU solver, which the kit's own spiceinit marks as not yet right for every simulation, so it was not used then (see 'KLU solver for the transient decks').

The faults stage was the longest piece that the machine's cores could not share out. Each of the two model faults runs the model bench at four corners, one after the other, and the bench spent 320 of its 380 s in four DC sweeps of the transistor tables. Every code there starts a gmin stepping (48 of the 54 codes of one sweep), because Newton cannot follow the column mux from one tap to the next with the closed buffer behind it. Neither a larger ``itl2`` (1000), a ramped code with 0.01 steps, a tolerance change nor an ideal copy of vp into the buffer removed it, while the buffer alone under a stepped ideal vp converged at every point. The tables are now cut into sweeps of at most 16 codes that run four at a time, each in one ngspice thread, and the two transistor searches run side by side. At tt the model bench took 142 s instead of 379, and the codes bench 484 s instead of 766, with the same table to 5 nV.

The comparator benches rerun a whole transient for each of the 14 bisection steps, and their 10 ns step limit set about 390 of the 600 time points of each while nothing moved. At a 50 ns limit the nestap comparator gave the same figures to the last digit in two samples at tt, and the core's gave trip points within 0.05 mV of the 10 ns ones in two samples each at tt and ss_cold, in about half the time.

Second copy of the shifter's half
---------------------------------

The up shifter is one half drawn as a subcell and placed twice, the right copy flipped about the axis. Magic's ``getcell`` refused to place the second copy where the first stood ("Can't place a cell on an exact copy of itself"), so the flip and move that followed found no cell and the first layout held one half. The second copy is now placed at its mirrored position first and flipped there. With both halves from one subcell, the extraction gives X and XB the same 1.60 fF to AVDD, and their loads differ only where the crossover and the input inverter break the symmetry (6.88 and 7.15 fF to VSS).

Kit buffer's port order
-----------------------

The shifter bench loads the level_down output with the kit's sg13g2_buf_1 as the logic's input. That cell lists its output X ahead of its input A, and wired in the order of the hv gates (input first) the buffer drove the level_down output, which settled at 0.67 V with 7 uA drawn from DVDD. The instance now names the output first, and the operating point shows the buffer's output at DVDD and no current from it.

Drawn shifters in the core's comparator deck (design review W2)
---------------------------------------------------------------

The core's comparator deck drove the StrongARM clocks and the preamp enables through 3 kOhm bench resistors and loaded the latch outputs with loose devices. It now takes each preamp's enable from a drawn level_up of its own, as cal_n and cal_p have in the channel, and the strobe of each pair of n and p copies from one more, whose complement clocks the p latch. Every shifter input comes from DVDD through 1 kOhm with 1 ns edges, and every latch output drives a drawn level_down. With no mismatch at tt the trip point with the real networks moved from -0.03 to -0.17 mV for the n comparator and from -0.84 to -1.07 mV for the p comparator, the stiff copies from -0.40 to -0.89 mV and from -0.41 to -0.44 mV, and the dip of VP during the decision from 30.2 to 32.9 mV. Two mismatch samples at tt gave -0.91 to 1.86 mV (n) and -1.56 to 0.04 mV (p), against -0.60 to 0.40 mV and -1.43 to 0.54 mV with the resistors, all within the 5 mV rows. With no mismatch the other lock corners gave -0.39 to 0.19 mV (n) and -1.50 to -0.72 mV (p). The samples changed by more than the nominal figures did, and the deck now holds 60 more devices, so the fixed seeds most likely draw other mismatch for the comparator's own devices. A sample takes about 90 s at tt where it took about 51 s. In one bisection step the transient took 1,538 iterations against 1,129 with the resistors.

Decoder gates and level shifters drawn
--------------------------------------

The shifter bench times every level_up into its load in the channel (a code bit into the row decoder's first inputs and the three fold gates, the feedback select into both feedback switches, the strobe into both latches) and a level_down from a level_up output into the kit buffer. Over the lock's corners the up shifter's outputs rise within 1.46 to 4.22 ns and fall within 3.30 to 7.63 ns, and the down shifter's within 0.92 to 2.86 ns and 0.080 to 0.166 ns. The level_down on DVDD switches well before its input reaches half of AVDD, which is why its falling delay stays near zero. The decoder bench steps six drawn level_up cells through all 64 codes, 100 ns each, into both decoders and the fold gates loaded by the tap array, the column mux and estimated select wires. No code selects any line but its own at any corner, and the slowest step takes 4.31 ns (ff_cold) to 9.58 ns (ss_hot), always a row change with the column held, such as 15 to 16. The bench takes about 95 s a corner.

Latch bench with drawn shifters
-------------------------------

The latch bench was first written with the strobe through a 3 kOhm resistor and loose devices on each latch output, as the core's comparator deck had been before the shifters were drawn. It now takes its strobe from a drawn level_up and loads each output with a drawn level_down. Run alone with ``signoff sim`` at the four lock corners after the signoff runs of commit e5963b4, it gave trip points of -0.116 mV (n, ss_hot) and 0.077 mV (p, tt) and no wrong decision, and the planted trunk fault still failed strongarm_offset (-7.17 mV at ss_hot) and strongarm_memory at tt and ss_hot. The results tables now give the figures of this bench, from the whole run of commit 9a0d0bd.

Wire loads counted twice and select lines with none
---------------------------------------------------

The channel's wire loads were estimated while the gates, shifters and string were schematics, so each one counted the wiring inside the cell that it entered. With every leaf extracted, that share was counted twice. It now comes off the estimate: 5 fF at each level_up input (20 to 15 fF), 3 fF at each level_up output and 2 fF at each level_down output (CMP and CMP_P, 20 to 18 fF), the in-cell wiring that each cell's extraction holds. The row selects had no load in ``spice/dac.sp`` at all, though each one runs the length of the tap array. They now take 57 fF each, for the 285 um of the drawn string at 0.2 fF/um, and the column selects take 12 fF, in the channel and the decoder bench alike. With 57 fF in place of the decoder bench's earlier 36 fF, that bench at tt (``signoff sim`` on commit 9344de3, drawn cells extracted) found no wrong code and a slowest step of 6.65 ns, against the 50 ns row. The channel's stability bench at tt (``signoff sim`` on commit 8e852d6, every leaf extracted) gave 67.5 deg of phase margin. The whole run of commit 9a0d0bd then met every row of both configurations with these loads.

Crossbar bench with drawn shifters
----------------------------------

The crossbar bench drove its selects through 8 kOhm resistors, standing in for the output inverter of the level_up that was not yet drawn. It now takes every select from a drawn level_up, as the channel does: the flipping copy from one fed by a 1 ns DVDD edge through 1 kOhm onto 15 fF, with 27 fF on each select, and each static copy from its own level_up held low. Run alone with ``signoff sim`` at the four lock corners on the extracted cells, with the change that commit 6b36bae holds, it gave 22.4 Ohm at worst (ss_hot, 22.43 Ohm with the resistors), 0.85 nA of leakage at 80 C (ff_cold, 0.846 nA) and a dead time of 3.9 ns at worst (ff_cold), against 4.15 ns with the resistors. The shifter's edges are sharper than the resistor's, so the old switch has less time to leave before the new one turns on, and the interlock still holds the gap above zero.

Latch levels in the co-simulation bench
---------------------------------------

The co-simulation bench held each latch's inputs at the calibration points, 2.42 V and 0.58 V, through 100 Ohm. In the channel the latches read the preamps' outputs, which sit at 2.81 V and 0.65 V at tt with the 5 uA bias. The drawn latch alone trips within 0.1 mV at either level, so the bench now holds them at the preamps' levels. Run alone at tt with ``signoff sim`` on the extracted cells, with the change that commit b2341a8 holds, it still found trim_n 9 and trim_p 26 from the ±5 mV pattern, and the up shifter's edges were 0.77 ns rising and 4.31 ns falling.

Slowed bias after the bias was drawn
------------------------------------

``make slow-bias`` wrote its slowed copy from the bias schematic and set the drawn bias's layout key aside in ``signoff/records/slow_bias.toml``. signoff refuses a configuration in which two ``[[cell]]`` entries of one cell set the layout key ("two [[cell]] entries of bias set layout"), so the record had not run since the bias was drawn. The target now extracts the drawn bias with ``signoff extract``, adds the slowing capacitor on the start-up node to a copy of that extraction, and the record's configuration names the copy as the bias's extracted netlist. With the same 2.7 pF at tt, the start-up bench on the copy gave 4.90 us, just under the 5 us row, as the schematic copy did (4.87 us).

Results tool and its own sum row
--------------------------------

``tools/results.py`` writes a last row, the sum over every bench, into the README's run-time table, and reads an earlier README's table for the column of the release before. Given the README of commit 9182c09 it stopped with "unreadable row of the earlier times block" on that sum row, which it had written itself and which has no time at one corner. It now passes over the sum row when it is well formed and still fails on any other row that it cannot read; a unit test gives it both.

KLU solver for the transient decks
----------------------------------

The whole run of commit 9a0d0bd took 111.0 minutes against the 120-minute limit, and its CPU time had grown past that of the release before (design review W3). A profile of the calibration deck at tt (``rusage all``, first 30 us) put 80 percent of the time into loading the devices and most of the rest into factoring the matrix with ngspice's default solver. Every transient deck of both configurations but two now sets ``option klu``; the recorded runs (supply order, offset spread) and the DC, AC and noise decks keep the default solver, since KLU breaks ``.noise`` and their records were made without it. Each deck below was run by hand or with ``signoff sim`` at tt on commit 30e525a, with the extracted cells and both solvers:

.. list-table::
   :header-rows: 1

   * - deck
     - default solver
     - KLU
     - figures
   * - settling, nominal
     - 240 s
     - 89 s
     - every figure the same to five digits (overshoot 224.61 mV, settling 2.145 us)
   * - core comparator, 8 samples
     - 12.0 CPU-minutes
     - 9.3 CPU-minutes
     - trip ranges the same to five digits in every sample (n 0.170 to 2.904 mV, p -2.128 to 0.529 mV)
   * - calibration, samples 1 and 2
     - 460 to 511 s
     - 381 to 382 s
     - trim codes the same, offsets within 0.02 uV

The iteration counts stayed within 5 percent (0.2 percent in the first 30 us of the calibration deck), so the time saved is the solver's own. No row, corner, sample, fault or step limit changed. A larger step limit on the settling deck (25 or 50 ns in place of 10 ns) would halve its time again, but it read the rising overshoot 2.9 to 5.5 mV low and the falling one up to 1.1 mV high, so the 10 ns limit stays.

The first whole run with KLU in every transient deck (commit 8673306) was stopped after 85 minutes, with both configurations' benches done except the channel's comparator and co-simulation benches. The channel's comparator deck had spent 11 minutes a sample without finishing its first bisection step. Run by hand at tt, its first 3 us transient took 4.5 s (165 time points) with the default solver and had not ended after 66 s with KLU; with KLU ngspice reported a singular matrix at the noise node of a preamp device and went to gmin stepping, as it also did in the core's comparator deck, which KLU made faster. That deck keeps the default solver. The co-simulation deck keeps it too: at tt it took 258 s with KLU and 261 s without, with the same trims and shifter edges. In the stopped run the benches summed to these times against the run of commit 9a0d0bd: calibration 16,677 s (21,538), settling 458 s (3,026), the core's comparator 2,320 s (4,881), function 3,461 s (3,581). The whole run of commit 68227e7, with those two decks back on the default solver, then met every row of both configurations and caught every fault, in 89.1 minutes and 621 CPU-minutes; its bench times are in the README's run-time table.

Truncation control with the logic in the deck
---------------------------------------------

With any XSPICE device in a deck, ngspice sets trtol to 1 whatever ``option trtol`` asks, and says so in the run log ("Reducing trtol to 1 for xspice 'A' devices"). The trial of trtol=10 that the README's run times and review case W3 recorded therefore never took effect, and the finding that a larger trtol made the calibration transient no faster was wrong. ``set xtrtol=N`` is the control that reaches a deck with the logic in it. Every deck and command bench that co-simulates the logic now sets xtrtol=7 and prints the value in each run's log.

The first version raised xtrtol only once the supply ramp was over (``stop when time > 11u``, ``set xtrtol=7``, ``resume``), as the plan asked. Its condition stays armed after ``resume``, so the run stopped again on its next step until a ``delete all`` came before the ``resume``. On the lean netlist the nominal calibration run at ss_cold then stopped with "timestep too small" at 6.418 us, before xtrtol had been raised. The raw file of that run shows the cause: the level shifters leave their power-up state together there, their XB nodes falling from 1.44 to 1.25 V in two steps of 46 ns at the 50 ns step limit, and the step then collapsed. Set before the transient, xtrtol gave the same failure at tt at 4.58 us, and the late-reference deck at ss_cold stopped at 5.32 us. Changes of gmin, itl4 or the integration order left the failure at the same time and trapezoidal integration moved it 18 ns later, while a 20 ns step limit, a 10 pA absolute tolerance, the default solver or another moment for xtrtol each let one of the failing runs through, so the failure depends on how the solver strides into the shifters' flip and not on one setting. The whole-channel decks now step at 20 ns at most and set xtrtol=7 from the start. In development runs with ``signoff sim`` on the tree of commit b6ec319 (extracted layout, nominal device models), the calibration run at tt then took 42,748 Newton iterations and 12,503 time points, against 56,714 and 15,893 on the full extraction with trtol 1 and a 50 ns step limit (both with seven other simulations on the machine, 207 s against 334 s), and its offsets moved by 0.01 uV (n), 0.00 uV (p) and 0.29 uV (dc residue), with the same trims. With a 50 ns limit and xtrtol raised at 11 us the same run took 41,895 iterations, so the smaller limit costs about 2 percent, because the clock and logic edges set most time points. The supply-order record (``make supply-order``, outside CI) sets xtrtol=7 from the start with its own 100 ns step limit and has not been run since.

Bias start-up bench on the lean extraction
------------------------------------------

In the first clean-clone run with the lean extraction (commit 1603fc2) the start-up bench stopped at ff_cold with "timestep too small" at 4.73 us, trouble with node xfast.vbp, while the bias of the fast ramp snapped on, so bias_startup had no value there and the bias fault's row failed without the fault. Every other row and fault of signoff/core.toml passed in that run. The bench holds the bias with its loads, of which the preamp, trim DAC and transmission gate are now lean. At ff_cold a 0.1 us step limit or the default solver in place of KLU each ran the bench through. It now uses the default solver, as it did before KLU was taken, and the four lock corners gave -4.57 (tt), -3.94 (ss_hot), -3.80 (ss_cold) and -5.16 us (ff_cold) in runs with ``signoff sim`` on the tree of commit 587b592 (extracted layout).

Lean extraction
---------------

Magic extracts every finger, unit and dummy as a device of its own. ``tools/lean_extract.py`` writes a lean netlist of each drawn cell when ``make layout`` draws it: it takes Magic's extraction as ``signoff extract`` matches it to the schematic (so net names and port order are the schematic's), merges MOS fingers with the same nets and sizes into one device with m = N and the fingers' junction areas summed, drops every MOS and rppd dummy whose terminals all lie on one net, and keeps every capacitor. A merged device has the threshold and mobility spread of its N units, since the kit scales that sigma by the whole area. The trim DAC's units keep one device each, because their own width and length draws set how the binary weights differ. The netlist names the GDS it came from with its SHA-256, ``make check`` refuses one whose GDS has changed, and the GDS and the netlist are written by one make target, so a layout fault's build line (``make -B build/layout/CELL.gds``) rebuilds both.

.. list-table::
   :header-rows: 1

   * - cell
     - MOS in Magic's extraction
     - MOS in the lean netlist
     - dummies dropped
   * - refswap
     - 116
     - 44
     - none
   * - trimdac
     - 84
     - 44
     - 40 MOS
   * - preamp, preamp_p
     - 26, 30
     - 6, 9
     - 5 and 6 MOS, 2 and 2 rppd
   * - strongarm, strongarm_p
     - 38 each
     - 23 each
     - 6 MOS each
   * - rstring
     - none
     - none
     - 95 rppd
   * - tgate, gates, shifters
     - 34 in all
     - 34
     - none

The buffer and the bias stay on signoff's own extraction. signoff gives a bench no value when a cell's project extraction does not match its schematic ("is not an extraction of this cell"), and its fault check counts a row with no value as no catch. A trial of the Miller-capacitor fault with the buffer's lean netlist rebuilt from the faulted GDS left phase_margin with no value in all four runs and the fault uncaught. The Miller-capacitor and bias start-up faults change their cell's device list, while signoff's own extraction of a layout that does not match is still simulated, so these two cells keep it and both faults still fail their rows. The StrongARM fault leaves LVS matched, and with the lean netlist rebuilt by its build line it still failed strongarm_offset in a trial at the four corners. The open list carries the two cells as a tool item.

Latch levels from the drawn preamps (design review L1)
------------------------------------------------------

The latch bench held its StrongARM inputs at 2.42 V and 0.58 V and the co-simulation bench at 2.81 V and 0.65 V, the preamps' outputs at tt, at every corner. The latch bench now holds a drawn bias and an enabled drawn preamp of each kind, with both inputs on the code-48 tap. A first transient of 8 us lets the bias start and reads the preamps' output level, which then sets the common mode that each latch input takes through a copy of its preamp's load resistor. The searches' vectors are made in ngspice's constant plot (``setplot const``), because after that first transient a ``let`` belongs to its plot and the next transient no longer sees it. In a development run with ``signoff sim`` on the tree of commit cf20eb5 (extracted layout), the levels at tt are 2.828 V and 0.625 V, and the latches trip at -0.138 mV (n) and 0.072 mV (p) with no wrong decision. The co-simulation bench now feeds each latch from a drawn preamp, enabled by cal_n or cal_p through its shifter and fed by one drawn bias as in the channel. Its pattern first went in series at the latch input, ±5 mV as before. In the clean-clone run of commit 587b592 the p search then ended on trim_p 0 at ff_cold, where 26 was expected, because the preamp's own trip point, about 1 mV at its input, is ten times that at the latch input and outweighed the pattern. The pattern is now ±5 mV on each preamp's INP, and the bench ends on trims 9 and 26 at tt and at ff_cold (``signoff sim``, nominal).

One comparator deck (design review S3)
--------------------------------------

The channel's comparator bench took its preamp current from an ideal 5 uA source and loaded only QB, while the core's deck held the drawn bias and loaded both outputs. The channel's bench is gone. The core's deck now loads each latch as the channel does, QB into a drawn level_down with 18 fF of wire and Q open, and signoff/core.toml holds comparator_trip, comparator_p_trip and both decision-error goals on it beside the trip rows of the preamps and StrongARMs, with the same limits, corners and eight samples. With no mismatch at tt it trips at 0.841 mV (n) and -1.073 mV (p), in a development run with ``signoff sim`` on the tree of commit cf20eb5 (extracted layout).

String dummies (design review L2)
---------------------------------

Each row's turn-in slot was left empty for the metal1 link to the next row, and no dummy level lay above the top row or below the bottom one. The link now rises on Metal2 from the turn's outer head and crosses the slot to the next row's first head, where its tap is, so the slot holds a dummy like every other free place. A level of dummies lies below row 0 and another above row 7, each as long as the longest bar of the slot beside it in the adjacent row, and every dummy run reaches the tie ring. The string passes the kit's DRC and LVS in the clean-clone run of commit 1527022, holds 95 dummies, and grew from 23,130 to 26,251 um2.

Code-bit wire loads and the level-down delay (design review L4, L5)
-------------------------------------------------------------------

DA0 to DA5 had no wire load. The select-wire subcircuit that the channel and the decoder bench share now loads each with 20 fF, for about 100 um across the decoders and fold gates, and the shifter bench's code copy carries the same. The down shifter's delays were timed from its input at half of AVDD, which a rising input reaches after the DVDD inverter has already switched, so the falling delay read 0.17 ns. Both benches now time its input at DVDD/2, near where that inverter switches. A unit test times a ramped input with known delays in both orders, which the old level would read 1.2 ns short. At ss_cold the shifter bench gives 0.216 ns falling and 2.72 ns rising, in a development run with ``signoff sim`` on the tree of commit cf20eb5 (extracted layout).

Run time of the comparator and co-simulation decks
--------------------------------------------------

The clean-clone run of commit 587b592 took 61.5 minutes and 400 CPU-minutes, with every row and fault met but cosim_trim_p at ff_cold (see 'Latch levels from the drawn preamps'). Two decks had grown. The core's comparator deck, now on the lean extraction, took 3,409 s over its 36 runs against 2,335 s. Each of its 14 bisection transients starts from an operating point that needs gmin stepping at a StrongARM device, and with two samples at tt (development runs with ``signoff sim`` on the tree of commit 0e60dd1, extracted layout) the deck took 103 and 106 s with KLU and 75 and 79 s with the default solver, with the same trip points to the last digit, so it now uses the default solver. The co-simulation deck had no step limit of its own, so ngspice took its 1 ns print step as the limit, about 76,000 steps over 76 us. With a 20 ns limit it took 70 s at tt instead of 385 s, with the same trims and the shifter delays within 0.4 ps. The latch and decoder benches were timed with both solvers at tt too, and KLU stayed a few seconds ahead, so they keep it.

Runs on commits that did not land
---------------------------------

The commits that drew the string and the last small cells were lost before they landed. Their work was recovered from the working tree and committed as 30e525a. The runs that these notes, the crossings and the design review name by commits 376d0f3, 6b36bae, 8e852d6, 9344de3, 9a0d0bd and b2341a8 were made on those lost commits, whose trees can no longer be checked out. Their figures are kept as they were recorded. The results and run-time tables, the curves and the string's gradient estimate come from runs on commits that did land.

