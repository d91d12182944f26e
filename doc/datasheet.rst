.. ============================================================================
.. datasheet.rst  Regata modulator datasheet
.. ============================================================================

==========================================================
Regata: second-order CT delta-sigma modulator with RC trim
==========================================================

1. Description
==============

Regata is a fully differential second-order continuous-time delta-sigma
modulator for one biopotential (ECG) channel on IHP SG13G2, built with the
1.2 V sg13_lv devices. It samples at 1.024 MHz and resolves a 4 kHz band
(OSR 128) for a full scale of ±0.8 V peak differential. The loop is a cascade
of two active-RC integrators with distributed feedback from a 1-bit NRZ
resistive DAC, quantized by a StrongARM comparator with an SR latch.

Both integrators carry one shared 5-bit capacitor trim, TRIM[4:0], which sets
C = C0 (0.70 + code 0.6/31) in steps of 1.94% of C0. The calibration logic
``regata_cal`` sets the code at start-up with a dithered linear search on the
bitstream alone, so the loop's RC products are tuned rather than scaled down
for margin.

2. Block diagram and ports
==========================

The analog top ``regata`` contains the blocks below. Every path is
differential.

.. code-block:: text

   INP,INN -- R1in --+-- C1 bank --+            +-- C2 bank --+
                     |   OTA1      |-- x1 -- R2a -+   OTA2     |-- x2 -- StrongARM -- SR -- BIT, BITB
   DAC1 ---- R1dac --+   + CMFB1   |   DAC2 - R2dac + CMFB2    |           ^ CLK             |
   DITHER -- R1x ----+ (search)        EXCITE - R2x (search)                                 |
   DAC switches to VREFP / VREFN <-----------------------------------------------------------+

   regata_cal:  clk, rst_n, start, bit_in  ->  trim[4:0], excite, dither, excite_en, done, status[1:0]

The analog top's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - Differential input, common mode 0.6 V ± 0.1 V, full scale ±0.8 V
       peak differential. Must be shorted at VCM while the search runs.
   * - CLK
     - in
     - 1.024 MHz clock, rising edge samples
   * - TRIM[4:0]
     - in
     - Capacitor trim code of both integrators, from ``regata_cal``
   * - EXCITE
     - in
     - fs/16 excitation into integrator 2 through R2x, from ``regata_cal``
   * - DITHER
     - in
     - Pseudo-random bit into integrator 1 through R1x (20 R1dac, 0.05 of
       DAC1's weight), from ``regata_cal``
   * - EXCITE_EN
     - in
     - Connects both calibration legs to the references. Low in normal
       operation, when both legs float
   * - VREFP, VREFN
     - in
     - DAC references, 1.0 V and 0.2 V
   * - IBIAS
     - in
     - 10 µA bias current into the chip
   * - BIT, BITB
     - out
     - Bitstream and its complement
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The calibration logic's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - The modulator's clock
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - start
     - in
     - Starts the search, sampled while idle
   * - bit_in
     - in
     - BIT from the modulator
   * - trim[4:0]
     - out
     - Applied code, the parameter START_CODE after reset
   * - excite, excite_en
     - out
     - Excitation square wave and its enable, low once done
   * - dither
     - out
     - One bit a clock from a 15-bit LFSR while the search runs, low once
       done
   * - done
     - out
     - High once the code is frozen
   * - status[1:0]
     - out
     - Exit taken, section 5

3. Operating conditions
=======================

The conditions under which every figure of this datasheet holds are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -10 C
     - 27 C
     - 70 C
   * - Clock
     -
     - 1.024 MHz
     -
   * - VREFP, VREFN
     -
     - 1.0 V, 0.2 V
     -
   * - VREFP, VREFN source impedance, each
     -
     -
     - 100 Ω
   * - Bias current
     -
     - 10 µA
     -

The references carry 9.4 µA of DC current each at tt (tracking record of
the CI run of commit 2204b84), almost all of it the DAC1 and DAC2 legs, and
each DAC transition draws about 162 fC from VREFP besides (a tracking run
on commit 136f531). Through 100 Ω the DC current shrinks the full scale by
1.9 mV (0.24%), which adds 0.12 %FS to the error at ±0.4 V, and the 1 pF
pad capacitance recovers from each transition with a time constant of
0.1 ns. The tracking bench drives
both references through 100 Ω, so ``function`` holds with the largest
impedance allowed. A reference source with more impedance needs its own
decoupling on the pins.

4. Performance
==============

Every figure below names the kind of netlist that made it. Transistor
figures come from integrator 1's drawn layout, extracted and reduced, with
every other block from its schematic netlist (junction areas and estimated
wire loads), and model figures from the loop model, whose parameters are
simulated on the same netlists at the same corner by the model bench. The
corners are tt (1.2 V, 27 C), slow_cold (ss devices, wcs passives, 1.08 V,
-10 C) and fast_hot (ff devices, bcs passives, 1.32 V, 70 C).

The rows of the specification are listed below, one column per corner. Two
figures in a cell are at -10 C and 70 C. Every figure comes from a
clean-clone CI run of commit 2204b84. The offset row is the sign-off's
mismatch run at tt. The residual RC error is taken against the nominal
products R1in C1 = T/k1 = 3.617 µs and R2a C2 = T/k2 = 2.441 µs
(k1 = 0.27, k2 = 0.40, clock period T = 976.5625 ns), which the design
values give at C = 0.967 C0.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 14 12

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Bitstream mean against DC input
     - ≤ 1.0 %FS
     - 0.298 %FS
     - 0.389 %FS
     - 0.008 %FS
     - transistors
   * - Power, analog blocks and DAC
     - ≤ 300 µW
     - 189.2 µW
     -
     -
     - transistors
   * - Input noise, 1 Hz to 4 kHz, estimate from .noise
     - ≤ 10 µVrms
     - 7.39 / 8.73
     - 7.73 / 9.12
     - 7.04 / 8.30
     - transistors
   * - OTA1 DC gain, loaded by integrator 2
     - ≥ 60 dB
     - 81.7 / 74.2
     - 81.5 / 74.4
     - 81.0 / 69.3
     - transistors
   * - OTA1 input offset sigma, 40 samples
     - ≤ 3 mV
     - 0.209 mV
     -
     -
     - transistors
   * - Integrator 1 phase margin, differential / CM
     - ≥ 60 / 45 deg
     - 106.2 / 63.1
     - 110.2 / 66.2
     - 92.7 / 59.0
     - transistors
   * - Integrator 2 phase margin, differential / CM
     - ≥ 60 / 45 deg
     - 94.1 / 88.0
     - 106.6 / 91.3
     - 86.9 / 84.9
     - transistors
   * - SNDR at -6 dBFS, 500 Hz, after calibration
     - ≥ 76 dB
     - 82.81 dB
     - 83.38 dB
     - 82.11 dB
     - model
   * - Residual RC error after calibration, either end
     - ± 4 %
     - -2.00 %
     - -1.43 %
     - +0.43 %
     - model
   * - Integrator 1 step per clock, model against transistors
     - ± 3 %
     - -0.20 %
     - +1.26 %
     - +0.11 %
     - model, transistors
   * - Calibration settled, either end (stretch)
     - ≤ 65536 clocks
     - 460802
     - 350210
     - 423938
     - model

5. Calibration
==============

5.1 Start-up sequence
---------------------

The search runs once after power-up. The steps below must be followed.

1. Apply VDD, the references, IBIAS and CLK, and hold rst_n low.
2. Short INP and INN together at VCM (0.6 V). The search reads only the
   bitstream, so any input is taken as RC error.
3. Release rst_n and pulse start for one clock. The logic drives EXCITE_EN
   high, EXCITE as a square wave at fs/16 and DITHER from its LFSR.
4. Wait for done. EXCITE_EN is then low, both calibration legs float, TRIM
   holds the frozen code and status tells which exit was taken.
5. Remove the input short.

5.2 Algorithm
-------------

The search is the block form of a dithered linear search. While it runs,
EXCITE is a square wave at fs/16 into integrator 2, and DITHER, one bit a
clock from a 15-bit LFSR (x^15 + x^14 + 1, reset to 1 at every start), drives
integrator 1 through R1x at 0.05 of DAC1's weight. The excitation sets the
band power, and the dither keeps the 1-bit loop from locking to it, so the
block power rises steadily with RC.

The applied code alternates between c + 1 and c - 1 in blocks, in the order
+, - in even pairs and -, + in odd pairs. Each block skips S clocks, passes
the ±1 bitstream through a second-order resonator at fs/16 with pole radius
1 - 2^-5, and sums the squared output over L clocks to give P. A block in
which BIT holds one value for more than 16 clocks counts as overloaded and
takes the largest P. With e = (P - Pnom)/2^E, the differences
e²(c + 1) - e²(c - 1) are summed over M pairs into Σ, and the code moves by
round(-Σ/T(c)), limited to ±4 codes and to the range 1 to 30. T scales with
the square of one code's share of RC,
T(c) = T0 (0.967/(0.70 + 0.6 c/31))², so that the step gain is the same at
both ends of the range. When both blocks of a pair overload, c steps up by
4 at once. The first act of the search clamps the start code into 1 to 30,
so that c - 1 and c + 1 always exist. The constants of the logic are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Constant
     - Value
     - Meaning
   * - S
     - 256 clocks
     - Skipped after each code change
   * - L
     - 2048 clocks
     - Summed into P
   * - M
     - 4 pairs
     - Summed into one decision
   * - E
     - 6
     - e = (P - Pnom)/2^E
   * - T0
     - 16283840
     - 2 (4M) (0.03 Pnom/2^E)², T at C = 0.967 C0
   * - U
     - 64
     - Decisions before the update-limit exit
   * - K
     - 8
     - Holds or clamps in a row before the held exit
   * - Pnom
     - 1521816
     - Nominal block power with the excitation and dither on, from the
       tt block figures

5.3 Timing and status
---------------------

One decision takes 2 M (S + L) = 18432 clocks (18 ms). The code freezes after three
reversals of direction in which the steps on both sides are single codes,
after K decisions in a row that hold or clamp, or after U decisions,
whichever comes first. A wide swing between two distant codes also
reverses, so it never counts toward the freeze, and no hold counts until
the code has moved once, so that a search that starts at the clamp on a
flat stretch cannot freeze there. The status codes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - status
     - Meaning
   * - 0
     - Idle or running
   * - 1
     - Settled, three single-code reversals
   * - 2
     - Update limit, U decisions
   * - 3
     - Held, K holds or clamps in a row after the first move

6. Power, noise and area
========================

The analog blocks and the DAC draw 189.2 µW at tt (whole-modulator tracking
run, integrator 1 extracted). Integrator 1's input-referred noise from 1 Hz
to 4 kHz is at most 9.12 µVrms, at slow_cold and 70 C, on the extracted
netlist. This is an
estimate from .noise, because ngspice has no periodic noise analysis. The
areas are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Block
     - Area
   * - Integrator 1, drawn (OTA1, CMFB1, R1in, R1dac, R1x, both banks)
     - 0.509 mm²
   * - regata_cal, routed (5903 cells)
     - 64676 µm²

.. figure:: integrator1_layout.png

   Integrator 1 layout.

7. Calibration logic implementation
===================================

``regata_cal`` goes through the stock OpenROAD flow for ihp-sg13g2 with a
1.024 MHz clock. OpenSTA then times it at the slow (1.08 V, 125 C) and the
fast (1.32 V, -40 C) Liberty corner, each alone, with a 5% derate. The
results of the CI run of commit 2204b84 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack
     - 776.6 ns
     - 779.2 ns
   * - Worst hold slack
     - 0.369 ns
     - 0.127 ns
   * - Detailed-route violations
     - 0
     -

8. Items not met
================

The items below are not met, and each stays listed in ``signoff/pending``
with its reason.

* The block power is not monotonic over the whole applied span at tt and
  fast_hot (a peak of 1.03 Pnom at code 3 at fast_hot), and 8.0% of the
  search decisions step away from the crossing, against 0.1%. All 240
  searches of the study still freeze within ±4%.
* On transistors at tt the block power lies 9% (code 10) and 2% (code 18)
  above the model's, from two blocks a code.
* When both calibration legs float at done, x1 moves by 1.2 to 1.5 times
  one code's change of the DAC1 step per clock.
* At fast_hot the transistor loop at codes 0 and 2 never makes a bit run
  longer than 8 clocks, so the overload rule of the search never fires
  there.
* Two crossings at 1.08 V and 70 C with bcs passives (ss and ff devices)
  hold the lowest integrator 1 CM margin and OTA1 gain of every corner
  run, and should join the locked corners.
* Calibration does not settle within 65536 clocks, the stretch figure.

9. Plots
========

The plots below are written by ``scripts/plots.py`` (``make plots``) from
the model bench at every corner. These were drawn from the model bench's
runs in the CI run of commit 2204b84.

.. figure:: spectrum.png

   Output spectrum at -6 dBFS and 500 Hz, tt, model, at the code that the
   search from code 0 left.

.. figure:: sndr_level.png

   SNDR against input level at 500 Hz, tt, model, at the same code.

.. figure:: trim_search.png

   Applied trim code against clocks from both ends, at every corner, model,
   with each corner's code of nominal RC and its ±4% band.
