regata overload at trim codes far below nominal RC, input shorted, excitation on
* ============================================================================
* overload.sp  Whole modulator, x1 peaks and bit runs at a low trim code (F7)
* ============================================================================
* Outside CI, `make overload-run` runs it at fast_hot (ff, bcs passives,
* 1.32 V, 70 C) at trim codes 0 and 2, the codes that the search from code 0
* applies first (c = 1 dithered by one code), where RC is 43% and 40% low.
* Supplies, bias and the logic's cells are those of tracking.sp, and the
* input is shorted at the common mode. The clock, EXCITE and DITHER come
* from build/overload/stimulus.inc, which model/overload.py writes for
* nclocks clocks: the excitation and the LFSR dither exactly as the search
* applies them from its start at the first clock.

.include ../spice/regata.spice
.include ../build/overload/stimulus.inc

.param tclk    = 976.5625n
.param vcm_in  = 0.6
.param tramp   = 10u
.param tstart  = 20u
.param nsettle = 64
.param nclk    = 2048
.param tw0     = {tstart + nsettle * tclk}
.param tstop   = {tw0 + nclk * tclk}
.param trim_code = 0

* The window's length and the code reach the control block as vectors, so
* that `--at nclk=100` or `--at trim_code=2` changes deck and measures alike.
.csparam nclk      = {nclk}
.csparam trim_code = {trim_code}
.csparam nclocks   = {nclocks}

* ----------------------------------------------------------------------------
* Supplies, references and bias from the bench, as tracking.sp
* ----------------------------------------------------------------------------
vdd   vdd   0 pwl(0 0 {tramp} {vdd})
vrefp vrefp 0 pwl(0 0 {tramp} {vrefp})
vrefn vrefn 0 pwl(0 0 {tramp} {vrefn})
iib   vdd   ibias pwl(0 0 {tramp} {ibias})

* ----------------------------------------------------------------------------
* Input shorted at the common mode, through 100 ohm per leg
* ----------------------------------------------------------------------------
vicm scm 0 pwl(0 0 {tramp} {vcm_in})
rinp scm inp 100
rinn scm inn 100

* ----------------------------------------------------------------------------
* Clock through 50 ohm with 2 ns edges, static controls, as tracking.sp
* ----------------------------------------------------------------------------
* The clock (vclk on sclk) and the logic's outputs are written out for the
* whole run by scripts/clock.py, so that every clock edge is a breakpoint.
* A repeating PWL loses some of them, and the SR latch then changes during
* the StrongARM's reset.
rclk sclk clk 50

* TRIM, EXCITE, DITHER and EXCITE_EN come from the calibration logic's cells.
* The code is held at trim_code (above) for the whole run, as one block of
* the search holds it.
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
vcode_hi code_hi 0 pwl(0 0 {tramp} {vdd})
xbt0 trim0     tin0    vdd 0 sg13g2_buf_1
xbt1 trim1     tin1    vdd 0 sg13g2_buf_1
xbt2 trim2     tin2    vdd 0 sg13g2_buf_1
xbt3 trim3     tin3    vdd 0 sg13g2_buf_1
xbt4 trim4     tin4    vdd 0 sg13g2_buf_1
xben excite_en code_hi vdd 0 sg13g2_buf_1

* EXCITE and DITHER as rtl/regata_cal.sv drives them while the search runs:
* registers on the rising clock edge, excite <= phase_next[3] (8 clocks
* low, then 8 high, fs/16) and dither <= lfsr_next[0] (x^15 + x^14 + 1,
* seed 1), both counting from the first clock. They change with the
* clock's rising edge over 1 ns, and the cells add their own delay.
* EXCITE_EN, which is the logic's running flag, is high throughout.
xbex excite    exc_in  vdd 0 sg13g2_buf_1
xbdt dither    dth_in  vdd 0 sg13g2_buf_1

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
.save v(bit) v(bitb) v(vdd) v(excite) v(dither) v(excite_en)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* ----------------------------------------------------------------------------
* Measures over the window, in the control block
* ----------------------------------------------------------------------------
* A .meas card makes batch ngspice run the transient a second time. The
* timing below repeats the .param values; nclk and the code come from the
* .csparam vectors. A run that stops short prints how far it got and its
* figures over the part that ran under names ending in _incomplete, never
* under the names of a complete run.
*
* Bit runs: the bitstream is read once a clock, a quarter clock after each
* rising edge (the latch has settled within a few ns, and the falling edge
* is a quarter clock later), by interpolating it onto those instants in a
* plot of its own. A run is a stretch of equal bits; one cut by the window's
* ends counts with the part inside. "Long" runs are those of more than 16
* clocks, which the logic takes as overload (RUN_LIMIT in
* rtl/regata_cal_pkg.sv).
*
* The stimulus holds the clock for nclocks clocks and then stops it. A
* window that reaches beyond them (`--at nclk=` above 2048) ends the run
* before it starts, because its bits would be those of a stopped clock.

.control
let nstim = const.nclocks
let tneed = 20e-6 + (64 + const.nclk) * 976.5625e-9
if tneed gt 10e-6 + nstim * 976.5625e-9
  echo "STIMULUS SHORT: build/overload/stimulus.inc holds $&nstim clocks, the window runs to $&tneed s; no figure"
  quit 1
end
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
  let exc  = v(excite) / vsupply
  let dth  = v(dither) / vsupply
  meas tran m_x1p_lo min v(xdut.x1p) from=$&w0 to=$&wto
  meas tran m_x1p_hi max v(xdut.x1p) from=$&w0 to=$&wto
  meas tran m_x1n_lo min v(xdut.x1n) from=$&w0 to=$&wto
  meas tran m_x1n_hi max v(xdut.x1n) from=$&w0 to=$&wto
  meas tran m_x2p_lo min v(xdut.x2p) from=$&w0 to=$&wto
  meas tran m_x2p_hi max v(xdut.x2p) from=$&w0 to=$&wto
  meas tran m_x2n_lo min v(xdut.x2n) from=$&w0 to=$&wto
  meas tran m_x2n_hi max v(xdut.x2n) from=$&w0 to=$&wto
  meas tran m_bitmean avg bits from=$&w0 to=$&wto
  meas tran m_excmean avg exc from=$&w0 to=$&wto
  meas tran m_dthmean avg dth from=$&w0 to=$&wto
  meas tran m_en_lo min v(excite_en) from=$&w0 to=$&wto

* one sample a clock, clocks k0 to k1 counted from the first rising edge
  let k0 = ceil((w0 - tramp) / tclk - 0.25)
  let k1 = floor((wto - tramp) / tclk - 0.25)
  let nbits = k1 - k0 + 1
  set tranplot = $curplot
  setplot new
  set sampplot = $curplot
  let tsample = {$tranplot}.tramp + ({$tranplot}.k0 + vector({$tranplot}.nbits) + 0.25) * {$tranplot}.tclk
  setscale tsample
  let bs = interpolate({$tranplot}.bits)
  let es = interpolate({$tranplot}.exc)
  let n = {$tranplot}.nbits
  let k = 0
  let len = 0
  let longest = 0
  let nlong = 0
  let prev = 0
  let nflip = 0
  let exc_flips = 0
  let eprev = 0
  while k lt n
    let b = bs[k] gt 0
    let e = es[k] gt 0.5
    if k gt 0 and b eq prev
      let len = len + 1
    else
      if len gt 16
        let nlong = nlong + 1
      end
      if k gt 0
        let nflip = nflip + 1
      end
      let len = 1
    end
    if k gt 0 and e ne eprev
      let exc_flips = exc_flips + 1
    end
    if len gt longest
      let longest = len
    end
    let prev = b
    let eprev = e
    let k = k + 1
  end
  if len gt 16
    let nlong = nlong + 1
  end
  setplot $tranplot
  let longest   = {$sampplot}.longest
  let nlong     = {$sampplot}.nlong
  let nflip     = {$sampplot}.nflip
  let exc_flips = {$sampplot}.exc_flips
* EXCITE's toggles per clock, 1/8 at fs/16
  let exc_rate = exc_flips / nbits
  if complete eq 1
    echo "window complete: $&nran of $&nwin clocks, $&nbits bits read"
    echo "clocks_run = $&nran"
    echo "bits_read = $&nbits"
    echo "vdd_v = $&vsupply"
    echo "bit_mean = $&m_bitmean"
    echo "excite_mean = $&m_excmean"
    echo "excite_toggles_per_clock = $&exc_rate"
    echo "dither_mean = $&m_dthmean"
    echo "excite_en_min_v = $&m_en_lo"
    echo "x1p_min_v = $&m_x1p_lo"
    echo "x1p_max_v = $&m_x1p_hi"
    echo "x1n_min_v = $&m_x1n_lo"
    echo "x1n_max_v = $&m_x1n_hi"
    echo "x2p_min_v = $&m_x2p_lo"
    echo "x2p_max_v = $&m_x2p_hi"
    echo "x2n_min_v = $&m_x2n_lo"
    echo "x2n_max_v = $&m_x2n_hi"
    echo "longest_bit_run_clocks = $&longest"
    echo "bit_runs_over_16 = $&nlong"
    echo "bit_changes = $&nflip"
  else
    echo "INCOMPLETE: run ended at $&tend s, $&nran of $&nwin clocks of the window; figures below cover those clocks only"
    echo "clocks_run_incomplete = $&nran"
    echo "bits_read_incomplete = $&nbits"
    echo "vdd_v_incomplete = $&vsupply"
    echo "bit_mean_incomplete = $&m_bitmean"
    echo "excite_mean_incomplete = $&m_excmean"
    echo "excite_toggles_per_clock_incomplete = $&exc_rate"
    echo "dither_mean_incomplete = $&m_dthmean"
    echo "excite_en_min_v_incomplete = $&m_en_lo"
    echo "x1p_min_v_incomplete = $&m_x1p_lo"
    echo "x1p_max_v_incomplete = $&m_x1p_hi"
    echo "x1n_min_v_incomplete = $&m_x1n_lo"
    echo "x1n_max_v_incomplete = $&m_x1n_hi"
    echo "x2p_min_v_incomplete = $&m_x2p_lo"
    echo "x2p_max_v_incomplete = $&m_x2p_hi"
    echo "x2n_min_v_incomplete = $&m_x2n_lo"
    echo "x2n_max_v_incomplete = $&m_x2n_hi"
    echo "longest_bit_run_clocks_incomplete = $&longest"
    echo "bit_runs_over_16_incomplete = $&nlong"
    echo "bit_changes_incomplete = $&nflip"
  end

* the samples a clock, written to clocks.txt in the run folder (time, bit,
* excite, dither, x1p, x1n, x2p, x2n), to see when the states went where
* and for model/overload.py to check EXCITE and DITHER; after the figures,
* so that nothing here can keep them from printing
  let x1p_t = v(xdut.x1p)
  let x1n_t = v(xdut.x1n)
  let x2p_t = v(xdut.x2p)
  let x2n_t = v(xdut.x2n)
  setplot $sampplot
  let ds  = interpolate({$tranplot}.dth)
  let x1p = interpolate({$tranplot}.x1p_t)
  let x1n = interpolate({$tranplot}.x1n_t)
  let x2p = interpolate({$tranplot}.x2p_t)
  let x2n = interpolate({$tranplot}.x2n_t)
  set wr_singlescale
  set wr_vecnames
  wrdata clocks.txt bs es ds x1p x1n x2p x2n
  setplot $tranplot
end
rusage all
.endc
.end
