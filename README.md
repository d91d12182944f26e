# Regata

Regata is a fully differential second-order continuous-time delta-sigma modulator for the biopotential channel of a wearable ECG patch, built on IHP SG13G2 with the 1.2 V sg13_lv devices. It samples at 1.024 MHz and resolves a 4 kHz band (OSR 128) for a full scale of ±0.8 V peak differential. Both active-RC integrators carry one shared 5-bit capacitor trim, TRIM[4:0], which a dithered linear search on the bitstream sets at start-up, so the loop's RC products are tuned instead of scaled down for margin.

```
            R1in 100k         C1 bank (TRIM)          R2a 122k       C2 bank (TRIM)
 INP,INN ──/\/\──┬──────────────||──────────┐   ┌─────/\/\───┬──────────||──────────┐
                 │        ┌──────────┐      │   │            │     ┌──────────┐     │    ┌───────────┐   ┌────┐
                 └────────┤ OTA1     ├──────┴─x1┘            └─────┤ OTA2     ├─────┴ x2─┤ StrongARM ├───┤ SR ├──┬── BIT, BITB
         R1dac 100k ┌─────┤ + CMFB1  │              R2dac 301k ┌───┤ + CMFB2  │          └─────▲─────┘   └────┘  │
 DAC1 ──/\/\────────┘     └──────────┘      DAC2 ──/\/\────────┘   └──────────┘                CLK                 │
   ▲                                        EXCITE ──/\/\ R2x 603k (search only)                                   │
   └──────────────────── reference switches to VREFP / VREFN ◄────────────────────────────────────────────────────┘
```

The drawing is single-ended and every path is differential. The SR latch drives the DAC switches through buffers with no retiming, so the bench clock's duty cycle never enters the loop delay.

## 1. Results

The table below holds every figure measured so far. Each names the run that made it and says whether it comes from transistors (schematic netlists with junction areas and estimated wire loads), the model or an extracted layout. Corners are tt (1.2 V, 27 C), slow_cold (ss, wcs passives, 1.08 V, -10 C) and fast_hot (ff, bcs passives, 1.32 V, 70 C). Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| function_tt: bitstream mean against DC input | ≤ 1.0 %FS | 0.096 %FS (bit means -0.4991, 0.0001, 0.4990 at -0.4, 0, +0.4 V) | transistors | `signoff sim` of tracking at tt with the configuration's options |
| function: the same at every corner | ≤ 1.0 %FS | 0.096 at tt; no figure at slow_cold and fast_hot, where ngspice stops before the last window | transistors | `signoff sim` of tracking at each corner |
| power: analog blocks and DAC at tt | ≤ 300 uW | 184.8 uW | transistors | `signoff sim` of tracking at tt |
| int1_noise: integrator 1 input noise, 1 Hz to 4 kHz | ≤ 10 uVrms | 7.38 / 8.80 at tt (-10 / 70 C), worst 9.22 at slow_cold, 70 C | transistors, estimate from .noise | `make check`, noise |
| ota1_gain: OTA1 DC gain loaded by integrator 2 | ≥ 60 dB | 85.7 / 78.8 at tt (-10 / 70 C), worst 75.1 at fast_hot, 70 C | transistors | `make check`, ota_gain |
| ota1_offset: OTA1 input offset sigma, 40 samples at tt | ≤ 3 mV | 0.156 mV | transistors | `make check`, ota_offset |
| int1_pm / int1_cm_pm | ≥ 60 / 45 deg | 77.1 / 64.6 at tt, worst 70.1 / 60.0 at fast_hot | transistors | `make check`, stability1 |
| int2_pm / int2_cm_pm | ≥ 60 / 45 deg | 73.4 / 87.8 at tt, worst 69.9 / 84.7 at fast_hot | transistors | `make check`, stability2 |
| sndr, rc_residual, model_step | | not built | model | |

The decks that no locked row uses yet give the figures below (`make extra`). The loop delay runs from the CLK pin to the DAC1 edge. The step is x1's change in one clock, differential, at trim codes 0, 16 and 31.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Loop delay, worst overdrive (target 5 ns at slow_cold) | 1.08 ns | 2.05 ns | 0.71 ns |
| Delay change, 100 mV to 1 mV overdrive (target 0.3 ns) | 0.112 ns | 0.301 ns | 0.069 ns |
| x1 step at codes 0, 16, 31 | 0.286, 0.202, 0.158 V | 0.241, 0.169, 0.132 V | 0.344, 0.246, 0.193 V |

In the tracking run at tt, x1 stayed within 0.308 to 0.880 V per side and x2 within 0.404 to 0.798 V. The run at tt takes about 80 CPU-minutes.

The coefficient script (`make coefficients`) gives the component values and the peak states of the ideal loop. x1 peaks at 0.260 V per side at -6 dBFS and 0.297 V at -2 dBFS.

## 2. Interface

The top cell is `regata` in `spice/regata.spice`. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | Differential input, common mode 0.6 V ± 0.1 V, full scale ±0.8 V peak differential |
| CLK | in | 1.024 MHz clock, sampled on the rising edge |
| TRIM[4:0] | in | Capacitor trim code for both integrators, C = C0 (0.70 + code 0.6/31) |
| EXCITE | in | fs/16 square wave from the calibration logic |
| EXCITE_EN | in | Connects the excitation leg; low in normal operation |
| VREFP, VREFN | in | DAC references, 1.0 V and 0.2 V |
| IBIAS | in | 10 uA bias current into the chip |
| BIT, BITB | out | Bitstream and its complement; BIT high means the input was above the loop's estimate |
| VDD, VSS | supply | 1.08 to 1.32 V |

INP and INN must be shorted together at VCM (0.6 V) from the start of calibration until done rises, because the search reads only the bitstream and takes any input as RC error. The top has no switch of its own for this.

## 3. Set-up

The project needs the tools of this machine: ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is its verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Run the whole modulator at typical and print its tracking figures:

```
make main
```

Pass the tests (netlists, `signoff run` on each configuration, the pending list and pytest), as CI does:

```
make check
```

`make sim BENCH=noise CORNER=slow_cold` runs one bench at one corner, `make extra` runs the decks that no locked row uses yet (step and loop_delay) at every corner, and `make coefficients` prints the loop coefficients and component values.

## 4. Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, one folder per sign-off block |
| `spice/` | Hand-written integrators and the top |
| `benches/` | ngspice decks, one per bench |
| `model/` | Coefficient script (later the loop model and SNDR measurement) |
| `tests/` | pytest, planted faults in `tests/faults/` |
| `signoff/` | Configurations, locked limits and the pending list |
| `doc/` | Design review table and design failures |
| `scripts/` | Netlist builder |

Block netlists are generated into `build/netlist/` by `scripts/netlist.sh` from the schematics and the hand-written SPICE, and are never committed.
