regata first integrator step per clock at trim codes 0, 16 and 31
* ============================================================================
* step.sp  Integrator 1 with the DAC, output step per clock
* ============================================================================
* Three copies of integrator 1, each with its own dac and bias, differ only in
* the trim code. The bit holds for two clocks at a time, and x1's ramp across
* the middle of each pair is one DAC step. A 1 GOhm leak across each bank
* gives the integrator a DC operating point and moves the step by less than
* 0.01%. An inductor would hold the operating point's common-mode current
* through the run and pull the summing nodes away from mid-rail.

.param tclk  = 976.5625n
* The operating point can fail at slow_cold and start the run with OTA1's
* outputs at the supply, which CMFB1 recovers from within about 5 us.
.param tedge = 40u

* ----------------------------------------------------------------------------
* Supplies, references, bias and shorted input
* ----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp 10
rrefn refn vrefn 10
cdecp vrefp 0    1n
cdecn vrefn 0    1n
vin   sin  0 {(vrefp + vrefn) / 2}
rin   sin  vin 100
vlo   lo   0 0
vhi   hi   0 {vdd}

* bit pattern from the bench: both levels at mid-rail for the operating
* point, then two clocks high, two low and two high
vq  sq  0 pwl(
+ 0 {vdd / 2} {tedge} {vdd / 2} {tedge + 0 * tclk + 1n} {vdd} {tedge + 2 * tclk} {vdd}
+ {tedge + 2 * tclk + 1n} 0 {tedge + 4 * tclk} 0 {tedge + 4 * tclk + 1n} {vdd} {tedge + 6 * tclk} {vdd})
vqb sqb 0 pwl(
+ 0 {vdd / 2} {tedge} {vdd / 2} {tedge + 0 * tclk + 1n} 0 {tedge + 2 * tclk} 0
+ {tedge + 2 * tclk + 1n} {vdd} {tedge + 4 * tclk} {vdd} {tedge + 4 * tclk + 1n} 0 {tedge + 6 * tclk} 0)
rq  sq  q  50
rqb sqb qb 50

* ----------------------------------------------------------------------------
* One copy per code: trim bits t0..t4
* ----------------------------------------------------------------------------
.subckt stepcopy q qb vin vrefp vrefn outp outn c0 c1 c2 c3 c4 vdd lo
* trim bits driven as a logic output would drive them
rt0 c0 t0 1k
rt1 c1 t1 1k
rt2 c2 t2 1k
rt3 c3 t3 1k
rt4 c4 t4 1k
iib   vdd ibias {ibias}
xbias ibias ib_ota ib_cmfb ib2_ota ib2_cmfb vdd lo bias
xdac  q qb lo lo lo vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd lo dac
xtrim t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd lo trim_driver
xint  vin vin dac1n dac1p dthn dthp outp outn sump sumn sump sumn cm cm t0 t1 t2 t3 t4
+     tb0 tb1 tb2 tb3 tb4 vcm vcmt ib_ota ib_cmfb vdd lo integrator1
rleakp outp sump 1G
rleakn outn sumn 1G
* integrator 2's input and DAC resistors as loads, into its virtual ground
xr2ap outp  vcml lo rppd w=0.5u l=240.0u b=0 m=1
xr2an outn  vcml lo rppd w=0.5u l=240.0u b=0 m=1
xr2dp dac2p vcml lo rppd w=0.5u l=592.5u b=0 m=1
xr2dn dac2n vcml lo rppd w=0.5u l=592.5u b=0 m=1
vcml  vcml  lo 0.6
.ends stepcopy

xc0  q qb vin vrefp vrefn x1p_c0  x1n_c0  lo lo lo lo lo vdd lo stepcopy
xc16 q qb vin vrefp vrefn x1p_c16 x1n_c16 lo lo lo lo hi vdd lo stepcopy
xc31 q qb vin vrefp vrefn x1p_c31 x1n_c31 hi hi hi hi hi vdd lo stepcopy

* start the operating point with the outputs at mid-rail
.nodeset v(x1p_c0)=0.6 v(x1n_c0)=0.6 v(x1p_c16)=0.6 v(x1n_c16)=0.6 v(x1p_c31)=0.6 v(x1n_c31)=0.6

.tran 2n {tedge + 6 * tclk} 0 20n
.save v(x1p_c0) v(x1n_c0) v(x1p_c16) v(x1n_c16) v(x1p_c31) v(x1n_c31)

* ----------------------------------------------------------------------------
* x1 across one clock of steady ramp
* ----------------------------------------------------------------------------
* Control-block measures only: a .meas card makes batch ngspice run the whole
* transient a second time. The times repeat tedge and tclk.

.control
run
let tclk = 976.5625e-9
* one clock of steady ramp in the middle of the second and third pairs
let ta = 40e-6 + 2.5 * tclk
let tb = ta + tclk
let tc = 40e-6 + 4.5 * tclk
let td = tc + tclk
let x1_c0  = v(x1p_c0) - v(x1n_c0)
let x1_c16 = v(x1p_c16) - v(x1n_c16)
let x1_c31 = v(x1p_c31) - v(x1n_c31)
meas tran c0a  find x1_c0  at=$&ta
meas tran c0b  find x1_c0  at=$&tb
meas tran c0c  find x1_c0  at=$&tc
meas tran c0d  find x1_c0  at=$&td
meas tran c16a find x1_c16 at=$&ta
meas tran c16b find x1_c16 at=$&tb
meas tran c16c find x1_c16 at=$&tc
meas tran c16d find x1_c16 at=$&td
meas tran c31a find x1_c31 at=$&ta
meas tran c31b find x1_c31 at=$&tb
meas tran c31c find x1_c31 at=$&tc
meas tran c31d find x1_c31 at=$&td
let step0  = (c0d - c0c - (c0b - c0a)) / 2
let step16 = (c16d - c16c - (c16b - c16a)) / 2
let step31 = (c31d - c31c - (c31b - c31a)) / 2
let ratio = step0 / step31
echo "step_c0_v = $&step0"
echo "step_c16_v = $&step16"
echo "step_c31_v = $&step31"
echo "step_ratio_0_31 = $&ratio"
.endc
.end
