regata search measure on transistors at one fixed trim code
* ============================================================================
* measure.sp  Whole modulator, search blocks at a fixed code
* ============================================================================
* Run by model/measure_run.py, which puts the run's header, the netlist, the
* top and the drive of EXCITE and DITHER (drive.inc, written for the search
* constants, with the kit's buffer cell) in place of the tokens below.

$SIGNOFF_HEADER
$SIGNOFF_NETLIST
$REGATA_TOP

.param tclk      = 976.5625n
.param vcm_in    = 0.6
.param tramp     = 10u
.param trim_code = 10
$DRIVE

* ----------------------------------------------------------------------------
* Supplies, references and bias, as tracking.sp
* ----------------------------------------------------------------------------
vdd   vdd   0 pwl(0 0 {tramp} {vdd})
vrefp vrefp 0 pwl(0 0 {tramp} {vrefp})
vrefn vrefn 0 pwl(0 0 {tramp} {vrefn})
iib   vdd   ibias pwl(0 0 {tramp} {ibias})

* ----------------------------------------------------------------------------
* Input shorted at the common mode, as the search requires
* ----------------------------------------------------------------------------
vicm scm 0 pwl(0 0 {tramp} {vcm_in})
rinp scm inp 100
rinn scm inn 100

* ----------------------------------------------------------------------------
* Clock through 50 ohm with 1 ns edges, as tracking.sp
* ----------------------------------------------------------------------------
vclk sclk 0 pwl(0 0 0.1n {0.1 * vdd} 0.2n {0.2 * vdd} 0.3n {0.3 * vdd} 0.4n {0.4 * vdd} 0.5n {0.5 * vdd} 0.6n {0.6 * vdd} 0.7n {0.7 * vdd} 0.8n {0.8 * vdd} 0.9n {0.9 * vdd} 1n {1 * vdd}
+ {tclk / 2} {vdd} {tclk / 2 + 0.1n} {0.9 * vdd} {tclk / 2 + 0.2n} {0.8 * vdd} {tclk / 2 + 0.3n} {0.7 * vdd} {tclk / 2 + 0.4n} {0.6 * vdd} {tclk / 2 + 0.5n} {0.5 * vdd} {tclk / 2 + 0.6n} {0.4 * vdd} {tclk / 2 + 0.7n} {0.3 * vdd} {tclk / 2 + 0.8n} {0.2 * vdd} {tclk / 2 + 0.9n} {0.1 * vdd} {tclk / 2 + 1n} {0 * vdd}
+ {tclk} 0) r=0 td={tramp}
rclk sclk clk 50

* ----------------------------------------------------------------------------
* Logic pins through the logic's own cells
* ----------------------------------------------------------------------------
* TRIM is held at trim_code. EXCITE, DITHER and EXCITE_EN follow drive.inc
* (sources exc_in, dth_in, en_in).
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
xbt0 trim0     tin0   vdd 0 sg13g2_buf_1
xbt1 trim1     tin1   vdd 0 sg13g2_buf_1
xbt2 trim2     tin2   vdd 0 sg13g2_buf_1
xbt3 trim3     tin3   vdd 0 sg13g2_buf_1
xbt4 trim4     tin4   vdd 0 sg13g2_buf_1
xbex excite    exc_in vdd 0 sg13g2_buf_1
xbdt dither    dth_in vdd 0 sg13g2_buf_1
xben excite_en en_in  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Modulator, loaded by the logic's input, as tracking.sp
* ----------------------------------------------------------------------------
cpad_inp  inp       0 1p
cpad_inn  inn       0 1p
cpad_clk  clk       0 1p
cpad_ib   ibias     0 1p
cpad_rp   vrefp     0 1p
cpad_rn   vrefn     0 1p

xdut inp inn clk trim0 trim1 trim2 trim3 trim4 excite dither excite_en vrefp vrefn ibias
+ bit bitb vdd 0 regata
xload_bit  bit  0 cparasitic c=10f
xload_bitb bitb 0 cparasitic c=10f

.tran 5n {tstop} 0 50n
.save v(bit) v(bitb) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* ----------------------------------------------------------------------------
* Bits, one a clock
* ----------------------------------------------------------------------------
* The bit of clock k is read a quarter clock after rising edge k0 + k, where
* the latch has long settled, and written with its time to bits.txt.
.control
run
let tclk  = 976.5625e-9
let tramp = 10e-6
let k0    = const.first_edge
let nbits = const.clocks
let tend  = time[length(time) - 1]
let tlast = tramp + (k0 + nbits - 1 + 0.25) * tclk
if tend lt tlast
  echo "INCOMPLETE: run ended at $&tend s, before the last bit at $&tlast s"
else
  let vsupply = v(vdd)[length(v(vdd)) - 1]
  let bits = (v(bit) - v(bitb)) / vsupply
  meas tran x1p_lo min v(xdut.x1p) from=$&tramp to=$&tend
  meas tran x1p_hi max v(xdut.x1p) from=$&tramp to=$&tend
  meas tran x2p_lo min v(xdut.x2p) from=$&tramp to=$&tend
  meas tran x2p_hi max v(xdut.x2p) from=$&tramp to=$&tend
  echo "x1p_min_v = $&x1p_lo"
  echo "x1p_max_v = $&x1p_hi"
  echo "x2p_min_v = $&x2p_lo"
  echo "x2p_max_v = $&x2p_hi"
  set tranplot = $curplot
  setplot new
  let tsample = {$tranplot}.tramp + ({$tranplot}.k0 + vector({$tranplot}.nbits) + 0.25) * {$tranplot}.tclk
  setscale tsample
  let bs = interpolate({$tranplot}.bits)
  set wr_singlescale
  wrdata bits.txt bs
  setplot $tranplot
  echo "bits_written = $&nbits"
end
rusage all
.endc
.end
