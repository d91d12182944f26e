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

The table below holds every figure measured so far. Each names the run that made it and says whether it comes from transistors (schematic netlists with junction areas and estimated wire loads), the model or an extracted layout. Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| function_tt: bitstream mean against DC input | ≤ 1.0 %FS | see CI | transistors | `signoff run signoff/regata.toml`, tracking at tt |
| int1_noise: integrator 1 input noise, 1 Hz to 4 kHz | ≤ 10 uVrms | 7.4 / 8.8 at -10 / 70 C | transistors, estimate from .noise | `signoff sim signoff/regata.toml noise --corner tt --at temp=-10,70` |
| ota1_gain: OTA1 DC gain loaded by integrator 2 | ≥ 60 dB | 85.7 / 78.8 at -10 / 70 C | transistors | `signoff sim signoff/regata.toml ota_gain --corner tt --at temp=-10,70` |
| ota1_offset: OTA1 input offset sigma, 40 samples | ≤ 3 mV | 0.16 mV | transistors | `signoff sim signoff/regata.toml ota_offset --corner tt --samples 40` |
| int1_pm / int1_cm_pm | ≥ 60 / 45 deg | 77.1 / 64.6 | transistors | `signoff sim signoff/regata.toml stability1 --corner tt` |
| int2_pm / int2_cm_pm | ≥ 60 / 45 deg | 74.0 / 88.3 | transistors | `signoff sim signoff/regata.toml stability2 --corner tt` |
| Loop delay, CLK pin to DAC1, worst overdrive | 5 ns at slow_cold (target) | 1.08 ns | transistors | `signoff sim signoff/regata.toml loop_delay --corner tt` |
| x1 step per clock at codes 0, 16, 31 | none yet | 0.287, 0.202, 0.158 V | transistors | `signoff sim signoff/regata.toml step --corner tt` |
| sndr, rc_residual, model_step | | not built | model | |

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
