regata integrator swing at -6 dBFS
* ============================================================================
* swing.sp  Whole modulator, x1 and x2 swing with a -6 dBFS tone (F3)
* ============================================================================
* Outside CI, `make swing-run` runs it at slow_cold (ss, wcs passives, 1.08 V,
* -10 C). Supplies, bias, clock and the logic-driven pins are those of
* tracking.sp; only the input and the trim code differ.

.include ../spice/regata.spice

.param tclk    = 976.5625n
.param vcm_in  = 0.6
.param tramp   = 10u
.param tstart  = 20u
.param nsettle = 64
.param nclk    = 2048
.param tw0     = {tstart + nsettle * tclk}
.param tstop   = {tw0 + nclk * tclk}
.param trim_code = 6

* The window's length and the code reach the control block as vectors, so
* that `--at nclk=100` or `--at trim_code=14` changes deck and measures alike.
.csparam nclk      = {nclk}
.csparam trim_code = {trim_code}

* ----------------------------------------------------------------------------
* Supplies, references and bias from the bench, as tracking.sp
* ----------------------------------------------------------------------------
vdd   vdd   0 pwl(0 0 {tramp} {vdd})
vrefp vrefp 0 pwl(0 0 {tramp} {vrefp})
vrefn vrefn 0 pwl(0 0 {tramp} {vrefn})
iib   vdd   ibias pwl(0 0 {tramp} {ibias})

* ----------------------------------------------------------------------------
* -6 dBFS tone, 1 kHz, through 100 ohm per leg
* ----------------------------------------------------------------------------
* Full scale is VREFP - VREFN = 0.8 V peak differential (the DAC reference),
* around the 0.6 V input common mode, so -6 dBFS is 0.401 V peak
* differential, 0.2005 V a leg. The tone starts at zero phase when the
* window opens, after the settling clocks.
* 1 kHz lies in the 4 kHz band and makes two whole cycles in the 2048
* clocks (fs/1024), so the window holds two peaks of each sign. Both signs
* have peaked by clock 768 (0.77 ms), before the 1.14 to 1.28 ms where the
* tracking bench stops at slow_cold and fast_hot (doc/failures.rst 2.5), so
* a run that stops there has still seen both. The ideal loop's x1 peak
* barely moves with the tone's frequency (0.250 to 0.261 V a side from
* 500 Hz to 4 kHz over the same 2048 clocks, model/coefficients.py), so
* nothing is lost against the 500 Hz of the sndr row.
.param ftone = 1k
.param atone = {(vrefp - vrefn) * pow(10, -6 / 20) / 2}
vicm scm  0    pwl(0 0 {tramp} {vcm_in})
vinp sinp scm  sin(0 {atone} {ftone} {tw0})
vinn sinn scm  sin(0 {-atone} {ftone} {tw0})
rinp sinp inp 100
rinn sinn inn 100

* ----------------------------------------------------------------------------
* Clock through 50 ohm with 2 ns edges, static controls, as tracking.sp
* ----------------------------------------------------------------------------
* Every vertex of the run is written out (scripts/clock.py, built by make
* swing-run), so that every clock edge is a breakpoint.
.include ../build/clock/swing.inc
rclk sclk clk 50

* TRIM, EXCITE, DITHER and EXCITE_EN come from the calibration logic's cells.
* The code (trim_code, above) is the one nearest nominal RC at slow_cold, where the search
* aims: R1 = 108.73 kOhm and C1 = 28.66 + 0.796 pF a code (README 1.6) make
* RC at code 6 0.5% above T/k1 (code 14, nominal at tt, is 20% above it and
* would shrink x1's steps by 17%). The excitation is off, as after the
* search.
.param tb0 = {trim_code - 2 * floor(trim_code / 2)}
.param tb1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param tb2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param tb3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param tb4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
vtb0 tin0 0 pwl(0 0 {tramp} {tb0 * vdd})
vtb1 tin1 0 pwl(0 0 {tramp} {tb1 * vdd})
vtb2 tin2 0 pwl(0 0 {tramp} {tb2 * vdd})
vtb3 tin3 0 pwl(0 0 {tramp} {tb3 * vdd})
vtb4 tin4 0 pwl(0 0 {tramp} {tb4 * vdd})
vcode_lo code_lo 0 0
xbt0 trim0     tin0    vdd 0 sg13g2_buf_1
xbt1 trim1     tin1    vdd 0 sg13g2_buf_1
xbt2 trim2     tin2    vdd 0 sg13g2_buf_1
xbt3 trim3     tin3    vdd 0 sg13g2_buf_1
xbt4 trim4     tin4    vdd 0 sg13g2_buf_1
xbex excite    code_lo vdd 0 sg13g2_buf_1
xbdt dither    code_lo vdd 0 sg13g2_buf_1
xben excite_en code_lo vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Modulator, loaded by the logic's input, as tracking.sp
* ----------------------------------------------------------------------------
cpad_inp  inp       0 1p
cpad_inn  inn       0 1p
cpad_clk  clk       0 1p
cpad_ib   ibias     0 1p
cpad_rp   vrefp     0 1p
cpad_rn   vrefn     0 1p

xdut inp inn clk trim0 trim1 trim2 trim3 trim4 excite dither excite_en vrefp vrefn
+ ibias bit bitb vdd 0 regata
xload_bit  bit  0 cparasitic c=10f
xload_bitb bitb 0 cparasitic c=10f

.tran 5n {tstop} 0 50n
.save v(bit) v(bitb) v(vdd) v(inp) v(inn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* ----------------------------------------------------------------------------
* Measures over the window, in the control block
* ----------------------------------------------------------------------------
* A .meas card makes batch ngspice run the transient a second time. The
* timing below repeats the .param values; nclk and the code come from the
* .csparam vectors. A run that stops short prints how far it got and its
* figures over the part that ran under names ending in _incomplete, never
* under the names of a complete run.

.control
run
let tclk    = 976.5625e-9
let tramp   = 10e-6
let w0      = 20e-6 + 64 * tclk
let nwin    = const.nclk
let wend    = w0 + nwin * tclk
let tend    = time[length(time) - 1]
let vsupply = v(vdd)[length(v(vdd)) - 1]
let code    = const.trim_code
echo "trim code $&code, window of $&nwin clocks from $&w0 s to $&wend s"

if tend lt w0 + tclk
  echo "INCOMPLETE: run ended at $&tend s, before the first clock of the window at $&w0 s; no figure"
else
  let wto = wend
  let complete = 1
  if tend lt wend - 1e-9
    let wto = tend
    let complete = 0
  end
  let nran = floor((wto - w0) / tclk + 1e-6)
  let bits = (v(bit) - v(bitb)) / vsupply
  let x1d  = v(xdut.x1p) - v(xdut.x1n)
  let x1d_abs = abs(x1d)
  let x2d_abs = abs(v(xdut.x2p) - v(xdut.x2n))
  meas tran m_x1p_lo min v(xdut.x1p) from=$&w0 to=$&wto
  meas tran m_x1p_hi max v(xdut.x1p) from=$&w0 to=$&wto
  meas tran m_x1n_lo min v(xdut.x1n) from=$&w0 to=$&wto
  meas tran m_x1n_hi max v(xdut.x1n) from=$&w0 to=$&wto
  meas tran m_x2p_lo min v(xdut.x2p) from=$&w0 to=$&wto
  meas tran m_x2p_hi max v(xdut.x2p) from=$&w0 to=$&wto
  meas tran m_x2n_lo min v(xdut.x2n) from=$&w0 to=$&wto
  meas tran m_x2n_hi max v(xdut.x2n) from=$&w0 to=$&wto
  meas tran m_x1d_pk max x1d_abs from=$&w0 to=$&wto
  meas tran m_x2d_pk max x2d_abs from=$&w0 to=$&wto
  meas tran m_bitmean avg bits from=$&w0 to=$&wto
  meas tran m_vin_pk max v(inp) from=$&w0 to=$&wto
* half the differential peak, the model's "peak V/side"
  let x1_side = m_x1d_pk / 2
  let x2_side = m_x2d_pk / 2
  let vin_pk  = (m_vin_pk - 0.6) * 2
  if complete eq 1
    echo "window complete: $&nran of $&nwin clocks"
    echo "clocks_run = $&nran"
    echo "vdd_v = $&vsupply"
    echo "vin_peak_diff_v = $&vin_pk"
    echo "bit_mean = $&m_bitmean"
    echo "x1p_min_v = $&m_x1p_lo"
    echo "x1p_max_v = $&m_x1p_hi"
    echo "x1n_min_v = $&m_x1n_lo"
    echo "x1n_max_v = $&m_x1n_hi"
    echo "x2p_min_v = $&m_x2p_lo"
    echo "x2p_max_v = $&m_x2p_hi"
    echo "x2n_min_v = $&m_x2n_lo"
    echo "x2n_max_v = $&m_x2n_hi"
    echo "x1_peak_side_v = $&x1_side"
    echo "x2_peak_side_v = $&x2_side"
  else
    echo "INCOMPLETE: run ended at $&tend s, $&nran of $&nwin clocks of the window; figures below cover those clocks only"
    echo "clocks_run_incomplete = $&nran"
    echo "vdd_v_incomplete = $&vsupply"
    echo "vin_peak_diff_v_incomplete = $&vin_pk"
    echo "bit_mean_incomplete = $&m_bitmean"
    echo "x1p_min_v_incomplete = $&m_x1p_lo"
    echo "x1p_max_v_incomplete = $&m_x1p_hi"
    echo "x1n_min_v_incomplete = $&m_x1n_lo"
    echo "x1n_max_v_incomplete = $&m_x1n_hi"
    echo "x2p_min_v_incomplete = $&m_x2p_lo"
    echo "x2p_max_v_incomplete = $&m_x2p_hi"
    echo "x2n_min_v_incomplete = $&m_x2n_lo"
    echo "x2n_max_v_incomplete = $&m_x2n_hi"
    echo "x1_peak_side_v_incomplete = $&x1_side"
    echo "x2_peak_side_v_incomplete = $&x2_side"
  end

* one sample a clock, a quarter clock after each rising edge, written to
* clocks.txt in the run folder (time, bit, x1p, x1n, x2p, x2n, vin), to see
* where in the tone the states went; after the figures, so that nothing
* here can keep them from printing
  let k0 = ceil((w0 - tramp) / tclk - 0.25)
  let k1 = floor((wto - tramp) / tclk - 0.25)
  let nbits = k1 - k0 + 1
  let x1p_t = v(xdut.x1p)
  let x1n_t = v(xdut.x1n)
  let x2p_t = v(xdut.x2p)
  let x2n_t = v(xdut.x2n)
  let vin_t = v(inp) - v(inn)
  set tranplot = $curplot
  setplot new
  let tsample = {$tranplot}.tramp + ({$tranplot}.k0 + vector({$tranplot}.nbits) + 0.25) * {$tranplot}.tclk
  setscale tsample
  let bit = interpolate({$tranplot}.bits)
  let x1p = interpolate({$tranplot}.x1p_t)
  let x1n = interpolate({$tranplot}.x1n_t)
  let x2p = interpolate({$tranplot}.x2p_t)
  let x2n = interpolate({$tranplot}.x2n_t)
  let vin = interpolate({$tranplot}.vin_t)
  set wr_singlescale
  set wr_vecnames
  wrdata clocks.txt bit x1p x1n x2p x2n vin
  setplot $tranplot
end
rusage all
.endc
.end
