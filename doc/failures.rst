.. ============================================================================
.. failures.rst  Design failures met, with cause and fix
.. ============================================================================

=========================
Regata design failures
=========================

Each note gives what failed, its cause and the fix. Figures name the bench and
corner that made them.

1. Circuits
===========

1.1 OTA1 gain short with a plain input pair
   A long sg13_lv NMOS has an intrinsic gain of only 30 to 60, even at
   L = 8 um, so a plain first stage gave about 60 dB. The first stage is now
   cascoded, with the cascode gate held one VSG above the tail by a PMOS
   follower. A two-diode stack did not track and put the input pair in
   triode at fast_hot.

1.2 CMFB1 phase margin of 27 degrees
   The large first-stage load gates put a pole near 150 kHz on the CMFB diode
   node. A smaller error-amplifier gm and a capacitive divider on the sense
   node moved the CM crossover to about 210 kHz, below that pole
   (``stability1``: 64.6 degrees at tt).

1.3 CMFB1 common-mode error of 28 mV
   The error amplifier's tail mirrored the main tail through devices of other
   finger widths, a 25% current error. Equal finger widths in the mirror
   removed it.

1.4 Trim switches weak at slow_cold
   The switches sit at the summing node near 0.6 V, so at 1.08 V their gates
   have only 0.48 V of drive and Ron rose 5.7 times over its tt value.
   Integrator 2's transmission gates were widened 8 to 9 times over a tt
   estimate (Ron Cu 0.95 ns at slow_cold). Integrator 1's reach 2.7 ns against
   the 1 ns aim. Widening them 2.7 times would add as much junction
   capacitance to the summing nodes, so they were kept. The series
   resistance only delays the charge by a few nanoseconds within each
   clock, and ``make step-ideal`` shows it. With every transmission gate of
   integrator 1's bank replaced by a 1 Ohm switch, x1's step at slow_cold
   moves by less than 0.01% at codes 16 and 31.

1.5 Comparator decided toward its previous state
   The NAND SR latch sat directly on the StrongARM outputs and loaded them
   unequally according to its held state, so a 10 uV input was decided the
   wrong way. An inverter pair on each side now isolates the latch.

1.6 Comparator delay change with overdrive at slow_cold
   At 1.08 V and -10 C both latch outputs fall together to about 0.54 V,
   where the PMOS pair is barely on, and regeneration slows. Wider latch
   devices took the change between 100 mV and 1 mV from 0.416 ns to 0.301 ns
   (``loop_delay`` at slow_cold), just above the 0.3 ns target. A double-tail
   latch is the next step.

1.7 OTA1's common mode recovered slowly
   CMFB1 sensed the outputs through rhigh resistors of about 3 MOhm each and
   divided the sensed common mode by 4 at high frequency with a 25 pF
   capacitor to ground, for the CM loop's margin. The divider was resistive
   at low frequency and capacitive at high frequency, so the CM loop held a
   slow pole-zero pair near 4 and 20 kHz. After both outputs had been held
   at a rail, the common mode took 28 us to come back within 10 mV at
   slow_cold (``cm_recovery``), and close to 100 us from a failed operating
   point. A resistor from the sense node to vcm now makes the divider the
   same 1 to 4 at every frequency, with the sense and divider capacitors
   scaled down 4 times in area to keep the time constants equal. Recovery
   takes 4.2 us from either rail at slow_cold and the CM margin rose to
   61.8 degrees at fast_hot.

1.8 CMFB1 offset multiplied by its divider
   Dividing the sensed common mode by 4 at DC also multiplies the error
   amplifier's offset by 4. With the 4 um by 1 um error pair the output
   common mode sat 17 mV high at slow_cold, and 2 of the 40 mismatch samples
   of ``ota_offset`` left it more than 50 mV from vcm, so that bench gave no
   figure for them. The error pair is now 32 um by 2 um. W/L of 16 lowers its
   VGS and keeps the tail mirror saturated, which removed most of the
   systematic part, and the larger area cuts the random part. Over the 40
   samples at tt the output common mode is 8.8 mV high with a sigma of
   5.3 mV.

2. Benches and simulation
=========================

2.1 Second operating point under the DC fixture
   The 1 TH fixture ties the input common mode to the output common mode,
   which gives a second solution with the outputs near ground and the input
   pair cut off. ngspice found it at slow_cold with code 31 even with
   ``.nodeset``. Driving the trim pins through 1 kOhm, as a logic output
   would, made the solve converge, and each bench presets its figures so
   that a failed solve prints none.

2.2 Step bench held the wrong common mode
   With the 1 TH fixture in a transient, the inductors kept the operating
   point's DAC current for the whole run and pulled the summing nodes to
   0.77 V. The step bench now uses a 1 GOhm leak across each bank, which
   moves the step by less than 0.01%.

2.3 Step read short at the clock edges
   OTA1's finite bandwidth delays x1 by tens of nanoseconds, so a triangle
   sampled at the clock edges read 16% short. The bit now holds for two
   clocks and the step is read from one clock of steady ramp.

2.4 Transient ran twice
   A ``.meas`` card in a deck with a ``.control`` block makes batch ngspice
   repeat the whole analysis after the control block. Every transient bench
   measures inside the control block instead.

2.5 Tracking bench stops with "timestep too small"
   The whole modulator stops at a rising clock edge, with the clock pin near
   0.3 V, and ngspice names a bench-driven pin (ibias, trim0, inp, vrefp).
   Under gear or trapezoidal integration at reltol 1e-3 the stop came between
   21 and 330 us of the 1.708 ms run. A 10 Ohm and 1 nF reference network,
   rshunt, a looser abstol, itl4 = 100, KLU and a resistive bias source each
   moved the stop without removing it. Pad capacitance of 1 pF on every pin
   and gear at reltol 1e-4 carried the run furthest, but slow_cold still
   stops at 1.033 ms and fast_hot at 1.114 ms. The cause is not found, so the
   function row stays pending at those corners.

2.6 Tracking bench CPU time
   The whole modulator took about 80 CPU-minutes at tt for the 1748 clocks
   of the tracking run at reltol 1e-4, against a plan of 8 CPU-minutes a
   corner. Device evaluation is 90% of it and the
   trim banks hold 40% of the transistors. At reltol 1e-3 the run is twice
   as fast but stops early (2.5). Sharing the trim inverters between the two
   sides of a bank and making the off switches single NMOS devices would
   remove about 60 of the 290 transistors.

2.7 Complete tracking run printed no figure
   The guard that keeps a stopped run from printing compared the last time
   point with the close of the last window exactly. The two differ by
   rounding, so the complete run at tt printed nothing. The guard now allows
   1 ns.

2.8 Smaller traps
   A cap_cmim's w and l are in metres (``w=16.28`` is 16 m). rppd reads 1.2%
   below the symbol's value formula, so lengths were set from an operating
   point. ``cph()`` can return a phase 360 degrees high, so the crossing phase
   is folded into (-360, 0]. With resistive inputs the loop gain also crosses
   unity near 150 Hz, so the crossing is taken at its last fall. A unit after
   an exponent (``1.076e+04n``) is dropped in a control-block measure. ``>``
   in a control-block ``let`` is a redirect, so ``gt`` is used. A ``save`` of
   chosen nodes leaves ``.noise`` with no data.
