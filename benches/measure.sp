regata block power of the trim search at a fixed code, input shorted, excitation and dither on
* ============================================================================
* measure.sp  Whole modulator, two blocks of the search's measure
* ============================================================================
* Outside CI, `make measure-run` runs it at tt at two trim codes side by
* side, and model/measure.py takes the block power of each from the bits.
* Supplies, bias and the logic's cells are those of tracking.sp, and the
* input is shorted at the common mode. The clock, EXCITE, DITHER and
* EXCITE_EN come from build/measure/stimulus.inc, which model/measure.py
* writes from the search's constants: nsettle clocks with EXCITE_EN low,
* then two blocks of S + L clocks with the excitation and the LFSR dither
* exactly as the search applies them from its start.

.include ../spice/regata.spice
.include ../build/measure/stimulus.inc

.param tclk    = 976.5625n
.param vcm_in  = 0.6
.param tramp   = 10u
.param tstop   = {tramp + nclocks * tclk}
.param trim_code = 10

* The code and the clock counts reach the control block as vectors
.csparam trim_code = {trim_code}
.csparam nclocks   = {nclocks}
.csparam nsettle   = {nsettle}
.csparam nblock    = {nblock}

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
* Clock and the logic's outputs
* ----------------------------------------------------------------------------
* The stimulus is written out for the whole run by scripts/clock.py, so
* that every clock edge is a breakpoint. A repeating PWL loses some of
* them, and the SR latch then changes during the StrongARM's reset. The
* clock is vclk on sclk, with 2 ns edges as in tracking.sp. The logic's
* outputs (exc_in, dth_in, en_in) change with the clock's rising edge, over
* 2 ns.
rclk sclk clk 50

* TRIM holds the code for the whole run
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

* the logic's output cells
xbt0 trim0     tin0    vdd 0 sg13g2_buf_1
xbt1 trim1     tin1    vdd 0 sg13g2_buf_1
xbt2 trim2     tin2    vdd 0 sg13g2_buf_1
xbt3 trim3     tin3    vdd 0 sg13g2_buf_1
xbt4 trim4     tin4    vdd 0 sg13g2_buf_1
xbex excite    exc_in  vdd 0 sg13g2_buf_1
xbdt dither    dth_in  vdd 0 sg13g2_buf_1
xben excite_en en_in   vdd 0 sg13g2_buf_1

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
* Bits a clock, in the control block
* ----------------------------------------------------------------------------
* A .meas card makes batch ngspice run the transient a second time. Every
* signal is read once a clock, a quarter clock after each rising edge, and
* written to clocks.txt in the run folder (time, bit, excite, dither,
* excite_en, x1p, x1n, x2p, x2n), where model/measure.py reads it. A run
* that stops short prints how far it got and no figure.

.control
run
let tclk    = 976.5625e-9
let tramp   = 10e-6
let nclk    = const.nclocks
let k0      = const.nsettle
let nblock  = const.nblock
let code    = const.trim_code
let tend    = time[length(time) - 1]
let vsupply = v(vdd)[length(v(vdd)) - 1]
let w0      = tramp + k0 * tclk
let wend    = w0 + 2 * nblock * tclk
echo "trim code $&code, two blocks of $&nblock clocks from $&w0 s to $&wend s"

if tend lt tramp + (nclk - 1) * tclk
  let nran = floor((tend - tramp) / tclk)
  echo "INCOMPLETE: run ended at $&tend s after $&nran of $&nclk clocks; no figure"
else
  let bits = (v(bit) - v(bitb)) / vsupply
  let exc  = v(excite) / vsupply
  let dth  = v(dither) / vsupply
  let ena  = v(excite_en) / vsupply
  meas tran m_x1p_lo min v(xdut.x1p) from=$&w0 to=$&wend
  meas tran m_x1p_hi max v(xdut.x1p) from=$&w0 to=$&wend
  meas tran m_x1n_lo min v(xdut.x1n) from=$&w0 to=$&wend
  meas tran m_x1n_hi max v(xdut.x1n) from=$&w0 to=$&wend
  meas tran m_x2p_lo min v(xdut.x2p) from=$&w0 to=$&wend
  meas tran m_x2p_hi max v(xdut.x2p) from=$&w0 to=$&wend
  meas tran m_x2n_lo min v(xdut.x2n) from=$&w0 to=$&wend
  meas tran m_x2n_hi max v(xdut.x2n) from=$&w0 to=$&wend
  meas tran m_bitmean avg bits from=$&w0 to=$&wend
  echo "clocks_run = $&nclk"
  echo "vdd_v = $&vsupply"
  echo "bit_mean = $&m_bitmean"
  echo "x1p_min_v = $&m_x1p_lo"
  echo "x1p_max_v = $&m_x1p_hi"
  echo "x1n_min_v = $&m_x1n_lo"
  echo "x1n_max_v = $&m_x1n_hi"
  echo "x2p_min_v = $&m_x2p_lo"
  echo "x2p_max_v = $&m_x2p_hi"
  echo "x2n_min_v = $&m_x2n_lo"
  echo "x2n_max_v = $&m_x2n_hi"

* one sample a clock, clocks 0 to nclk - 1 counted from the first rising edge
  let x1p_t = v(xdut.x1p)
  let x1n_t = v(xdut.x1n)
  let x2p_t = v(xdut.x2p)
  let x2n_t = v(xdut.x2n)
  set tranplot = $curplot
  setplot new
  set sampplot = $curplot
  let tsample = {$tranplot}.tramp + (vector({$tranplot}.nclk) + 0.25) * {$tranplot}.tclk
  setscale tsample
  let bs  = interpolate({$tranplot}.bits)
  let es  = interpolate({$tranplot}.exc)
  let ds  = interpolate({$tranplot}.dth)
  let ens = interpolate({$tranplot}.ena)
  let x1p = interpolate({$tranplot}.x1p_t)
  let x1n = interpolate({$tranplot}.x1n_t)
  let x2p = interpolate({$tranplot}.x2p_t)
  let x2n = interpolate({$tranplot}.x2n_t)
  set wr_singlescale
  set wr_vecnames
  wrdata clocks.txt bs es ds ens x1p x1n x2p x2n
  setplot $tranplot
end
rusage all
.endc
.end
