Nestap gamma source-driver channel
==================================

Nestap is one column of a small-panel TFT-LCD source driver on IHP SG13G2. A 6-bit display code selects a tap of a gamma-sized resistor string, and a rail-to-rail buffer drives that tap voltage onto a 30 pF panel column. The taps follow the panel's gamma table, V_k = 0.3 + 2.4 (k/63)^(1/2.2) V, from 0.3 V at code 0 to 2.7 V at code 63. At every power-up the channel trims its own buffer offset with a sign-only successive-approximation search, so that columns match. Every analog device is a 3.3 V sg13_hv transistor, an rppd resistor or a cmim capacitor. The calibration logic uses the kit's 1.2 V standard cells and meets the 3.3 V domain through level shifters.

.. code-block:: text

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

The string holds 63 individually sized rppd steps, 60 kOhm in all and 4.5 um wide, folded into eight rows of eight taps with alternate rows reversed. A 1-of-8 row decoder drives the transmission-gate tap array onto eight column lines, and a 1-of-8 column decoder on d[2:0] XOR d[3] picks one of them. The buffer has an n-pair and a p-pair that share one tail current through a switch, which hands all of it to the n-pair above about 1.3 V of input common mode. Its second stage is class A with a cmim Miller capacitor and an rppd nulling resistor. The 5-bit trim DAC steers binary-weighted currents between the buffer's two summing nodes, so the trim range is about 31 steps of 1 mV at typical. Its half-step cell subtracts half a step while calibration runs.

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
     - string ends, each from a 50 Ohm source
   * - D[5:0]
     - input
     - DVDD
     - display code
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
     - high once the trim is set

Operation
---------

Once CAL_DONE is high the channel follows D. The display code selects tap D of the string, and the buffer in unity gain drives it onto OUT. A full-scale step into 30 pF settles to within 5 mV in the time given in the characteristics below.

Calibration
~~~~~~~~~~~

Calibration starts when RST_N is released. While ``cal`` is high the logic forces the code to 48, so VP holds the code-48 tap at 2.42 V, the preamp is enabled and the half-step cell is on. After a 10-clock wait each of the five trim bits, most significant first, takes 3 clocks of tracking with the feedback closed, 5 of integration and 1 of decision. During integration the feedback switch is open and VN is switched to VP, so the Miller capacitor integrates the residual offset, and OUT moves from the tap by about 23 to 54 times the offset in 5 us. At the decision the preamp and StrongARM compare OUT with VP, and the logic clears the trial bit when OUT is above VP. The trim starts at 10000.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 10 14

   * - phase
     - clocks
     - feedback
     - VN
     - code
   * - wait after reset
     - 10
     - closed
     - OUT
     - 48
   * - track, each bit
     - 3
     - closed
     - OUT
     - 48
   * - integrate, each bit
     - 5
     - open
     - VP
     - 48
   * - decide, each bit
     - 1
     - open
     - VP
     - 48
   * - hand-over
     - 1
     - closed
     - OUT
     - 48, then D

CAL_DONE rises on the 56th clock after RST_N is released, and D takes over on the same edge. The offset at trim code c is V_os + s (c - 15.5), with s the trim step. A trial at code c sees V_os + s (c - 16) because the half-step cell is on, so the search ends with the residual within half a step of zero. An offset beyond the trim range ends at code 0 or 31.

Power-up requirements
~~~~~~~~~~~~~~~~~~~~~

RST_N must be released only once AVDD and DVDD are both in range and VREFH and VREFL have settled. The wait after reset covers the bias start-up (at most 5 us after the supply ramp) and the first slew of OUT to 2.42 V. With AVDD still ramping, or the references still low, the comparator's decisions carry no information about the offset, the trim ends at 00000 or 11111, and CAL_DONE still rises.

Electrical characteristics
--------------------------

Each row gives the worst value over the four corners of the table below and, where the row is sampled, over eight fixed-seed mismatch samples a corner. "From" names the netlist each figure was simulated on. The buffer and trim DAC are drawn, so every bench that holds them simulates their Magic extraction (capacitance only) and the other cells as schematics with estimated wire loads.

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

.. results: end

Model, yield and trim drift
---------------------------

The behavioural model (``model/nestap.py``) gives the output of every code from parameters that the model bench (``benches/model.py``) takes from DC and AC runs of the blocks at the same corner. The string's DC run with its 50 Ohm sources gives the 64 tap voltages V_tap(k), with the contact heads and the reference drops included. An AC run of the buffer with 30 pF gives its DC loop gain A_0 and its unity-gain frequency f_u. DC runs of the buffer and trim DAC in unity gain at trim codes 0 and 31 give the systematic offset V_os(k) and the trim step s(k) at every code, so the codes below about 16, where the p-pair conducts, have their own. The output at trim code c is

    V_out(k) = V_tap(k) (1 - 1/A_0) + V_os(k) + s(k) (c - 15.5)

and c is the result of the sign-only search at code 48, in which a trial at code c sees V_os + s (c - 16) + e and clears its bit when that is positive. The decision error e is the comparator's input-referred offset over the integration gain G = 1 + 2 pi f_u t, with t = 5 us.

The bench also finds the transistor trim by the same search in five DC operating points of the buffer with the half-step cell on, sweeps all 64 codes of the transistor channel in DC at that trim, and gives the largest difference from the model as the agreement. The yield run draws 2,000 channels with a fixed seed. Each buffer group that sets the offset (n-pair, p-pair, fold sources and bottom mirror) adds the kit's threshold and current-factor mismatch over the square root of its W L m, weighted by its g_m and I_D over the input pair's g_m at each code. Each string step is drawn from the rppd mismatch coefficients for its width and length, and the decision error from the preamp and latch mismatch over G. A channel passes when every code lies within 0.5 local LSB of the gamma table and its offset at code 48 is at most 2 mV. The trim drift is the offset left at 80 C by a trim found at -30 C, with the trim step of each temperature from the same DC runs, for a 10 mV offset and for the model's 3-sigma offset.

.. model: begin

.. model: end

Core layout
-----------

The buffer and the trim DAC are drawn in Magic from the kit's device generators and abut as in the floorplan. The buffer occupies 150.7 x 136.7 um and the trim DAC 176.7 x 62.9 um. The n-pair and p-pair are common-centroid quads (ABBA over BAAB) with dummies, the fold sources are interdigitated on one gate line, and each trim weight is placed point-symmetric about the centre of the DAC array. Every group sits in its own tie ring. Both cells pass the kit's DRC and match their schematics in LVS, and every bench that holds them simulates their extraction (capacitance only).

.. figure:: core_layout.png

   The drawn core: buffer on the left, trim DAC on the right.

Calibration logic
-----------------

The logic (``rtl/nestap_cal.sv``) holds a 6-bit clock counter, a phase counter, the 5-bit trim register and the code multiplexer. Its outputs are registered, so no decode glitch reaches the analog switches. A self-checking SystemVerilog testbench drives it with a behavioural buffer and comparator over offsets across and beyond the trim range, several trim steps and offsets exactly on a decision threshold, and takes each expected trim from the model's search. A reset test in Icarus asserts RST_N at points through the whole search and counts unknown outputs. The logic is placed and routed with the kit's stock OpenROAD flow at a 1 MHz clock, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5% derate.

.. logic: begin

.. logic: end

Curves
------

.. figure:: transfer.png

   Output after calibration for all 64 codes at each corner, from the codes bench's DC sweep at the trim each corner found, and the code error in local LSB.

.. figure:: settling.png

   Full-scale step up and down into 30 pF at the corner with the longest settling time.

.. figure:: loop.png

   Buffer loop gain and phase with 30 pF at the corner and common-mode point of the smallest phase margin.

.. figure:: calibration.png

   One calibration: OUT minus VP and the trim code against time.

.. figure:: yield.png

   Offset at code 48 before and after calibration over the model's 2,000 samples.
