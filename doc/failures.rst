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
   moves by less than 0.01% at codes 16 and 31. They were widened later with
   the off switches (1.9).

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

1.9 Trim-bank off plates followed the output at slow_cold
   One 0.5/0.13 um NMOS parked every off bit's switched plate at vcmt,
   whatever the bit's size, with about 0.48 V of gate drive at 1.08 V. With
   one integrator 1 bank at code 0, its output swinging 0.6 V ± 0.32 V at
   2 kHz and the summing node held at 0.6 V, bit 4's off plate swung from
   0.544 to 0.997 V at slow_cold (``make off-plates``, 2 ms), 397 mV from
   vcm. C(code) then gains the off plates' parasitics at one corner only,
   and a bit that turns on dumps its plate's charge on the summing node.
   The 6-clock step deck hid it, because its plates start at vcmt. Every off
   switch is now a transmission gate of two 0.5/1 um devices, in both
   integrators, and the worst off plate stays within 2.7 mV of vcm at
   slow_cold. A single device sized with its bit loaded OTA1 with the off
   units and took integrator 1's phase margin at fast_hot from 85.9 to
   74.0 degrees, so it was not kept. Integrator 1's on switches grew from
   8/16 um to 22/44 um a unit at the same time, which takes Ron Cu at
   slow_cold from 2.96 to 0.81 ns, below T/1000.

1.10 Dither leg moves x1 when it floats
   When EXCITE_EN falls, the dither leg floats with its switch node at
   VREFP or VREFN, and R1x's own capacitance and the switch node discharge
   through R1x into the summing node. ``make legs`` gives a differential x1
   step of +5.49, +5.97 and +4.90 mV at tt, slow_cold and fast_hot, against
   one code's change of the DAC1 step per clock of 4.21, 4.95 and 3.45 mV.
   Connecting the legs moves x1 by 0.71 to 0.76 mV. The step falls when
   done rises, after the last block, so no block of the search reads it,
   and the loop absorbs it within a few clocks. A scratch copy that parked
   the disabled leg at vcm gave 0.72 mV at tt, but it keeps R1x on the
   summing node in normal operation, which adds its noise and raises OTA1's
   noise gain from 2.0 to 2.05, so the leg still floats. The figure stays listed
   in ``signoff/pending``.

1.11 OTA1's cascode bias tracked PMOS against NMOS
   The cascode gate was a PMOS follower (MF) one VSG above the tail, so the
   input pair's VDS was VSG(MF) - VGS(M2) and moved with the skew of the
   two device types. At ±0.64 V of output the cascode sat 38 mV into
   triode at fs, 1.08 V, -10 C, and the pair 9 and 18 mV into triode at sf
   cold and sf hot (``benches/headroom1.sp``). The cascode gate now comes
   from MR, an NMOS diode on the tail, which makes the pair's VDS the
   difference of two NMOS gate voltages. MR's 10 uA joins the tail, so MT
   grew to 30 uA and the pair keeps its 20 uA. M6 grew from 60 to 80 um to
   leave o1 some 10 mV more. Every locked corner and skew crossing then
   keeps the pair and cascodes at least 15 mV in saturation (``make
   crossings`` on commit d28c57b).

1.12 CMFB1 phase margin fell with the cmfb1 mirror in triode
   With MR, the cmfb1 mirror current sets the pair's share of the tail. At
   1.08 V and 70 C that mirror output sat 62 to 78 mV into triode, so its
   current followed the tail voltage and put a low-frequency doublet into
   the common-mode loop. int1_cm_pm fell to 38.0 deg at ss, bcs, 1.08 V,
   70 C and 42.7 deg at ff, bcs, 1.08 V, 70 C (``make crossings`` on commit
   1199fb7). A 1.5 pF bypass on cmfb1 did not help. The bias block's five
   PMOS mirror devices went from W/L 4 to 16 (64/4 um), which restored
   54.8 and 57.2 deg (commit d28c57b). Those two crossings stay the worst
   of every corner run and are listed in ``signoff/pending``.

2. Benches and simulation
=========================

2.1 Second operating point under the DC fixture
   The 1 TH fixture tied each output of OTA1 to its own summing node, which
   ties the input common mode to the output common mode and gives a second
   solution with both outputs near ground and the input pair cut off.
   ngspice found it at slow_cold with code 31, and later for one of the 40
   mismatch samples of ``ota_offset`` at slow_cold, which then gave no
   figure. The fixture now closes integrator 1 differentially: one inductor
   holds the output difference equal to the summing-node difference and its
   current enters the summing nodes in opposite senses, so their common mode
   stays where the input resistors put it. This change, with reltol 1e-3,
   also let the extracted integrator 1 reach its operating point at -10 C
   in ``noise``. The sample that still failed on the extracted netlist is
   described in 2.10.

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
   The whole modulator stops at a rising clock edge, and ngspice names
   whichever node comes first in its order (ibias, clk, inp or trim0), so
   the name tells nothing. With ``set ngdebug`` every reproduced stop shows a
   NaN node voltage. The comparator with its two clock inverters alone
   reproduces it, and neither the trim banks, the pad capacitors nor the
   bias source is involved. The stop comes while the StrongARM decides,
   when one Newton solve must cover the regeneration. The kit's PSP103 has
   no voltage limiting, so an iterate can run far outside the rails, and a
   NaN from it is kept when ngspice retries with shorter steps. Three
   attempts are recorded:

   1. Integration method, reltol, rshunt, abstol, itl4, KLU, pad
      capacitance and a Norton bias source moved the stop but never removed
      it.
   2. The logic-driven pins (TRIM, EXCITE, EXCITE_EN) now come from kit
      buffer cells with no pad capacitance, as the calibration logic drives
      them on chip. The stops stayed.
   3. The clock's 1 ns edges carry a vertex every 0.25 ns or 0.1 ns, so that
      every vertex is a breakpoint and no step spans the decision. With
      0.1 ns vertices and reltol 1e-3 the run at tt completes (0.0075 %FS),
      while slow_cold stops at 1.281 ms and fast_hot at 1.142 ms. With
      0.25 ns vertices at reltol 1e-4, fast_hot stopped at 0.315 ms.

   The committed bench is the third attempt with 0.1 ns vertices at reltol
   1e-3. ``function`` stays pending at slow_cold and fast_hot.

   The extracted integrator 1 moved the stop to tt as well: the tracking run
   stopped at 1.441 ms after 4018 s of CPU time (a run of an earlier session
   whose commit was not recorded), so ``signoff/regata.toml`` kept
   integrator 1's schematic until the restart below.

   A later bisect ran the comparator alone at fast_hot, with a 2 mV sine
   between its inputs, an ideal 1 ns clock edge and reltol 1e-3, for
   2 ms (about 2046 clocks). Each stop below comes at a clock edge.

   ======================================================  ===============
   Comparator variant                                       Stop
   ======================================================  ===============
   As drawn                                                 111.4 us
   SR latch and its buffers left out                        897.5 us
   Clock inverters left out (clock on the tail directly)    504.9 us
   Both left out                                            none in 2 ms
   As drawn, 2 fF on the clock inverters' middle node       none in 2 ms
   As drawn, 1 to 2 fF on ten nodes with no capacitor       1.092 ms
   As drawn, backward Euler (maxord 1)                      4.4 us
   As drawn, gmin 1e-15 / vntol 1e-5                        111.4 / 886.8 us
   As drawn, clock from a tanh of a sine (no breakpoints)   14.7 us (slow_cold), 88.9 us (tt), 249.1 us
   ======================================================  ===============

   Every part can be the one that fails, and a change of a femtofarad
   moves the stop by hundreds of clocks, so none of these is a cure. A
   clock with no breakpoints stops sooner, at every corner, in the middle
   of a rising edge, so the breakpoints are not the cause either, while
   backward Euler makes it far worse. The whole-modulator runs of
   ``make swing-run`` (slow_cold) and ``make overload-run`` (fast_hot,
   code 2) stopped the same way at 1.431 ms and 0.986 ms.

   The cause was then found with a probe around the kit's PSP103
   evaluation, outside the project, that logs the terminal voltages each
   device is given and flags any current or charge that is not finite. The
   probe changes no value, and the runs stop at the same instants with it.
   The accepted solution before each stop is sound, and the NaN is made
   inside the step that fails:

   - At fast_hot (stop at 111.375 us) the last accepted point is 0.3 ns into
     the rising edge, and the failing step is 0.4 ns long, where the edges
     before it took 0.15 ns from the same point. In its first iterations
     the clock inverter's output clkb falls to -0.54 V against a solution
     near 0.16 V, the buffered clock rises to 1.56 V, the tail falls to
     -1.2 V and xn and xp to -5.5 V. The latch then swings wider at every
     iteration, to 1e7 V by about the 35th, where PSP103 returns NaN.
   - At slow_cold (stop at 1.68657 ms) the failing step is 0.11 ns long and
     starts 1.25 ns after the edge, while ln and lp regenerate (0.71 and
     0.33 V). The iterates ring between -4 and +4 V for ten iterations,
     jump to kilovolts in the SR latch at the eleventh and are NaN by the
     twentieth.

   ngspice then cuts the step by 8 and retries, but it starts every retry
   from the last iterate of the failed one. The built-in models predict
   their terminal voltages from their own stored state at the first
   iteration of a step, while an OSDI model reads them from that iterate,
   so every retry is NaN from its first iteration until the step reaches
   6e-20 s. A Newton failure is therefore fatal once its iterate is NaN,
   and the rate of such failures is what moves with every change in the
   table. PSP103 as
   compiled uses no ``$limit`` or ``limexp``, and it puts a fixed 1e-15 S
   between its internal drain and source in place of the simulator's gmin,
   so neither gmin nor itl4 (which ngspice raises to 100 in any case) can
   hold it back. ngspice has no option that restores the last accepted
   solution before a retry. In an operating point, a device with drain and
   source held at exactly the same voltage, at zero and at full gate drive,
   gives finite results, so the NaN does not come from an exact singular
   point of the model.

   The whole modulator fails the same way. In its tracking run at fast_hot
   with chgtol 1e-16 (stop at 0.296 ms, table below), the first NaN comes
   from the NMOS of the comparator's buffer on ln, given a drain iterate of
   -3.4e9 V, in a step that ends 5 ns after a rising edge. The committed
   bench at slow_cold stops at 1.28148 ms with the probe, as without it,
   in a step that also ends 5 ns after a rising edge. There the first NaN
   comes from a PMOS of integrator 2's OTA, given a drain iterate of
   2.3e7 V.

   Options and bench changes that shorten the steps at the decision were
   then run on the comparator alone for 2 ms, with the results below
   ("none" is a complete run, and an empty cell was not run).

   ==============================================  ==========  ==========  ==========
   Comparator alone                                fast_hot    tt          slow_cold
   ==============================================  ==========  ==========  ==========
   Ideal 1 ns edge, as in the table above          111.375 us  345.750 us  1.68657 ms
   Ideal edge, trtol 1                             1.957 ms
   Ideal edge, chgtol 1e-16                        none        1.939 ms    none
   0.1 ns vertices on both edges                   none        none        none
   The same, on to 2 ns after the rising edge      none        none        none
   ==============================================  ==========  ==========  ==========

   On the whole modulator the same changes only move the stop, as the
   table below shows. The first row repeats the third attempt above, and
   each other row is ``signoff sim`` of ``signoff/regata.toml`` at c1ea418
   with the one change named.

   ==============================================  ==========  ==========
   Tracking bench                                  fast_hot    slow_cold
   ==============================================  ==========  ==========
   As committed (0.1 ns vertices on both edges)    1.142 ms    1.281 ms
   The same, on to 2 ns after the rising edge                  0.346 ms
   chgtol 1e-16                                    0.296 ms    1.326 ms
   ==============================================  ==========  ==========

   A cure needs either voltage limiting in the compiled PSP103 or an
   ngspice that restarts a failed step from the last accepted solution,
   and neither is the project's to change.

   The cause was then read in ngspice 45's source. After a failed step
   ``DCtran`` cuts the step and restores nothing, ``NIiter`` leaves its last
   iterate in ``CKTrhsOld``, and ``OSDIload`` reads the OSDI device's terminal
   voltages from ``CKTrhsOld`` in every mode, while the kit's PSP103 has no
   ``$limit`` and its compiled model exports no limiting table. One NaN
   iterate therefore makes every retry NaN. No option of ngspice 45
   restores the last accepted solution.

   The fix is in the bench. ``scripts/tracking.py`` runs each DC level of
   ``benches/tracking.sp`` as its own run from power-up, and after a
   "timestep too small" stop it restarts the level from the accepted point
   nearest the middle of the last low clock phase before the stop. Every
   named node gets an ``.ic`` (no ``uic``, so the operating point solves the
   devices' inner nodes), and every PWL time and the stop time are shifted
   by the restart time. A plain restart met the same NaN at the same instant
   in 9 of 12 tries at fast_hot, because the breakpoints of every clock
   edge bring the time steps back to the same sequence within a clock. The
   clock edges within one period of the stop therefore get a vertex every
   0.1 ns on the same straight line (every 25 ps if the same clock stops
   again, one clock further back), which leaves the waveform as it was and
   moves only the steps. With that, every level at fast_hot completed, with
   4, 0 and 2 restarts (``signoff sim signoff/regata.toml tracking --corner
   fast_hot`` on commit 786e85e, extracted integrator 1), and slow_cold and
   tt ran without a stop. After ten restarts a level prints no figure.

2.6 Tracking bench CPU time
   The whole modulator took about 80 CPU-minutes at tt at reltol 1e-4.
   Device evaluation was 90% of it, and the trim banks held 140 of the 290
   transistors. One inverter per trim bit now serves all four banks and
   each idle plate is held by one small NMOS, which removed 70 of them. At
   reltol 1e-3 with the clock vertices of 2.5 the run at tt takes 1492 s of
   CPU time (ngspice ``rusage``, 3.5 Newton iterations a timepoint), against
   an aim of 20 minutes. Two further cuts were run at tt on scratch copies of
   cd65f24, each beside seven other simulations on the 8 cores:

   1. The falling clock edge drawn as a plain 1 ns ramp, with the 0.1 ns
      vertices kept on the rising edge only. Accepted timepoints fell from
      292881 to 235479, but Newton iterations rose to 4.1 a timepoint and
      the run took 1638 s. The bit mean at +0.4 V moved to 0.5038
      (0.38 %FS), almost all of it the window truncation term (0.42 %FS).
   2. The same with the largest step raised from 50 ns to 100 ns. The run
      stopped with "timestep too small" at 1.646 ms, at tt.

   Neither cut is kept. The vertices and the 50 ns step stay as in 2.5.

   With integrator 1 extracted one instance a finger, the first 30 us of
   the deck took 65 s of CPU time on CI's stock ngspice, about 60
   CPU-minutes a corner. Four cuts then brought the bench within its
   30 CPU-minutes a corner:

   1. KLU. Sparse spent 205 of 251 s factoring the extracted cell's wiring
      capacitance, and KLU took 26 s for the same 30 us. On CI's stock build
      KLU also runs about as fast as the design machine's build.
   2. The extracted netlist reduced by ``layout/merge.py``: fingers merged
      into one instance with ``m``, resistor segments joined into sections,
      floating fill nets folded and shorted dummies dropped (14 s for the same
      30 us, against 13 s for the schematic, on the design machine's build).
   3. Clock edges of 2 ns with a vertex at start, middle and end, in place
      of 1 ns edges with a vertex every 0.1 ns. Newton iterations fell by a
      fifth (275000 against 358000 for the middle level at tt on the
      schematic netlists), and the
      latch-in-reset count stayed 0. Stops became more frequent at
      fast_hot, which the restart of 2.5 absorbs.
   4. The three levels as three runs side by side, and the bench's static
      logic inputs from sources behind 1 kOhm in place of eight buffer cells.

   The CI run of commit 2204b84 gave 23.4, 25.3 and 24.5 CPU-minutes at
   tt, slow_cold and fast_hot (``cpu_min``, the ngspice runs' ``getrusage``).

2.7 Complete tracking run printed no figure
   The guard that keeps a stopped run from printing compared the last time
   point with the close of the last window exactly. The two differ by
   rounding, so the complete run at tt printed nothing. The guard now allows
   1 ns.

2.8 OTA1 gain read with integrator 2 floating
   ``ota_gain`` read OTA1's gain at 1 Hz, where integrator 2's 1 TH fixture
   is open and C2 is about 8 GOhm, so OTA2 did not hold its summing node.
   R2a then loaded OTA1 through the DAC and excitation resistors instead of
   into a virtual ground, and the row read about 5 dB high (76.1 against
   70.6 dB at fast_hot, 70 C). The slope of a DC sweep with integrator 2
   closed, taken by the model's block run, showed the difference. The bench
   now drops integrator 2's fixture to 1 H for the AC run only. The row
   still holds with 70.6 dB at fast_hot.

2.9 Smaller traps
   A cap_cmim's w and l are in metres (``w=16.28`` is 16 m). rppd reads 1.2%
   below the symbol's value formula, so lengths were set from an operating
   point. ``cph()`` can return a phase 360 degrees high, so the crossing phase
   is folded into (-360, 0]. With resistive inputs the loop gain also crosses
   unity near 150 Hz, so the crossing is taken at its last fall. A unit after
   an exponent (``1.076e+04n``) is dropped in a control-block measure. ``>``
   in a control-block ``let`` is a redirect, so ``gt`` is used. A ``save`` of
   chosen nodes leaves ``.noise`` with no data.

2.10 Nodeset opened OTA1's loops
   On the extracted integrator 1, sample 24 of ``ota_offset`` at slow_cold
   gave no figure. Gmin and source stepping failed, and the transient
   operating point that ngspice fell back to left the outputs at 0.713 V and
   the summing nodes at 0.439 V. The DC fixture still set a nodeset of vcm
   on the outputs and summing nodes, written for the fixture of 2.1. ngspice
   holds such nodes at their values through its first solve, which opens
   both the differential and the common-mode loop of OTA1. Held that way by
   sources, the sample's first-stage outputs fell to 0.348 V, 5 mV above the
   cascode sources and 16 mV above the tail (0.631 V at the true operating
   point), so the input pair and cascodes sat in deep triode and the
   second-stage PMOS were driven fully on. The solve did not come back from
   there, while the same sample without the nodeset solved at once. The
   differential fixture needs no nodeset, so it was removed, from the
   model's OTA1 deck as well. Sample 24 now reaches its operating point by
   gmin stepping with an offset of 0.12 mV, and all 40 samples give a figure
   at tt, slow_cold and fast_hot.

2.11 Tracking run at tt stopped after the off switches changed
   With the transmission-gate off switches of 1.9 the tracking bench at tt
   stopped with "timestep too small" at 1.57055 ms, 3 ns after a rising
   clock edge, where it had completed before. The clock was a repeating PWL,
   whose vertices ngspice drops from the breakpoints in some periods, so a
   time step can span the comparator's decision (2.5). The clock is now
   written out vertex by vertex for the whole run by ``scripts/clock.py``,
   which ``make netlists`` runs, and the same netlists complete at tt with
   0.294 %FS and 184.97 uW (``signoff sim signoff/regata.toml tracking
   --corner tt`` on the tree of commit 5bd6e00).

2.12 Integrator 2 step read 12% low with x1 from integrator 1
   When ``benches/model/step2.sp`` was changed to drive x1 from integrator 1
   itself instead of ideal sources, its first pattern let x1 ramp through
   the measurement windows, and OTA2's lag entered the figure: k2 at code 0
   read 0.466 against 0.532 at tt. x1 now alternates so that it has the
   same value at both ends of each window, and k2 agrees with the ideal
   drive within 0.01% (0.532343, 0.373218 and 0.291471 against 0.532386,
   0.373231 and 0.291500 at codes 0, 16 and 31, model bench at tt on the
   side-branch commit 1c7403e).

2.13 Latch check read the latch half a nanosecond late
   The tracking bench counts the clocks in which the SR latch changes
   while the StrongARM is in reset, and its first version counted 69 to 96
   of 586 clocks at tt, with the clock of 0.1 ns vertices as well. It took
   the times of the buffered clock's crossings from ``meas`` and passed them
   back through ``$&``, which prints six digits, so at about 100 us a time
   moved by up to 0.5 ns and often landed after the decision. The latch is
   now read with ``find ... when`` at the crossing itself, and the same
   records give 0 at tt and fast_hot.

3. Model and calibration
========================

3.1 Trim search misses the crossing
   The search settles far from nominal RC from one end at every corner, so
   ``rc_residual`` is not met, and at fast_hot ``sndr`` is not met at the
   code that it leaves.
   A scan of the model's mean block power against code (8 seeds, three
   blocks a code, L = 4096, tt and slow_cold block figures) shows the
   cause. P rises from code 1 to 29 by about 2.5% a code on average, but it
   is flat from code 5 to 9 at tt and falls between codes 19 and 21 at
   slow_cold, and its scatter from block to block is 1 to 10% of P. Where P
   is flat or falls, the dither correlation points the wrong way and three
   reversals freeze the code there. The square-wave excitation at fs/16
   does not dominate the band power, so idle patterns of the 1-bit loop
   still set its shape. Four attempts are recorded, each from codes 0 and
   31 in the model bench:

   1. S = 512, L = 4096, M = 8, threshold 2^23, with Pnom from the stand-in
      tt figures (2816557). tt: code 4 (-20.4%) and 15 (+1.5%). slow_cold:
      code 7 (+2.9%) and held at 30 (+58.7%), where the scatter makes half
      of the decisions try to step up against the clamp.
   2. The same constants with Pnom from the tt block figures (2690851). tt:
      code 4 (-20.4%) and 14 (-0.5%). slow_cold: code 3 (-6.7%) and held at
      30 (+58.7%). SNDR after calibration is 50.2 dB at tt at code 4, where
      x1 reaches the end of OTA1's measured static table and the model
      clips it, and 82.2 dB at slow_cold.
   3. S = 256, L = 2048, M = 4, threshold 2^20, Pnom 1350295 from the tt
      block figures, chosen so that the model bench stays within a few
      CPU-minutes a corner. At fast_hot the searches of attempt 2 had taken
      more than 25 CPU-minutes and 2.3 GB. CI run of commit 93dbf79, from
      code 0 and code 31: tt codes 11 and 12 (-6.4% and -4.4%), slow_cold
      codes 4 and 30 (-4.3% and +58.7%), fast_hot codes 3 and 25 (-36.6%
      and -0.8%). SNDR after calibration is 83.0, 81.9 and 33.7 dB.
   4. The band power is replaced by a synchronous demodulation of the
      bitstream at the excitation phase. Each block sums b(n) w(p) over L
      clocks, with b = ±1 and weights 3, 4, 4, 3, 2, 1, -1, -2 for phases
      0 to 7 of the excitation (4 cos(2π(p - 1.5)/16), rounded), negated
      for phases 8 to 15. The error of a block is m - mnom, the errors of
      both dither sides are summed over M pairs, and a positive sum steps
      the code down. A bit run over 16 clocks or a measure at or above
      the lock limit 4422 (2.5 mnom) makes a block overloaded, and an
      overloaded block adds the lowest error that a block can give. S =
      256, L = 2048, M = 4, threshold 0, and mnom = 1769 from the tt block
      figures. The model bench at commit 577cef6 gives, from code 0 and
      code 31, tt codes 14 and 13 (-0.5% and -2.5%), slow_cold codes 5 and
      5 (-1.9%) and fast_hot codes 25 and 23 (-0.8% and -4.0%), so
      ``rc_residual`` is met at tt and slow_cold and missed at fast_hot
      (-4.025%). SNDR after calibration is 83.2, 82.4 and 83.4 dB, and
      ``settle_clocks`` is 497666, 534530 and 589826.
      ``make search-study`` at the same commit (report in
      ``studies/search_study_demodulated.txt``) finds the mean measure
      monotonic in RC at every corner, with mnom crossings at codes 13.92,
      5.81 and 25.02 against nominal RC at 14.23, 5.78 and 25.47. The low
      codes no longer trap the search, because the measure at tt codes 0
      to 3 stays below mnom (0.86 to 0.94 of it) and the few locked blocks
      at code 0 count as overload. Still, 2.00% of the decisions step
      away from the crossing (181 of 9072), 149 of them within three codes
      of it, and 20-seed searches freeze up to +5.5%, +5.3% and +5.7% RC
      from code 0 and up to +7.5%, +7.7% and +7.4% from code 31 at tt,
      slow_cold and fast_hot (13 to 18 of each 20 within ±4%). An input
      offset of either sign moves the crossing down, by 1.6 codes at
      ±9 mV and by 2.1 codes at ±18 mV. The scatter near the crossing is
      likely the idle pattern of the loop, which can lock to the
      excitation and then holds its part of the measure over many blocks
      instead of averaging away. The search is unchanged.

   The next step is an error measure that the idle pattern cannot hold
   over a decision, for example a dither of the excitation's phase from
   block to block, or a longer decision near the crossing.

3.2 The loop model clipped x1 where OTA1 is still linear
   OTA1's static transfer was swept over ±0.6 V of differential output
   (±0.3 V per side), and the model clips x1 at the ends of that table. The
   transistors stay linear far beyond it: at tt the input error is 0.3 mV
   at 1.1 V of x1. With the excitation on, x1 reached the clip within 24
   blocks even at nominal RC, so codes with RC below nominal clipped in the
   model long before they would in the circuit, and Pnom taken from the
   clipped model was 8.4% low (1350295 against 1474635). The sweep now
   drives both outputs into their rails (x1 less the input error from -1.7
   to +1.7 V, 69 points), and the model uses the whole table. x1 saturates
   at ±1.18 V at tt, ±0.94 to ±1.06 V at slow_cold and ±1.29 V at
   fast_hot (model bench runs of commit 2516bd5), and Pnom was generated
   again from the tt figures.

3.3 Block power folds where OTA1 reaches its rails
   With OTA1's table from rail to rail and Pnom 1474635, ``make
   search-study`` (report in ``studies/search_study.txt``) gives mean P/Pnom
   of 0.70 at code 4 (-20.4% RC) at tt, but 1.02, 1.31, 1.35 and 2.00 at
   codes 3 to 0, where x1 peaks at 1.14 to 1.18 V, OTA1's saturated output.
   No block there holds one bit value for more than 8 clocks, so the
   overload rule of the search never fires, and P crosses Pnom a second
   time near code 3. Eleven of the 20 searches from code 0 at tt freeze at
   codes 1 to 3. The search is unchanged; a rule that reads OTA1's
   saturation, or a larger excitation that keeps P rising, is the next
   step.

3.4 Block power locked to the excitation, and a false crossing at fast_hot
   With the input shorted and the period-16 excitation, the 1-bit loop
   locks to the excitation, so mean P against code is a staircase with
   flats and folds near both ends of the range, and block scatter of 3 to
   13% of P holds over many blocks instead of averaging away. That is the
   common cause of the misses in 3.1 and 3.3. The fifth attempt adds
   DITHER, one bit a clock from a 15-bit LFSR, into integrator 1 through
   R1x at 0.05 of DAC1's weight while the search runs. It replaces the
   fixed ±1 step with clamp(round(-Σ/T(c)), -4, 4), T scaled with the
   square of one code's share of RC, steps up by 4 after a pair of
   overloaded blocks, freezes only on single-code reversals, and counts no
   hold before the first move. E is 6. ``make search-study`` (report in
   ``studies/search_study.txt``, block figures of commit ea03dc9, before
   the off switches of 1.9, Pnom 1524704) gives the following.

   * P rises steadily from code 1 to 31 at tt and over the whole range at
     slow_cold, to a standard error of 0.1 to 0.3% of Pnom. At tt P falls
     by 3.56% of Pnom from code 0 to 1.
   * At fast_hot P is 0.67 to 0.70 Pnom at codes 0 to 2, rises to 1.03 and
     1.08 Pnom at codes 3 and 4, and falls back to 0.73 Pnom at code 7,
     while x1 sits at OTA1's rails (1.29 V differential). P crosses Pnom a
     second time there, near code 2.5.
   * 234 of 240 searches froze within ±4% (worst -2.5% at tt, -1.9% at
     slow_cold, +0.9% at fast_hot from code 31). The 6 misses are searches
     from code 0 at fast_hot that settle at codes 1 and 2 (-39.8% and
     -38.2%) on the false crossing.
   * The Pnom crossing moves by at most 0.24 code for input offsets of ±9
     and ±18 mV.

   The model bench at commit 150fee8 (circuit with the off switches,
   Pnom 1521816) meets ``rc_residual`` and ``sndr`` at slow_cold (+0.98%,
   82.4 dB). At fast_hot the search from code 0 (seed 1) settles at code 2
   on the false crossing (-38.2%, 71.5 dB), and at tt it holds at code 12
   (-4.44%), two codes below the crossing, after K = 8 decisions in a row
   whose sums stayed inside the rounding band. In 12 searches at tt each,
   K = 16 or T0/2 held every search within ±2.5%, seed 1 included, but
   neither was run through the whole study, so the constants are those
   of the study. The fold at fast_hot comes with x2 reaching OTA2's rails.
   With 6 lanes a code, P/Pnom over codes 0 to 5 was 0.695, 0.688, 0.711,
   1.094, 1.136 and 0.832 with x2 clipped at OTA2's simulated rail
   (1.305 V), and rose steadily from 0.597 to 0.758 over codes 0 to 11 with
   x2 clipped at 1.0 V, as the model did before. A resonator of 16 or 64
   clocks kept the fold. No search constant removes it, so the next step
   is a smaller x2 swing at low RC (a lower excitation weight, or OTA2's
   output limited) or a rule that reads the overloaded loop from the
   bitstream.
