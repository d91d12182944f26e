# Regata

Regata is a fully differential second-order continuous-time delta-sigma modulator for the biopotential channel of a wearable ECG patch, built on IHP SG13G2 with the 1.2 V sg13_lv devices. It samples at 1.024 MHz and resolves a 4 kHz band (OSR 128) for a full scale of ±0.8 V peak differential. Both active-RC integrators carry one shared 5-bit capacitor trim, TRIM[4:0], which a dithered linear search on the bitstream sets at start-up, so the loop's RC products are tuned instead of scaled down for margin.

```
            R1in 100k         C1 bank (TRIM)          R2a 122k       C2 bank (TRIM)
 INP,INN ──/\/\──┬──────────────||──────────┐   ┌─────/\/\───┬──────────||──────────┐
                 │        ┌──────────┐      │   │            │     ┌──────────┐     │    ┌───────────┐   ┌────┐
                 └────────┤ OTA1     ├──────┴─x1┘            └─────┤ OTA2     ├─────┴ x2─┤ StrongARM ├───┤ SR ├──┬── BIT, BITB
         R1dac 100k ┌─────┤ + CMFB1  │              R2dac 301k ┌───┤ + CMFB2  │          └─────▲─────┘   └────┘  │
 DAC1 ──/\/\────────┘     └──────────┘      DAC2 ──/\/\────────┘   └──────────┘                CLK                 │
   ▲  DITHER ──/\/\ R1x 2M (search only)   EXCITE ──/\/\ R2x 603k (search only)                                   │
   └──────────────────── reference switches to VREFP / VREFN ◄────────────────────────────────────────────────────┘
```

The drawing is single-ended and every path is differential. The SR latch drives the DAC switches through buffers with no retiming, so the bench clock's duty cycle never enters the loop delay. R1x joins integrator 1's summing nodes and R2x integrator 2's only while the search runs, and both legs float otherwise.

## 1. Results

The tables below hold every figure measured so far. Each says whether it comes from transistors on the schematic netlists (junction areas and estimated wire loads), from the extracted layout, or from the model, and names the run that made it. Corners are tt (1.2 V, 27 C), slow_cold (ss, wcs passives, 1.08 V, -10 C) and fast_hot (ff, bcs passives, 1.32 V, 70 C). Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

### 1.1 Locked rows

The rows of the specification are listed below, one column per corner. Two figures in a cell are at -10 C and 70 C. Every figure comes from the CI run of commit 2204b84 (`.ci/run` on a clean clone with an empty HOME and the stock ngspice, section 1.8). `signoff/regata.toml` simulates integrator 1 as drawn, from its extracted netlist (section 1.5), and every other block from its schematic. `signoff/integrator1.toml` judges the drawn integrator 1 alone, on Magic's extraction.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| function_tt: bitstream mean against DC input | ≤ 1.0 %FS | 0.298 %FS | | | transistors |
| function: the same at every corner | ≤ 1.0 %FS | 0.298 %FS | 0.389 %FS | 0.008 %FS | transistors |
| power: analog blocks and DAC | ≤ 300 uW | 189.2 uW | | | transistors |
| int1_noise: integrator 1 input noise, 1 Hz to 4 kHz, estimate from .noise | ≤ 10 uVrms | 7.39 / 8.73 | 7.73 / 9.12 | 7.04 / 8.30 | transistors |
| ota1_gain: OTA1 DC gain loaded by integrator 2 | ≥ 60 dB | 81.7 / 74.2 | 81.5 / 74.4 | 81.0 / 69.3 | transistors |
| ota1_offset: OTA1 input offset sigma, 40 samples | ≤ 3 mV | 0.209 mV | | | transistors, the sign-off's mismatch run at tt |
| int1_pm / int1_cm_pm | ≥ 60 / 45 deg | 106.2 / 63.1 | 110.2 / 66.2 | 92.7 / 59.0 | transistors |
| int2_pm / int2_cm_pm | ≥ 60 / 45 deg | 94.1 / 88.0 | 106.6 / 91.3 | 86.9 / 84.9 | transistors |
| sndr: SNDR at -6 dBFS, 500 Hz, after calibration | ≥ 76 dB | 82.81 dB | 83.38 dB | 82.11 dB | model |
| rc_residual: RC error after calibration, worse start and integrator | ± 4 % | -2.00 % | -1.43 % | +0.43 % | model |
| model_step: model against the transistor step deck, worst code | ± 3 % | -0.20 % | +1.26 % | +0.11 % | model and transistors |
| sndr_tt_stretch (stretch): SNDR at tt | ≥ 80 dB | 82.81 dB | | | model |
| cal_settle_stretch (stretch): calibration settled, either end | ≤ 65536 clocks | 460802 (not met) | 350210 (not met) | 423938 (not met) | model |
| cal_bench, cal_reset: logic against the model's search, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |
| cal_route, cal_setup, cal_hold: routing violations, worst slack at the slow and fast corners | 0, ≥ 0, ≥ 0 | 0, 776.6 ns, 0.127 ns | | | OpenROAD, OpenSTA |

The tracking bench (`benches/tracking.sp`) holds one DC level a run, from power-up: a 10 us supply ramp, 64 clocks to settle and a 512-clock window. `scripts/tracking.py` runs it for -0.4, 0 and +0.4 V side by side, one ngspice process each, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and applies the deck's own measures to each level's record in a second ngspice run. When ngspice stops with "timestep too small", the driver restarts that level from the accepted point nearest the middle of the last low clock phase before the stop, with `.ic` on every named node, every PWL source and the stop time shifted by the restart time, and the clock edges within one period of the stop drawn with a vertex every 0.1 ns on the same lines (`doc/failures.rst`, 2.5). The restarted records are stitched, and after ten restarts a level prints no figure. The bench also counts the clocks at which the SR latch changed while the StrongARM was in reset, and prints no figure unless the count is 0. The clock has 2 ns edges with a vertex at their start, middle and end, and it is written out for the whole run (`scripts/clock.py`), so that every edge is a breakpoint. VREFP and VREFN come through 100 Ohm each, the largest source impedance that the datasheet allows. The static logic inputs come from sources behind 1 kOhm. The figures below come from the same CI run.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Bit means at -0.4, 0 and +0.4 V | -0.49702, -0.00010, 0.50018 | -0.50389, 0.00010, 0.49994 | -0.49995, 0.00008, 0.49996 |
| Window truncation term, worst level | 0.386 %FS | 0.249 %FS | 0.030 %FS |
| Output common modes settled to 10 mV, from the end of the supply ramp, worst level | 12.7 us | 15.6 us | 71.3 us |
| x1 range per side | 0.317 to 0.885 V | 0.365 to 0.834 V | 0.292 to 0.940 V |
| x2 range per side | 0.400 to 0.806 V | 0.467 to 0.737 V | 0.339 to 0.871 V |
| Power | 189.2 uW | 162.6 uW | 216.2 uW |
| Restarts (low, mid, high level) | 0, 0, 0 | 0, 0, 0 | 4, 0, 2 |
| Clocks with an SR latch change during reset | 0 | 0 | 0 |
| CPU time of the bench's ngspice runs (`cpu_min`, from `getrusage`) | 23.4 min | 25.3 min | 24.5 min |
| ngspice's own analysis time, summed over the three levels (`analysis_s`, elapsed) | 2178 s | 2272 s | 2211 s |

The CPU time stays within the budget of 30 CPU-minutes a corner, on CI's stock ngspice with integrator 1 extracted. The three levels of a corner ran side by side with the other benches on the 8 cores, so ngspice's own analysis time, which counts elapsed time, reads above the CPU time. The error is led by the window truncation term, the change of x1 across a window, and by the 100 Ohm reference impedance, which takes 0.12 %FS at ±0.4 V.

`make restart-check` (`studies/restart.toml`, the netlists of `signoff/regata.toml`) stops the middle level at 300 us as if ngspice had stopped there, restarts it as above, and runs the same level unbroken beside it. On commit 2204b84 at tt the restart began at 298.808 us. Up to the next clock edge x1 and x2 differ from the unbroken run by at most 15.0 uV, and the largest difference of any named node is 299.5 uV, at the comparator's tail while its clock is low. All 290 clocks after the restart give the same bits in both runs. The restarted run prints 0.00921 %FS and the unbroken one 0.00957 %FS.

### 1.2 Decks outside CI

The decks below feed no locked row yet. `make extra` runs them at reltol 1e-4 (`studies/extra.toml`), because the loop-delay deck resolves overdrives of 10 uV. The loop delay runs from the CLK pin to the DAC1 edge. The step is x1's change in one clock, differential, at trim codes 0, 16 and 31. Recovery is the time for OTA1's output common mode to come within 10 mV of its final value after both outputs were held at a rail for 5 us. These figures were made before the trim-bank switches changed (commit d2ed82d) and were not rerun since. The model bench reruns the loop delay and both steps at every corner, and its figures are in section 1.6.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Loop delay, worst overdrive (target 5 ns at slow_cold) | 1.08 ns | 2.05 ns | 0.71 ns |
| Delay change, 100 mV to 1 mV overdrive (target 0.3 ns) | 0.112 ns | 0.301 ns | 0.069 ns |
| x1 step at codes 0, 16, 31 | 0.290, 0.203, 0.158 V | 0.242, 0.169, 0.132 V | 0.349, 0.246, 0.193 V |
| CM recovery from VDD / from VSS | 4.6 / 2.8 us | 4.3 / 4.2 us | 4.5 / 5.5 us |

`benches/loop_delay.sp` also repeats the bit: after three clocks of 300 mV of one sign it applies 10 uV, 1 uV and 0.1 uV of the same sign and prints the losing output's lowest voltage and the time both SR-latch NAND inputs are low together. The figures below come from `make extra` at tt and fast_hot and `make crossings` at the other corners, on commit d28c57b (the comparator is unchanged since d2ed82d).

| Corner | Losing output lowest, 10 / 1 / 0.1 uV | Both NAND inputs low, 10 / 1 / 0.1 uV |
|---|---|---|
| tt | 0.566 / 0.564 / 0.562 V | 0 / 0 / 0 ns |
| slow_cold | 0.511 / 0.511 / 0.511 V | 0 / 0 / 0 ns |
| fast_hot | 0.627 / 0.620 / 0.616 V | 0 / 0 / 0 ns |
| sf, 1.08 V, -10 C | 0.543 / 0.542 / 0.542 V | 0 / 0 / 0 ns |
| fs, 1.08 V, -10 C | 0.480 / 0.480 / 0.479 V | 0 / 0 / 0 ns |
| ff, bcs, 1.08 V, 70 C | 0.502 / 0.499 / 0.498 V | 0 / 0.063 / 0.168 ns |
| ff, wcs, 1.08 V, 70 C | 0.502 / 0.499 / 0.498 V | 0 / 0.078 / 0.174 ns |

At 0.1 uV the StrongARM decides the wrong sign at tt, fs cold and sf cold, and the SR latch follows it correctly. At tt the same case decides the right sign at reltol 1e-5, so 0.1 uV lies below what the deck's reltol 1e-4 resolves. At the two hot 1.08 V ff crossings both NAND inputs are low together at 1 and 0.1 uV, and at 0.1 uV q - qb dips to 32 to 58 mV for about 0.2 ns before it recovers, so a near-flip reaches the DAC drivers without a lasting wrong bit. The comparator was not changed.

Every off switch of both trim banks is a transmission gate of two 0.5/1 um devices, and integrator 1's on switches are 22/44 um a unit, which gives Ron Cu of 0.81 ns at slow_cold (0.958 ns in integrator 2), below T/1000. `make off-plates` (`studies/off_plates.toml`) swings both banks of both integrators at code 0 with 0.6 ± 0.32 V at 2 kHz through 1 kOhm for 2 ms, with the summing nodes held at 0.6 V, and prints every off plate's range. The worst off plate stays within the distances from VCM below, against ±20 mV. The earlier single 0.5/0.13 um device is in the first row, from the same deck on a copy of commit 136f531.

| Worst off plate from VCM | tt | slow_cold | fast_hot |
|---|---|---|---|
| One 0.5/0.13 um NMOS | 1.27 mV | 397 mV (bit 4, 0.544 to 0.997 V) | 0.78 mV |
| Transmission gate, 0.5/1 um | 0.97 mV | 2.65 mV | 1.65 mV |

`make legs` (`studies/legs.toml`) runs two copies of integrator 1 with its DAC on one bit pattern, one with EXCITE_EN, EXCITE and DITHER moving and one with them low, and prints the difference of their x1 across each event, at each corner's code of nominal RC. The LSB is one code's change of the DAC1 step per clock. The dither leg's weight comes out at 0.0497 to 0.0498 of DAC1, with the sign of BIT. Connecting the legs stays below one LSB. When they float, R1x's own capacitance and the switch node discharge into the summing node, and x1 moves by 1.2 to 1.5 LSB. That happens when done rises, after the last block, so no block of the search reads it, but it is listed in `signoff/pending` (`doc/failures.rst`, 1.10).

| Figure, differential x1 | tt, code 14 | slow_cold, code 6 | fast_hot, code 25 |
|---|---|---|---|
| Legs connect | -0.72 mV | -0.74 mV | -0.67 mV |
| Legs float | +5.47 mV | +5.95 mV | +4.85 mV |
| One LSB | 4.21 mV | 4.96 mV | 3.45 mV |

The legs figures above come from `make legs` on commit 60b6ee4, whose circuit equals that of the CI run of section 1.8 (integrator 1's schematic, OTA1 with MR).

The figures of `make off-plates` and the schematic benches with the new switches (int1_noise at 70 C 8.80, 9.22 and 8.39 uVrms, int1_pm 107.1, 119.0 and 93.0 deg, int2_pm 93.6, 105.9 and 86.5 deg at tt, slow_cold and fast_hot) come from `signoff sim` runs on commits 16dbf6a and d7ad90f, whose circuits equal this tree's but for OTA1's MR bias, its wider second stage and the wider bias mirrors (section 1.3).

`make swing-run`, `make overload-run` and `make measure-run` run the whole modulator on transistors (`studies/transistor_runs.toml`, reltol 1e-3, schematic netlists), with the clock and the logic's outputs written out edge by edge by `scripts/clock.py`. The swing run applies -6 dBFS at 1 kHz at slow_cold with code 6 (RC 0.5% from nominal there) for 2048 clocks. The overload run holds the input shorted at fast_hot at codes 0 and 2, which the search applies from code 1, with EXCITE and the LFSR DITHER exactly as the search drives them from its start (`build/overload/stimulus.inc`, checked clock by clock after the run by `python3 -m model.overload post`). The swing and overload runs below used the earlier clock of 1 ns edges with a vertex every 0.1 ns, and predate OTA1's MR bias.

| Run | Clocks run | x1 per side | Longest bit run | Note |
|---|---|---|---|---|
| swing, slow_cold, code 6 (commit 4356bcb) | 2048 of 2048 | 0.323 to 0.874 V | | x1 peak 0.268 V per side, inside the 0.3 to 0.9 V budget |
| overload, fast_hot, code 0 (commit 35c4a05) | 2048 of 2048 | 0.009 to 1.314 V | 8 clocks | runs of 1 to 8 clocks, no lock to the excitation, 1967 s of analysis |
| overload, fast_hot, code 2 (commit 35c4a05) | 2048 of 2048 | 0.005 to 1.317 V | 8 clocks | the same, 1936 s of analysis |

x1 and x2 swing from rail to rail at both codes, yet no bit run passes 8 clocks, so the 16-clock overload rule never fires on transistors. With DITHER held low, the earlier deck locked into a square wave at fs/16 with runs of exactly 8 clocks. This is listed in `signoff/pending`.

The measure run holds the input shorted at tt, runs EXCITE and DITHER exactly as the search drives them from its start, and holds the code at 10 and at 18 (nominal RC is at code 14.2) for two blocks each (S 256, L 2048). It computes P from the transistor bitstream with the search's own arithmetic and prints it beside the model's P at the same codes, from the block figures of a model bench run on the same circuit (`build/model_tt`, commit 812ed21). The run below (`make measure-run` on commit d9e384e) took 2517 s of ngspice analysis time a code on the design machine's ngspice, and a rerun on commit 35c4a05, with the stimulus from `scripts/clock.py`, gave the same figures to four digits. P rises with the code on transistors as in the model, so the slopes agree. The transistor levels lie 9% and 2% above the model's, which would put the transistors' Pnom crossing near code 11.6, and the figure is listed in `signoff/pending`. Two blocks a code are few, and the transistor blocks at code 10 differ by 6.6% of Pnom from each other. The same measure on the circuit before the trim-bank switches changed (commit 7d47e9c of a side branch, 2200 s of CPU time a code, model figures from that circuit) gave levels within 2% of the model's, shown in the last row, so the off switches or the run's few blocks move P at code 10 by 7%, which was not separated further.

| P/Pnom at tt, Pnom 1521816 | code 10 (-8.4% RC) | code 18 (+7.5% RC) |
|---|---|---|
| Transistors, block 1 / block 2 / mean | 1.0037 / 0.9374 / 0.9705 | 1.1163 / 1.1227 / 1.1195 |
| Model, mean of 16 seeds (standard error) | 0.8867 (0.0047) | 1.0966 (0.0042) |
| Transistors before the off switches changed, block 1 / block 2 / mean | 0.9107 / 0.8950 / 0.9029 | 1.1085 / 1.1257 / 1.1171 |

### 1.3 Crossings

Each block's short benches ran once at the crossings that the supply and temperature ranges allow, and at the NMOS/PMOS skew corners (`make crossings` on commit d28c57b at reltol 1e-4, schematic netlists, OTA1's cascode bias from the NMOS diode MR). The six crossings of ss and ff against the passives run at 1.08 V, which gave lower gain, more noise and a longer loop delay than 1.32 V in a screen of both ends. The skew corners take the passives of the locked corner at the same supply end. Every figure meets its row.

| Figure | Limit | slow_cold | ff, bcs, 70 C | ss, bcs, -10 C | ss, bcs, 70 C | ff, wcs, -10 C | ff, wcs, 70 C | sf, -10 C | fs, -10 C | sf, 1.32 V, 70 C |
|---|---|---|---|---|---|---|---|---|---|---|
| int1_noise, uVrms | ≤ 10 | 7.72 | 8.34 | 7.37 | 8.72 | 7.43 | 8.75 | 7.60 | 7.55 | 8.50 |
| ota1_gain, dB | ≥ 60 | 81.5 | 68.1 | 80.3 | 73.1 | 80.4 | 69.3 | 80.9 | 81.3 | 72.3 |
| int1_pm / int1_cm_pm, deg | ≥ 60 / 45 | 116.0 / 67.3 | 99.7 / 57.2 | 113.5 / 61.0 | 101.5 / 54.8 | 109.9 / 67.0 | 113.2 / 63.6 | 113.8 / 66.8 | 112.3 / 67.8 | 97.5 / 59.9 |
| int2_pm / int2_cm_pm, deg | ≥ 60 / 45 | 106.5 / 91.3 | 92.0 / 84.8 | 100.6 / 86.2 | 95.9 / 84.4 | 101.3 / 92.2 | 96.5 / 89.6 | 104.4 / 91.4 | 102.9 / 92.0 | 88.2 / 84.4 |

`benches/headroom1.sp` drives OTA1's output to ±0.64 V differential in the DC fixture and prints how far each device sits above its saturation voltage (VDS - vdss). With the PMOS follower MF that set the cascode gate before, the input pair sat 9 mV into triode at sf cold and 18 mV at sf hot, and the cascode 38 mV at fs cold (`doc/failures.rst`, 1.11). With MR every locked corner and skew corner keeps at least 15 mV. The figures below are in mV, MF before the arrow (commit 697929c) and MR after it (commit d28c57b).

| Corner | Input pair | Cascode | PMOS load |
|---|---|---|---|
| tt | 26.1 → 34.6 | 127.6 → 132.0 | 142.6 → 129.2 |
| slow_cold | 29.1 → 16.0 | 25.9 → 51.4 | 231.9 → 220.4 |
| fast_hot | 15.0 → 55.4 | 240.1 → 212.8 | 41.6 → 26.1 |
| sf, 1.08 V, -10 C | -9.3 → 21.6 | 117.9 → 97.7 | 162.8 → 151.0 |
| fs, 1.08 V, -10 C | 61.1 → 21.3 | -38.4 → 15.3 | 207.5 → 195.0 |
| sf, 1.32 V, 70 C | -17.9 → 50.3 | 302.1 → 245.2 | 66.3 → 51.7 |

At the three hot crossings at 1.08 V the cascode still sits 11 to 26 mV into triode (ff bcs -12.2, ss bcs -25.9, ff wcs -11.2 mV), because o1 less the tail leaves about 253 mV for two saturation voltages of about 256 mV there, whatever the split. Every row still holds at those crossings, and the two with bcs passives, which give the lowest OTA1 gain (68.1 dB) and the lowest integrator 1 CM margin (54.8 deg) of every corner run, are listed in `signoff/pending` as corners that the lock should hold.

### 1.4 Trim-bank mismatch

`make trim-mismatch` runs 40 fixed-seed mismatch samples of one integrator 1 bank at tt and measures C(16) - C(15) by AC. On commit d2ed82d, before the switches changed, the worst step over the 40 samples was 0.9855 Cu (sigma 0.0089 Cu, 1.0006 Cu without mismatch), so C(code) is monotonic across the largest carry. It was not rerun since. Each binary bit is one cap_cmim instance with m = N, which takes one mismatch draw for all N units, so this spread is about 4 times wider than that of separate units.

### 1.5 Layout

Integrator 1 (OTA1 with CMFB1, the four 100 kOhm resistors, the two 2 MOhm R1x and both trim banks) is drawn by `layout/integrator1.tcl`, a Magic script on the kit's device generators, and `make layout` writes `build/layout/integrator1.gds`. `signoff run signoff/integrator1.toml` passes DRC and LVS on it, with an area of 0.5093 mm2 and 14.29 pF of extracted wiring capacitance (CI run of commit 2204b84). The input pair is common-centroid (ABBA) with dummies, R1in and R1dac of both sides are interleaved with end dummies, and both banks share one 12 by 12 unit array inside a dummy ring, with each bit spread over the array. Both sides of the differential path see the same neighbours, because the rails and bands are placed in mirrored order, and vss sheets under the bank's bottom plates shield the tracks that run there. The summing node couples 15.7 fF to the opposite output on the P side and 19.9 fF on the N side. The sheets add about 1.4 pF from each output to ground. The Miller and CMFB capacitors are plain arrays so far. MR, the NMOS diode that sets OTA1's cascode gate (section 1.3), is drawn where the PMOS follower MF was, and the cell kept its size. The couplings come from the extraction of `signoff run signoff/integrator1.toml` on commit dca99a5.

`signoff/regata.toml` simulates the drawn cell from a reduced copy of signoff's own extraction (`layout/merge.py`, run by `make layout`, the configuration's `extracted` key). Each drawn device's parallel fingers become one instance with `m`, which keeps their mismatch because the kit scales it with m·w·l. Each chain of resistor segments becomes sections of at most 1 ns RC/6, with the contact resistance of the removed joints added to their length and the inner nodes' capacitors moved to the section ends, so R1x keeps the tenth of a clock of delay that its own capacitance gives it. Floating fill nets are folded into the capacitors between their neighbours, and shorted dummies are dropped. On commit 2204b84 that turns 500 MOS fingers into 58 devices, 222 resistor segments into 49 sections and 2351 capacitors into 773, with 12.87 pF of wiring capacitance against Magic's 14.29 pF, and netgen still matches the result to the schematic. On the first 30 us of the tracking deck at tt with KLU the reduced netlist took 13.7 to 15.0 s of analysis against 19.7 to 22.2 s for the fingers merged alone and 13.0 s for the schematic, and int1_noise, both integrator 1 margins and the model's RC errors moved by 0.03% or less (runs on commit 8c010b5, before OTA1's MR bias). The tracking segments and the model's step decks solve with KLU, which factors the extracted cell's wiring capacitance several times faster than Sparse on CI's stock ngspice.

![Integrator 1 layout](doc/integrator1_layout.png)

`make layout-picture` writes the picture from the GDS.

### 1.6 Loop model

The model bench (`python3 -m model.bench`, bench `model` in `signoff/regata.toml`) simulates its block figures at the corner of the run, every time, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the resistors (R1x included), switch resistance and each code's capacitance of both banks (`benches/model/passives.sp`), OTA1's gain, bandwidth, offset, noise and static transfer from rail to rail (`ota1.sp`), OTA2's gain, bandwidth and static transfer from rail to rail (`ota2.sp`), the loop delay against overdrive (`benches/loop_delay.sp`) and integrator 2's per-clock weights at codes 0, 16 and 31 with x1 driven by integrator 1 itself (`step2.sp`). Integrator 1's transistor step (`benches/step.sp`) is read only for the comparison. `model/loop.py` then runs the loop clock by clock with those figures, the excitation into integrator 2 and the LFSR dither into integrator 1 while the search runs, and clips x1 and x2 at OTA1's and OTA2's rails. `model/search.py` runs the search exactly as the logic does, from code 0 (seed 1) and from code 31 (seed 32), and `model/sndr.py` measures a 65536-point record at -6 dBFS after calibration, with the bins left out around the tone filled with the band mean.

The block figures that the model read are listed below, from the model bench's runs in the CI run of commit 2204b84 (integrator 1 extracted).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| R1in = R1dac, kOhm; R1x, MOhm | 99.92, 1.999 | 109.27, 2.186 | 90.65, 1.813 |
| C1 at codes 0, 16, 31, pF | 26.18, 37.84, 48.86 | 28.78, 41.59, 53.68 | 23.59, 34.10, 44.04 |
| OTA1 DC gain with R2a into a virtual ground, dB | 78.7 | 81.5 | 69.3 |
| OTA1 and OTA2 gain-bandwidth, MHz | 3.11, 3.19 | 3.02, 2.95 | 3.11, 3.38 |
| Integrator 1 input noise, 1 Hz to 4 kHz, uVrms | 8.01 | 7.73 | 8.30 |
| k2 at codes 0, 16, 31 | 0.533, 0.373, 0.292 | 0.445, 0.312, 0.243 | 0.648, 0.455, 0.356 |
| Loop delay at 10 uV and 300 mV overdrive, ns | 1.08, 0.83 | 2.05, 1.35 | 0.71, 0.57 |
| x1 and x2 clip, differential, V | 1.18, 1.20 | 1.06, 1.08 | 1.29, 1.32 |

The search results from both ends and the SNDR after calibration are listed below, from the same CI run. The residual is the RC error of each integrator at the frozen code against the nominal T/k1, and the SNDR is the lower of the two frozen codes' records at -6 dBFS and 500 Hz. Status 1 is settled and 3 is held.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Frozen code from 0, status, clocks | 14, 3, 423938 | 5, 3, 221186 | 25, 3, 423938 |
| Frozen code from 31, status, clocks | 13, 3, 460802 | 5, 3, 350210 | 25, 1, 313346 |
| RC error from 0 / from 31, integrator 1 | +0.70 / -1.31 % | -0.89 / -0.89 % | +0.43 / +0.43 % |
| RC error from 0 / from 31, integrator 2 | +0.00 / -2.00 % | -1.43 / -1.43 % | -0.29 / -0.29 % |
| SNDR after calibration, lower code | 82.81 dB | 83.38 dB | 82.11 dB |
| Model step against transistors, codes 0, 16, 31 | -0.20, -0.16, -0.05 % | +1.26, -0.06, -0.04 % | -0.00, +0.11, +0.03 % |
| Pnom constant / fresh from this run's figures | 1521816 / 1519402 | | |

`rc_residual` and `sndr` are met at every corner. On the CI run of commit e081438 the search from code 0 at fast_hot settled at code 2 on a false crossing of Pnom (-38.19 %, 71.49 dB), where x1 sat at OTA1's rails. With OTA1's cascode bias from MR, its wider second stage and the wider bias mirrors (section 1.3), the same search from code 0 at fast_hot climbs to code 25, on the schematic (model bench on commit c3d9de7) as on the extracted cell in this CI run. Which of the changed block figures freed the search from the false crossing was not separated.


`make search-study` runs the search over 40 seeds from each end at each corner, P against code over the whole applied span, the Pnom crossing under input offsets, the wrong-step rate and the clocks to done, and writes `studies/search_study.txt` (about 65 minutes on 3 cores). The report committed there was made on commit 60b6ee4 from the block figures of the model bench runs of the CI run of commit 2204b84, whose circuit equals this tree's. Its summary is below.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Largest fall of mean P against code, % of Pnom | 2.19 (code 0 to 1) | none | 13.06 (code 4 to 5) |
| Pnom crossing / code of nominal RC | 13.62 / 13.65 | 5.27 / 5.37 | 24.79 / 24.75 |
| From 0: worst and mean RC error, searches within ±4 % | -1.3, -0.3 %, 40 of 40 | -3.4, -1.1 %, 40 of 40 | -1.3, -0.4 %, 40 of 40 |
| From 31: worst and mean RC error, searches within ±4 % | -1.3, +0.2 %, 40 of 40 | +1.5, -0.5 %, 40 of 40 | +2.1, +0.3 %, 40 of 40 |

Every one of the 240 searches froze within ±4 %. P rises steadily over the whole span at slow_cold and from code 1 up at tt. At fast_hot P still peaks at 1.03 Pnom at code 3 (-35.8 % RC), where x1 sits at OTA1's rails, and falls back to 0.72 Pnom at code 7, so a second crossing of Pnom remains near code 2.9. No search from code 0 stayed there: their steps of up to 4 codes pass it before a single-code reversal can freeze them. 7.98 % of all decisions stepped away from the crossing (1.82 % within -20 % to +30 % RC), against the 0.1 % aim. The Pnom crossing moves by at most 0.23 code for input offsets of ±9 and ±18 mV, inside the one-code aim. Clocks to done have a median of 350210 and a worst of 1087490, so `cal_settle_stretch` is not met. The coefficient script (`make coefficients`) prints the RC span that the search applies, from code 0 at fast_hot to code 31 at slow_cold.

`make plots` writes the datasheet plots from the model bench at every corner, and `scripts/plots.py` can also read a whole CI run's folder. The plots below were drawn from the CI run of commit 2204b84.

![Spectrum at -6 dBFS](doc/spectrum.png)

![Trim search from both ends](doc/trim_search.png)

The search constants and the nominal block power Pnom are constants of the logic (`rtl/regata_cal_pkg.sv`, written by `make rtl-constants` from `model/search.py` and `model/pnom.py`). `make pnom FIGURES=...` writes `model/pnom.py` from the tt block figures of a model bench run. The present Pnom, 1521816, was made that way from the tt block figures of a model bench run on commit 812ed21, whose circuit equals this tree's (64 lanes, standard error 1081). At tt the bench also prints `pnom_fresh`, a value computed from the figures of that run, so a stale constant shows as the difference.

### 1.7 Calibration logic

`rtl/regata_cal.sv` is the search in synthesisable SystemVerilog, with the 15-bit LFSR and its DITHER output, the proportional step from a per-code table of half thresholds, the overload step of 4 and the freeze on single-code reversals. `make -s cal-rtl` (bench `cal_rtl`) compiles it in Icarus against 17 cases that `tb/cases.py` writes from the model's own search, closed around `model/loop.py` or a small stand-in plant, and each case states what the model run must show: both ends, each freeze exit, an overload pair at and below the clamp, a step clipped at code 1, a flat stretch at the clamp that must not freeze held, a wide swing that must not settle, an input offset, floating legs, three pairs a decision, saturation, a reset in mid-search and repeated starts. Every clock of every output is compared, and a second testbench counts X or Z on any output after reset. `make -s cal-flow` (bench `cal_flow`) runs the stock OpenROAD flow for ihp-sg13g2 and then OpenSTA at the slow and the fast Liberty corner, each alone, with a 5% derate. The figures below come from the CI run of commit 2204b84.

| Figure | Value |
|---|---|
| Mismatching clocks, 17 cases, 521871 clocks | 0 |
| Unknown outputs after reset, 29527 clocks | 0 |
| Detailed-route violations | 0 |
| Worst setup slack, slow / fast | 776.6 / 779.2 ns |
| Worst hold slack, slow / fast | 0.369 / 0.127 ns |
| Area (routed, buffers included), cells | 64676 um2, 5903 |

The area grew by about a quarter with the four 40-bit bounds and comparators of the proportional step.

### 1.8 CI

`.ci/run` on a clean clone of commit 2204b84 with an empty HOME, CI=true and the stock ngspice (FARM_NGSPICE=0) took 30.1 minutes (1805 s) on 8 cores, with nothing else running. Regata's spec runs took 796 s, led by the three tracking benches (23.4 to 25.3 CPU-minutes each, nine ngspice runs side by side), and its five faults 815 s. Both configurations ended `SIGNOFF PASS`, and pytest gave 311 tests passed. A second run of `.ci/run` the same way on commit cf302a7, which changed only documents, the plots and the search-study report, took 26.0 minutes (1559 s) with every figure of section 1.1 the same, and the tracking benches took 19.0, 20.7 and 20.1 CPU-minutes there. The faults gave the figures below.

| Fault | Caught by |
|---|---|
| `no_dc_fixture.patch` | ota1_gain, no figure printed |
| `int2_miller_cap_short.patch` | int2_pm, 38.9 to 46.8 deg |
| `dac1_switch_length.patch` | model_step, +4.4 to +5.4 % |
| `dither_sign_inverted.patch` | cal_bench, 520838 mismatching clocks |
| `int2_bank_bits_swapped.patch` | rc_residual, +16.0 % at tt (integrator 2) |
| `vcm_label_on_vcmt.patch` (integrator1) | LVS, the ports vcm and vcmt shorted |

The Miller-capacitor fault moved from OTA1 to OTA2, because `signoff/regata.toml` now simulates integrator 1 from its extraction, which a schematic-only patch does not reach.

The coefficient script (`make coefficients`) gives the component values, the peak states of the ideal loop and the RC span that the search applies. x1 peaks at 0.260 V per side at -6 dBFS and 0.297 V at -2 dBFS.

## 2. Interface

The top cell is `regata` in `spice/regata.spice`. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | Differential input, common mode 0.6 V ± 0.1 V, full scale ±0.8 V peak differential |
| CLK | in | 1.024 MHz clock, sampled on the rising edge |
| TRIM[4:0] | in | Capacitor trim code for both integrators, C = C0 (0.70 + code 0.6/31); one inverter per bit on chip serves all four banks |
| EXCITE | in | fs/16 square wave from the calibration logic, into integrator 2 through R2x |
| DITHER | in | One bit a clock from the calibration logic's LFSR, into integrator 1 through R1x (20 R1dac, 0.05 of DAC1's weight) |
| EXCITE_EN | in | Connects the excitation and dither legs to the references. Low in normal operation, when both legs float |
| VREFP, VREFN | in | DAC references, 1.0 V and 0.2 V, each from at most 100 Ohm (9.4 uA of DC current at tt) |
| IBIAS | in | 10 uA bias current into the chip |
| BIT, BITB | out | Bitstream and its complement; BIT high means the input was above the loop's estimate |
| VDD, VSS | supply | 1.08 to 1.32 V |

The calibration logic `regata_cal` (`rtl/regata_cal.sv`) drives TRIM, EXCITE, DITHER and EXCITE_EN from the bitstream. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| clk | in | The modulator's clock |
| rst_n | in | Asynchronous reset, active low |
| start | in | Starts the search, sampled while idle |
| bit_in | in | BIT |
| trim[4:0] | out | Applied code, the parameter START_CODE (default 16) after reset |
| excite, excite_en | out | fs/16 square wave and its enable, both low once done |
| dither | out | One bit a clock from a 15-bit LFSR (x^15 + x^14 + 1, reset to 1 at every start), low once done |
| done | out | High once the code is frozen |
| status[1:0] | out | 0 running or idle, 1 settled (three single-code reversals), 2 update limit, 3 held |

INP and INN must be shorted together at VCM (0.6 V) from the start of calibration until done rises, because the search reads only the bitstream and takes any input as RC error. The top has no switch of its own for this.

## 3. Set-up

The project needs the tools of this machine: ngspice 45, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and OpenSTA, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is its verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Run the whole modulator at typical and print its tracking figures:

```
make main
```

Pass the tests (netlists, the layout, `signoff run` on each configuration, the pending list and pytest), as CI does:

```
make check
```

Other targets are listed below. Only `cal-rtl` and `cal-flow` run in CI, as benches of `signoff/regata.toml`.

| Target | Runs |
|---|---|
| `make sim BENCH=noise CORNER=slow_cold` | One bench at one corner |
| `make layout` | Integrator 1's GDS, its LVS schematic and its extracted netlist with merged fingers and resistor sections, in `build/layout/` |
| `make extra` | Step, loop-delay and CM-recovery decks at every corner, reltol 1e-4 |
| `make step-ideal` | Step deck at slow_cold with real and with 1 Ohm trim switches in integrator 1 |
| `make crossings` | Short benches and OTA1's headroom at the nine corner crossings |
| `make trim-mismatch` | 40 mismatch samples of the integrator 1 bank's carry step |
| `make layout-picture` | `doc/integrator1_layout.png` from the GDS |
| `make coefficients` | Loop coefficients and component values |
| `make -s cal-rtl`, `make -s cal-flow` | The logic's testbench and reset test, its flow and timing |
| `make rtl-constants` | `rtl/regata_cal_pkg.sv` from the model's constants |
| `make pnom FIGURES=F` | `model/pnom.py` from the tt block figures in F (a model bench run's `figures.json`) |
| `make search-study` | The search over seeds and RC errors against the loop model |
| `make plots` | The model bench at every corner, then the datasheet plots in `doc/` |
| `make off-plates` | Both trim banks of both integrators at code 0 with the output swinging, every off plate's range |
| `make legs` | x1's step when the excitation and dither legs connect and float |
| `make swing-run`, `make overload-run` | The whole modulator with a -6 dBFS tone at slow_cold, and at low codes with the excitation on at fast_hot |
| `make measure-run FIGURES=F` | The search's block power on transistors at tt at codes 10 and 18, beside the model's from the block figures in F |
| `make restart-check` | The tracking bench's middle level stopped at 300 us and restarted, beside the same level unbroken, at tt |

## 4. Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, one folder per block |
| `spice/` | Hand-written integrators and the top |
| `benches/` | ngspice decks, one per bench, the fixture they share, and the model's block decks in `benches/model/` |
| `layout/` | Magic script for integrator 1, its GDS post-step and the reduction of its extracted netlist |
| `model/` | Coefficient script, block runs, loop model, search, SNDR measurement and model bench |
| `rtl/`, `tb/`, `flow/` | Calibration logic, its testbenches and its OpenROAD flow script |
| `tests/` | pytest, planted faults in `tests/faults/` |
| `signoff/` | Configurations, locked limits and the pending list |
| `crossings/`, `studies/` | Configurations for the runs outside CI, and the reports that `make search-study` writes |
| `doc/` | Datasheet, design review table, design failures and plots |
| `scripts/` | Netlist builder, bench clock writer, tracking bench driver and datasheet plots |

Block netlists are generated into `build/netlist/` by `scripts/netlist.sh` from the schematics and the hand-written SPICE, and are never committed. The GDS, extraction and waveforms stay in `build/` too.
