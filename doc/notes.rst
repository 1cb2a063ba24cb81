Design notes
============

Failures met while building the first channel, each with its cause and the fix that stands in the design or the benches now.

String contact heads over 4 percent
-----------------------------------

At the planned 4 um width both rppd heads of a step add 17.5 Ohm, which is 4.02 percent of the smallest step (435 Ohm, codes 62 to 63). A DC run of the kit's rppd at 10 um and 100 um gave 259.7 Ohm a square and 70 Ohm um over the width for both heads. Every step is now 4.5 um wide, which brings the heads to 15.6 Ohm (3.6 percent). The lengths are computed by ``tools/gen_rstring.py`` with the heads counted.

Latch hysteresis from the SR latch
----------------------------------

The first StrongARM drove its NAND SR latch straight from the latch nodes. The SR latch loaded the two nodes unequally, depending on its stored state, so the comparator kept its previous decision for inputs up to about 5 mV. Inverters now buffer both latch nodes into a NOR SR latch, and the comparator bench finds a trip point of 0.49 mV with the real source networks at tt.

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
