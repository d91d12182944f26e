.. ============================================================================
.. design_review.rst  Faults found in the plan and where they are covered
.. ============================================================================

=====================
Regata design review
=====================

1. Findings
===========

The plan was broken by working concrete cases through it before design started.
The table below keeps each finding with its failing case, its severity, the fix
and the test or run that covers it. Rows H1 onward come from the review of
the calibration dither and the tracking restart. A row that is not met yet
stands in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With one dither pair per decision and a pseudo-random excitation, P moved
       about 1% per code against 4 to 7% block scatter, so a third or more of
       the search steps went the wrong way and searches froze near their start.
     - high
     - Square-wave excitation at fs/16, dither correlation summed over M pairs
       with a threshold, search constants chosen by the model for a wrong-step
       rate below 0.1%.
     - The model bench runs the search from codes 0 and 31 at every corner
       and prints ``rc_error_pct`` (``rc_residual``). ``make search-study``
       at 5be50af gave a wrong-step rate of 18.7%, and 1 to 13 of 20 seeds
       within ±4% from each end (``studies/search_study.txt``). A
       demodulation of the bitstream at the excitation phase in place of
       band power gave a monotonic measure and 2.0% wrong steps, with
       20-seed residuals up to +7.7% (``doc/failures.rst``, 3.1, attempt
       4), so the search is unchanged. Not met (``signoff/pending``).
   * - F2
     - Pnom from the ideal zero-input loop is never reached by a real part with
       offset, and OTA1's offset reaches the input doubled.
     - high
     - Pnom from the nominal loop with excitation, delays, bandwidth and noise.
       The crossing must stay within one code for 0, ±9 and ±18 mV.
     - ``make pnom`` takes Pnom from the tt block figures of the model
       bench, with the excitation on, delays, bandwidth and noise, averaged
       over 64 seeds. ``make search-study`` at 5be50af moved the crossing
       by up to -1.15 codes at ±9 mV and -1.78 codes at ±18 mV at tt. Not
       met (``signoff/pending``: ``search_study_figures``).
   * - F3
     - At k1 = 0.4 the first state peaks at ±0.39 V per side at -6 dBFS and
       rails OTA1 at 1.08 V.
     - high
     - k1 = 0.27 with R1 = 100 kOhm and C1nom = 36.2 pF.
     - ``model/coefficients.py`` prints 0.260 V per side at -6 dBFS and
       0.297 V at -2 dBFS. The tracking bench prints x1 per side.
       ``make swing-run`` (-6 dBFS at slow_cold) kept x1 within 0.314 to
       0.891 V per side, but stopped with "timestep too small" after 1380 of
       its 2048 clocks (``signoff/pending``: ``x1_swing_run``).
   * - F4
     - Small-signal benches of an active-RC integrator have no DC operating
       point, so OTA1 rails and ngspice reports nothing.
     - high
     - Every small-signal bench closes a bench-only 1 TH DC fixture, prints its
       operating point and prints no row figure when an OTA output is more
       than 50 mV from VCM.
     - ``noise``, ``ota_gain``, ``ota_offset``, ``stability1`` and
       ``stability2``. The planted case ``tests/faults/no_dc_fixture.patch``
       drops the fixture from ``ota_gain`` and must fail ``ota1_gain``.
   * - F5
     - A comparator delay that moves 1 ns with overdrive, or a loop delay that
       spreads 20 ns over corners, costs in-band error and moves the
       calibration target by 0.45% of RC per ns.
     - high
     - No retiming between the SR latch and the DAC. Delay targets of 5 ns at
       slow_cold, 3 ns spread and 0.3 ns change with overdrive.
     - ``loop_delay`` bench (``make extra``) at every corner. The model bench
       reads the delay against overdrive at its corner and applies it clock
       by clock.
   * - F6
     - The SNDR budget took quantization noise from the linear model and left
       no margin to the stretch figure.
     - medium
     - Budget rewritten with 16 uVrms of quantization noise.
     - The model bench prints ``sndr_db`` after calibration at every corner
       (``sndr``), with the loop delay against overdrive, OTA bandwidth,
       OTA1's static transfer and the .noise figure in the model.
   * - F7
     - At fast_hot the search from code 1 applies codes 0 and 2, where the loop
       overloads, and only two codes remained inside the clamp at the fast
       and cold crossing.
     - medium
     - C0 = 1.034 C1nom centres the needed codes. An overloaded block counts
       as the largest P.
     - The bank values come from ``model/coefficients.py``. The overload rule
       is in ``model/search.py`` and ``rtl/regata_cal.sv``, and ``cal_rtl``
       holds an overload case from each end. The model run at fast_hot from
       codes 0 and 2 is in ``make search-study``. ``make overload-run``
       runs the transistors at fast_hot with TRIM = 0 and 2, with EXCITE and
       the LFSR DITHER as the search drives them. Both integrators swing rail
       to rail there, but bit runs stay at 8 clocks or fewer, so the
       overload rule never fires. At tt the
       model's P folds below code 4 for the same reason
       (``doc/failures.rst``, 3.3). Open (``signoff/pending``).
   * - F8
     - With the excitation missing or the optimum beyond the clamp, no reversal
       comes and done never rises.
     - medium
     - Freeze also after U updates or K held updates, with a status code, and
       EXCITE_EN falls in every case.
     - ``cal_rtl`` cases ``no_excitation``, ``update_limit``,
       ``held_at_clamp`` and ``held_by_threshold``: done rises with its
       status in each, and excite_en falls.

2. Second review of the plan
============================

A second reading of the plan raised five more cases. R3 was simulated when
it was raised, since its parts existed. The others concerned parts built
later or the interface, and each row names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - R1
     - OTA1 gain and the whole modulator are judged only on the schematic, so
       a drawn first integrator that loses gain in wiring would pass.
     - high
     - Integrator 1 is drawn, and ``signoff/regata.toml`` simulates it from
       its extracted netlist, reduced by ``layout/merge.py``, in every bench,
       the tracking bench and the model's block runs included. Its own
       configuration judges ``int1_noise`` on Magic's extraction.
     - ``signoff run`` of both configurations in CI (run of commit 2204b84,
       README section 1.8).
   * - R2
     - Starting from code 1 at fast_hot, both dither blocks overload, both
       count as the largest P, the difference is zero and the code freezes at
       1 with status "held".
     - high
     - Fixed. When both blocks of a pair overload, the search steps the code
       up one and leaves the held count alone.
     - ``cal_rtl`` cases ``overload_low`` and ``overload_high``, and
       ``tests/test_search.py``.
   * - R3
     - Off trim capacitors tie OTA1's outputs to the CMFB reference, whose
       divider then follows the output common mode above about 150 kHz and
       eats the CM loop's phase margin.
     - medium
     - Fixed. Off plates go to ``vcmt``, a second divider in the dac block
       that no CMFB reads. Both stability benches take vcm from the dac
       block's own divider.
     - ``stability1`` and ``stability2`` (``int1_cm_pm``, ``int2_cm_pm``). At
       tt, ``stability1`` gave a CM margin of 64.6 degrees with the off plates
       on vcmt, and -117.7 degrees in a scratch copy with them on vcm.
   * - R4
     - OTA1's distortion near its output limits is never measured, and the
       model would use the small-signal gain alone.
     - medium
     - Fixed. The model bench sweeps OTA1's static transfer from rail to
       rail at the corner of the run (``benches/model/ota1.sp``, x1 from
       -1.7 to +1.7 V differential), and the loop model adds its input error
       and clips x1 only at the table's ends, OTA1's saturated outputs.
     - ``model`` bench at every corner.
   * - R5
     - Nothing shorts the input during calibration, and the interface does not
       say that the user must.
     - medium
     - Fixed in the interface. The README's port table states that INP and INN
       must be shorted at VCM from start until done.
     - README, section 2.

3. Review of the transistor-level first cut
===========================================

A review of the first whole-modulator runs raised four more cases. Each row
names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - R6
     - The tracking bench stops with "timestep too small" at a rising clock
       edge at slow_cold and fast_hot, so ``function`` has no figure there.
     - high
     - Cause found, not removed. The stop is a Newton iterate that runs away
       to NaN while the StrongARM decides. The kit's PSP103 has no voltage
       limiting, and ngspice retries every shorter step from the NaN. The
       logic-driven pins now come from kit buffer cells, and the clock's
       1 ns edges carry a vertex every 0.1 ns, so no step spans the
       decision. tt now runs through, slow_cold and fast_hot still stop
       (``doc/failures.rst``, 2.5). A probe around the model's evaluation
       showed one diverging Newton step at the decision, and that ngspice
       starts every shorter retry from its NaN iterate, because an OSDI
       model reads its voltages from it. The cure lies in the compiled
       model or the simulator, not in the project.
     - ``tracking`` at every corner. ``function`` stays in
       ``signoff/pending`` at slow_cold and fast_hot.
   * - R7
     - The tracking bench took about 80 CPU-minutes a corner, so CI took 83
       minutes.
     - medium
     - One inverter per trim bit serves all four banks, and each idle plate
       is held by one small NMOS, which removed 70 of the 290 transistors.
       With reltol 1e-3 the run at tt takes 1492 s of CPU time. A plain
       falling edge and a 100 ns step limit were run and not kept
       (``doc/failures.rst``, 2.6). The aim of 20 minutes a corner is not
       met yet.
     - ``tracking`` with ``rusage`` (README, section 1).
       ``signoff/pending``: ``tracking_cpu_time``.
   * - R8
     - CMFB1's lag divider held a slow pole-zero pair, so OTA1's common mode
       took 28 us to recover from a rail at slow_cold and close to 100 us
       from a failed operating point.
     - high
     - The sense divider is compensated (a resistor to vcm beside the
       capacitor), so it divides by 4 at every frequency. The error pair is
       larger, because the divider also multiplies its offset by 4.
     - ``cm_recovery`` (4.2 us at slow_cold, ``make extra``),
       ``stability1`` (``int1_cm_pm``), ``ota_offset``, and
       ``cm_settle_us`` in ``tracking``.
   * - R9
     - ``stability1`` rebuilt integrator 1 from its leaves and the other
       benches probed its inner nets, which an extracted flat cell does not
       have.
     - medium
     - Integrator 1 brings its summing nodes, OTA inputs and CMFB control out
       as port pairs that the top joins. Every bench instantiates the cell
       alone.
     - ``stability1``, ``noise``, ``ota_gain``, ``ota_offset`` and ``step``.

4. Review of the model and logic work orders
============================================

A reading of the work orders for the model and the logic against the plan
raised five more cases. Each row names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - G1
     - A model that takes integrator 1's RC from the step deck and is then
       compared with the same deck agrees at every corner, whatever the slip.
     - high
     - The model takes R from an operating point and each code's C from an
       AC run of the bank. The step deck serves only the comparison.
     - ``model_step``. ``tests/test_bench.py`` shows that a wrong bank bit
       weight moves ``step_error_pct``, and the planted
       ``dac1_switch_length.patch`` must fail ``model_step``.
   * - G2
     - No block run measures integrator 2, so a slip there moves no figure.
     - high
     - ``benches/model/step2.sp`` measures k2, k2dac and kx at codes 0, 16
       and 31, and the model reads them.
     - The model bench. ``int2_bank_bits_swapped.patch`` moves k2 at code 16
       by +17.6% at tt and takes the SNDR at tt from 83.0 to 49.6 dB, but
       the ``sndr`` row already fails at fast_hot, so it is not a fault
       entry yet (``signoff/pending``).
   * - G3
     - A picker written as max() hides a negative worst case, and a failed
       measure keeps its old value.
     - medium
     - Each picker has tests with unequal values in both orders. The block
       runs fail on a missing, repeated, empty or non-numeric figure.
     - ``tests/test_bench.py``, ``tests/test_blocks.py``.
   * - G4
     - From code 0 the first dither applies code -1, which a 5-bit register
       wraps to 31.
     - medium
     - The search's first act clamps the code into 1 to 30, in the model and
       the logic alike.
     - ``cal_rtl`` cases from 0 and 31, the model bench from 0 and 31.
   * - G5
     - Pnom made at each corner hides the shift of the real target.
     - medium
     - Pnom is a constant of the logic, made by ``make pnom`` from tt block
       figures. At tt the model bench prints ``pnom_fresh`` beside it.
     - The model bench at tt.
   * - H1
     - With the input shorted and a period-16 square-wave excitation, the 1-bit
       loop mode-locks, so mean P(code) is a staircase with flats and folds
       near both ends of the range, and block scatter of 3 to 13% of P is
       held over many blocks. Searches froze 12 to 33% off.
     - high
     - DITHER, one bit a clock from a 15-bit LFSR, drives integrator 1 through
       R1x (20 R1dac) while the search runs, and floats with the excitation
       leg otherwise.
     - ``make search-study``: P(code) over the applied span with its largest
       fall, and 40 seeds from each end at every corner. ``make measure-run``:
       the measure on transistors at two codes.
   * - H3
     - One small device parked every off plate of the trim banks, and at
       slow_cold bit 4's off plate followed the output from 0.544 to 0.997 V.
     - high
     - Every off switch is a transmission gate of two 0.5/1 um devices, in
       both integrators.
     - ``make off-plates``: every off plate of both banks over 2 ms at each
       corner, worst 2.65 mV from vcm at slow_cold.
   * - H2
     - The tracking run stopped with "timestep too small" at slow_cold and
       fast_hot. ngspice retries a failed step from the failed iterate, an
       OSDI device reads that iterate, and the kit's PSP103 has no voltage
       limiting, so one NaN iterate is fatal.
     - high
     - ``scripts/tracking.py`` runs each DC level from power-up and restarts
       a stopped level from the accepted point nearest the middle of the last
       low clock phase, with ``.ic`` on every named node, every PWL shifted
       and the edges around the stop given denser collinear vertices. It
       prints the restarts, and no figure after ten in one level.
     - ``function`` at every corner in CI, with its restarts printed.
       ``make restart-check``: a forced restart at tt beside the unbroken
       run.
   * - H4
     - The clock was a repeating PWL, and ngspice's period arithmetic dropped
       the vertices of some edges from the breakpoints, so a step could span
       the comparator's decision. After the off switches changed, the tracking
       run at tt stopped at 1.571 ms.
     - medium
     - The tracking bench's clock is written out vertex by vertex for the
       whole run (``scripts/clock.py``).
     - ``tracking`` prints ``latch_reset_clocks``, the clocks at which the SR
       latch changed while the StrongARM was in reset, and gives no figure
       unless it is 0.
   * - H5
     - A freeze that compared the codes around each reversal also froze a
       swing between two distant codes (30, 26, 22, ..., 4, 7, 3, 7 froze at
       7, +4.5% RC).
     - high
     - A reversal counts toward the freeze only when the steps on both sides
       of it are single codes, and a wider step clears the count.
     - ``cal_bench`` case ``wide_swing`` and the model's own test of a swing
       between codes 9 and 13.
   * - H6
     - One code is 2.42% of RC at code 5 and 1.61% at code 26, so one
       threshold gives the proportional update a step gain 2.26 times larger
       at slow_cold than at fast_hot.
     - high
     - T(c) = T0 (0.967/(0.70 + 0.6 c/31))², held by the logic as a table of
       half thresholds.
     - ``make search-study``, 40 seeds from each end at every corner.
   * - H7
     - Code 31 at slow_cold is +62.6% of nominal RC, outside the span first
       given, and a flat stretch at the clamp gave K holds in a row at the
       start of a search from code 31.
     - high
     - The coefficient script prints the applied span. No hold counts toward
       K until the code has moved once.
     - ``make coefficients``; ``cal_bench`` case ``flat_at_clamp``.
   * - H8
     - From code 0 at fast_hot, six updates of +4 take 98304 clocks, 1.5 times
       the 65536-clock stretch row, before any freeze.
     - medium
     - None yet: no coarse phase is built, and the stretch row is printed as
       unmet with its figure.
     - ``cal_settle_stretch``, printed by the model bench.
   * - H9
     - The tracking bench was one single-threaded run on CI's critical path,
       about 60 CPU-minutes a corner on CI's stock ngspice with integrator 1
       extracted one instance a finger.
     - medium
     - Integrator 1's extracted netlist with each drawn device's fingers
       merged into one instance (``layout/merge.py``, the ``extracted`` key),
       the three DC levels as three runs side by side, clock edges of 2 ns
       with three vertices, and static logic inputs from sources.
     - CI's wall time on the stock build and the tracking bench's printed
       ``analysis_s``, in the README.
