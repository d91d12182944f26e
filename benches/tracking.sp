regata tracking of DC inputs from power-up
* ============================================================================
* tracking.sp  Whole modulator, bitstream mean against DC input
* ============================================================================

.include ../spice/regata.spice

.param tclk   = 976.5625n
.param vcm_in = 0.6
.param tramp  = 10u
.param tstart = 20u
.param nsettle = 64
.param nmeas   = 512
.param tlevel  = {(nsettle + nmeas) * tclk}

* ----------------------------------------------------------------------------
* Supplies, references and bias from the bench
* ----------------------------------------------------------------------------
vdd   vdd   0 pwl(0 0 {tramp} {vdd})
vrefp vrefp 0 pwl(0 0 {tramp} {vrefp})
vrefn vrefn 0 pwl(0 0 {tramp} {vrefn})
iib   vdd   ibias pwl(0 0 {tramp} {ibias})

* ----------------------------------------------------------------------------
* Differential DC input, -0.4, 0, +0.4 V, through 100 ohm per leg
* ----------------------------------------------------------------------------
.param t2 = {tstart + tlevel}
.param t3 = {tstart + 2 * tlevel}
vinp sinp 0 pwl(0 0 {tramp} {vcm_in - 0.2} {t2} {vcm_in - 0.2} {t2 + 1u} {vcm_in}
+ {t3} {vcm_in} {t3 + 1u} {vcm_in + 0.2})
vinn sinn 0 pwl(0 0 {tramp} {vcm_in + 0.2} {t2} {vcm_in + 0.2} {t2 + 1u} {vcm_in}
+ {t3} {vcm_in} {t3 + 1u} {vcm_in - 0.2})
rinp sinp inp 100
rinn sinn inn 100

* ----------------------------------------------------------------------------
* Clock through 50 ohm with 1 ns edges, static controls
* ----------------------------------------------------------------------------
* Each 1 ns edge is drawn with a vertex every 0.1 ns, and every vertex of
* the run is written out (scripts/clock.py, built by make), because a
* repeating PWL drops the vertices of some periods from the breakpoints. No
* time step then spans the comparator's decision: PSP103 has no voltage
* limiting, and a Newton iterate across the decision can run away to NaN,
* from which ngspice does not recover.
.include ../build/clock/tracking.inc
rclk sclk clk 50

* trim code 14 puts C1 at its nominal value
* TRIM, EXCITE, DITHER and EXCITE_EN come from the calibration logic's cells
vcode_hi code_hi 0 pwl(0 0 {tramp} {vdd})
vcode_lo code_lo 0 0
xbt0 trim0     code_lo vdd 0 sg13g2_buf_1
xbt1 trim1     code_hi vdd 0 sg13g2_buf_1
xbt2 trim2     code_hi vdd 0 sg13g2_buf_1
xbt3 trim3     code_hi vdd 0 sg13g2_buf_1
xbt4 trim4     code_lo vdd 0 sg13g2_buf_1
xbex excite    code_lo vdd 0 sg13g2_buf_1
xbdt dither    code_lo vdd 0 sg13g2_buf_1
xben excite_en code_lo vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Modulator, loaded by the logic's input
* ----------------------------------------------------------------------------
* pad and ESD capacitance at every pad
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

.tran 5n {tstart + 3 * tlevel} 0 50n
.save v(bit) v(bitb) v(vdd) v(vrefp) v(vrefn) i(vdd) i(vrefp) i(vrefn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* ----------------------------------------------------------------------------
* Measures, one window per level after the settling clocks
* ----------------------------------------------------------------------------
* Control-block measures only: a .meas card makes batch ngspice run the whole
* transient a second time. The timing below repeats the .param values.

.control
run
let tclk   = 976.5625e-9
let w0     = 20e-6 + 64 * tclk
let tlevel = 576 * tclk
let nmeas  = 512
let wlen   = nmeas * tclk
let w0end  = w0 + wlen
let w1     = w0 + tlevel
let w1end  = w1 + wlen
let w2     = w0 + 2 * tlevel
let w2end  = w2 + wlen
let vsupply = v(vdd)[length(v(vdd)) - 1]
let bits = (v(bit) - v(bitb)) / vsupply
let pin  = -(v(vdd) * i(vdd) + v(vrefp) * i(vrefp) + v(vrefn) * i(vrefn))
let tramp = 10e-6
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
meas tran mean0 avg bits from=$&w0 to=$&w0end
meas tran mean1 avg bits from=$&w1 to=$&w1end
meas tran mean2 avg bits from=$&w2 to=$&w2end
meas tran pwr avg pin from=$&w0 to=$&w2end
meas tran x1p_lo min v(xdut.x1p) from=$&w0 to=$&w2end
meas tran x1p_hi max v(xdut.x1p) from=$&w0 to=$&w2end
meas tran x1n_lo min v(xdut.x1n) from=$&w0 to=$&w2end
meas tran x1n_hi max v(xdut.x1n) from=$&w0 to=$&w2end
meas tran x2p_lo min v(xdut.x2p) from=$&w0 to=$&w2end
meas tran x2p_hi max v(xdut.x2p) from=$&w0 to=$&w2end
meas tran x2n_lo min v(xdut.x2n) from=$&w0 to=$&w2end
meas tran x2n_hi max v(xdut.x2n) from=$&w0 to=$&w2end

* output common modes settled, clock by clock
* The clock-average of each integrator's output common mode is compared with
* its mean over the first window. A single point would see the DAC's edges.
* The scan runs into the first clock of the window, so a common mode still
* moving there puts t_cm past w0.
meas tran cm1_end avg cm1 from=$&w0 to=$&w0end
meas tran cm2_end avg cm2 from=$&w0 to=$&w0end
let t_cm = tramp
let k = 0
while k le floor((w0 - tramp) / tclk)
  let ta = tramp + k * tclk
  let tb = ta + tclk
  meas tran cm1_clk avg cm1 from=$&ta to=$&tb
  meas tran cm2_clk avg cm2 from=$&ta to=$&tb
  if abs(cm1_clk - cm1_end) gt 0.01 or abs(cm2_clk - cm2_end) gt 0.01
    let t_cm = tb
  end
  let k = k + 1
end
let cm_settle = (t_cm - tramp) * 1e6

* window truncation
* Over N clocks the first integrator's charge balance gives
* mean(bits) = vin / 0.8 V - dx1 / (N k1 0.8 V), with dx1 the change of x1
* across the window and k1 0.8 V = 0.216 V its step per clock at full
* scale. x1 stays within 0.28 to 0.93 V per side, which bounds the term at
* 1.2 %FS for N = nmeas = 512. The figure below is the term itself, from x1
* at the ends of each window.
let x1d = v(xdut.x1p) - v(xdut.x1n)
meas tran x1d_0a find x1d at=$&w0
meas tran x1d_0b find x1d at=$&w0end
meas tran x1d_1a find x1d at=$&w1
meas tran x1d_1b find x1d at=$&w1end
meas tran x1d_2a find x1d at=$&w2
meas tran x1d_2b find x1d at=$&w2end
let trunc0 = abs(x1d_0b - x1d_0a) / (nmeas * 0.216) * 100
let trunc1 = abs(x1d_1b - x1d_1a) / (nmeas * 0.216) * 100
let trunc2 = abs(x1d_2b - x1d_2a) / (nmeas * 0.216) * 100
let trunc = max(trunc0, max(trunc1, trunc2))

* full scale is VREFP - VREFN = 0.8 V differential
let err0 = abs(mean0 + 0.5) * 100
let err1 = abs(mean1) * 100
let err2 = abs(mean2 - 0.5) * 100
let worst = max(err0, max(err1, err2))
let power = pwr * 1e6

* a run that stopped short prints no figure; the end time and the last
* window's close differ by rounding only, hence the 1 ns allowance
let tend = time[length(time) - 1]
if tend lt w2end - 1e-9
  echo "run ended at $&tend s, before the last window closed at $&w2end s"
else
if t_cm gt w0
  echo "common modes settled at $&t_cm s, after the first window opened at $&w0 s"
else
  echo "vin -0.4 V: bit mean $&mean0, error $&err0 %FS"
  echo "vin  0.0 V: bit mean $&mean1, error $&err1 %FS"
  echo "vin +0.4 V: bit mean $&mean2, error $&err2 %FS"
  echo "error_pct = $&worst"
  echo "power_uw = $&power"
  echo "x1p_min_v = $&x1p_lo"
  echo "x1p_max_v = $&x1p_hi"
  echo "x1n_min_v = $&x1n_lo"
  echo "x1n_max_v = $&x1n_hi"
  echo "x2p_min_v = $&x2p_lo"
  echo "x2p_max_v = $&x2p_hi"
  echo "x2n_min_v = $&x2n_lo"
  echo "x2n_max_v = $&x2n_hi"
  echo "cm_settle_us = $&cm_settle"
  echo "window_truncation_pct = $&trunc"
end
end
rusage all
.endc
.end
