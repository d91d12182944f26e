regata tracking of one DC input from power-up
* ============================================================================
* tracking.sp  Whole modulator, bitstream mean against a DC input
* ============================================================================
* One level a run. scripts/tracking.py runs vin = -0.4, 0 and +0.4 V side by
* side, restarts a run that ngspice stops, and applies the measures below to
* the stitched record.

.include ../spice/regata.spice

.param tclk    = 976.5625n
.param vcm_in  = 0.6
.param vin     = 0
.param tramp   = 10u
.param tstart  = 20u
.param nsettle = 64
.param nmeas   = 512
.param rref    = 100

* ----------------------------------------------------------------------------
* Supplies, references and bias from the bench
* ----------------------------------------------------------------------------
* rref is the largest reference source impedance that the datasheet allows
vdd   vdd   0 pwl(0 0 {tramp} {vdd})
vrefp srefp 0 pwl(0 0 {tramp} {vrefp})
vrefn srefn 0 pwl(0 0 {tramp} {vrefn})
rrefp srefp vrefp {rref}
rrefn srefn vrefn {rref}
iib   vdd   ibias pwl(0 0 {tramp} {ibias})

* ----------------------------------------------------------------------------
* Differential DC input through 100 ohm per leg
* ----------------------------------------------------------------------------
vinp sinp 0 pwl(0 0 {tramp} {vcm_in + vin / 2})
vinn sinn 0 pwl(0 0 {tramp} {vcm_in - vin / 2})
rinp sinp inp 100
rinn sinn inn 100

* ----------------------------------------------------------------------------
* Clock through 50 ohm, static controls
* ----------------------------------------------------------------------------
* The clock is written out vertex by vertex for the whole run (scripts/clock.py,
* built by make), so that every edge is a breakpoint. A repeating PWL drops
* the vertices of some periods from the breakpoints, and a step can then span
* the comparator's decision.
.include ../build/clock/tracking.inc
rclk sclk clk 50

* trim code 14 puts C1 at its nominal value
* The calibration logic holds TRIM, EXCITE, DITHER and EXCITE_EN static here,
* so sources behind its cells' 1 kOhm output resistance stand in for them.
vcode_hi code_hi 0 pwl(0 0 {tramp} {vdd})
vcode_lo code_lo 0 0
rbt0 trim0     code_lo 1k
rbt1 trim1     code_hi 1k
rbt2 trim2     code_hi 1k
rbt3 trim3     code_hi 1k
rbt4 trim4     code_lo 1k
rbex excite    code_lo 1k
rbdt dither    code_lo 1k
rben excite_en code_lo 1k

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

.tran 5n {tstart + (nsettle + nmeas) * tclk} 0 50n
.save v(bit) v(bitb) v(vdd) v(vrefp) v(vrefn) v(sinp) v(sinn) i(vdd) i(vrefp) i(vrefn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xcmp.qs) v(xdut.xcmp.clkbuf)

* ----------------------------------------------------------------------------
* Measures after the settling clocks
* ----------------------------------------------------------------------------
* Control-block measures only: a .meas card makes batch ngspice run the whole
* transient a second time. The timing repeats the .param values, because the
* measures also run on a loaded record, where no parameter exists.

.control
run
let tclk    = 976.5625e-9
let tramp   = 10e-6
let nmeas   = 512
let w0      = 20e-6 + 64 * tclk
let wend    = w0 + nmeas * tclk
let vsupply = v(vdd)[length(v(vdd)) - 1]
let vhalf   = vsupply / 2
let bits    = (v(bit) - v(bitb)) / vsupply
let vdiff   = v(sinp) - v(sinn)
let pin     = -(v(vdd) * i(vdd) + v(vrefp) * i(vrefp) + v(vrefn) * i(vrefn))
let cm1     = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2     = (v(xdut.x2p) + v(xdut.x2n)) / 2
meas tran mean  avg bits  from=$&w0 to=$&wend
meas tran vin_w avg vdiff from=$&w0 to=$&wend
meas tran pwr   avg pin   from=$&w0 to=$&wend
meas tran x1p_lo min v(xdut.x1p) from=$&w0 to=$&wend
meas tran x1p_hi max v(xdut.x1p) from=$&w0 to=$&wend
meas tran x1n_lo min v(xdut.x1n) from=$&w0 to=$&wend
meas tran x1n_hi max v(xdut.x1n) from=$&w0 to=$&wend
meas tran x2p_lo min v(xdut.x2p) from=$&w0 to=$&wend
meas tran x2p_hi max v(xdut.x2p) from=$&w0 to=$&wend
meas tran x2n_lo min v(xdut.x2n) from=$&w0 to=$&wend
meas tran x2n_hi max v(xdut.x2n) from=$&w0 to=$&wend

* output common modes settled, clock by clock
* The clock-average of each integrator's output common mode is compared with
* its mean over the window. A single point would see the DAC's edges. The
* scan runs into the first clock of the window, so a common mode still moving
* there puts t_cm past w0.
meas tran cm1_end avg cm1 from=$&w0 to=$&wend
meas tran cm2_end avg cm2 from=$&w0 to=$&wend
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

* SR latch changes while the StrongARM is in reset
* Each reset phase runs from a fall of the comparator's buffered clock to its
* next rise, and the latch must leave it in the state it entered with. A
* change there is a decision taken without the comparator, which a time step
* that spans the decision can give. The latch is read at both crossings by
* find-when, because a time passed through $& keeps six digits, 0.5 ns at
* this run's times. The bench clock's first rising edge is at tramp.
let latch_bad = 0
let k = 0
while k lt floor((wend - tramp) / tclk)
  let ta = tramp + (k + 0.25) * tclk
  let tb = tramp + (k + 0.75) * tclk
  meas tran q_fall find v(xdut.xcmp.qs) when v(xdut.xcmp.clkbuf)=$&vhalf fall=1 from=$&ta
  meas tran q_rise find v(xdut.xcmp.qs) when v(xdut.xcmp.clkbuf)=$&vhalf rise=1 from=$&tb
  if abs(q_rise - q_fall) gt vhalf
    let latch_bad = latch_bad + 1
  end
  let k = k + 1
end

* window truncation
* Over N clocks the first integrator's charge balance gives
* mean(bits) = vin / 0.8 V - dx1 / (N k1 0.8 V), with dx1 the change of x1
* across the window and k1 0.8 V = 0.216 V its step per clock at full
* scale. The figure is that term, from x1 at the ends of the window.
let x1d = v(xdut.x1p) - v(xdut.x1n)
meas tran x1d_a find x1d at=$&w0
meas tran x1d_b find x1d at=$&wend
let trunc = abs(x1d_b - x1d_a) / (nmeas * 0.216) * 100

* full scale is VREFP - VREFN = 0.8 V differential at the source
let err   = abs(mean - vin_w / 0.8) * 100
let power = pwr * 1e6

* a run that stopped short prints no figure; the end time and the window's
* close differ by rounding only, hence the 1 ns allowance
let tend = time[length(time) - 1]
if tend lt wend - 1e-9
  echo "run ended at $&tend s, before the window closed at $&wend s"
else
if t_cm gt w0
  echo "common modes settled at $&t_cm s, after the window opened at $&w0 s"
else
  echo "vin_v = $&vin_w"
  echo "bit_mean = $&mean"
  echo "error_pct = $&err"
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
  echo "latch_reset_clocks = $&latch_bad"
end
end
rusage all
.endc
.end
