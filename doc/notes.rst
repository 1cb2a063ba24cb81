Design notes
============

Failures met while building the channel and its drawn core, each with its cause and the fix that stands in the design or the benches now.

String contact heads over 4 percent
-----------------------------------

At the planned 4 um width both rppd heads of a step add 17.5 Ohm, which is 4.02 percent of the smallest step (435 Ohm, codes 62 to 63). A DC run of the kit's rppd at 10 um and 100 um gave 259.7 Ohm a square and 70 Ohm um over the width for both heads. Every step is now 4.5 um wide, which brings the heads to 15.6 Ohm (3.6 percent). The lengths are computed by ``tools/gen_rstring.py`` with the heads counted.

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

The bisection transients of that bench had no step limit of their own, so ngspice took its 1 ns print step as the largest step. A 10 ns limit moves the trip point by at most 5 uV, one bisection step, and cuts the bench from about 60 s to about 17 s of CPU time a sample.
