regata first integrator step per clock at trim codes 0, 16 and 31
* ============================================================================
* step.sp  Integrator 1 with the DAC, output step per clock
* ============================================================================
* Three copies of integrator 1, each with its own dac and bias, differ only in
* the trim code. The bit toggles every clock, so x1 is a triangle whose edge is
* exactly one DAC step. The 1 TH inductors give the integrators a DC operating
* point and carry no current within the few microseconds of the run.

.param tclk  = 976.5625n
.param tedge = 4u

* ----------------------------------------------------------------------------
* Supplies, references, bias and shorted input
* ----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp 10
rrefn refn vrefn 10
vin   sin  0 {(vrefp + vrefn) / 2}
rin   sin  vin 100
vlo   lo   0 0
vhi   hi   0 {vdd}

* bit pattern from the bench, toggling at every rising clock edge
vq  sq  0 pulse(0 {vdd} {tedge} 1n 1n {tclk - 1n} {2 * tclk})
vqb sqb 0 pulse({vdd} 0 {tedge} 1n 1n {tclk - 1n} {2 * tclk})
rq  sq  q  50
rqb sqb qb 50

* ----------------------------------------------------------------------------
* One copy per code: trim bits t0..t4
* ----------------------------------------------------------------------------
.subckt stepcopy q qb vin vrefp vrefn outp outn t0 t1 t2 t3 t4 vdd lo
iib   vdd ibias {ibias}
xbias ibias ib_ota ib_cmfb ib2_ota ib2_cmfb vdd lo bias
xdac  q qb lo lo vrefp vrefn dac1p dac1n dac2p dac2n excp excn vcm vcmt vdd lo dac
xint  vin vin dac1n dac1p outp outn t0 t1 t2 t3 t4 vcm vcmt ib_ota ib_cmfb vdd lo integrator1
lfixp outp xint.vgp 1e12
lfixn outn xint.vgn 1e12
* integrator 2's input resistors as the load
rl2p  outp vcml 122k
rl2n  outn vcml 122k
vcml  vcml lo 0.6
dummy2 dac2p lo 301k
dummy3 dac2n lo 301k
.ends stepcopy

xc0  q qb vin vrefp vrefn x1p_c0  x1n_c0  lo lo lo lo lo vdd lo stepcopy
xc16 q qb vin vrefp vrefn x1p_c16 x1n_c16 lo lo lo lo hi vdd lo stepcopy
xc31 q qb vin vrefp vrefn x1p_c31 x1n_c31 hi hi hi hi hi vdd lo stepcopy

.tran 2n {tedge + 6 * tclk} 0 20n
.save v(x1p_c0) v(x1n_c0) v(x1p_c16) v(x1n_c16) v(x1p_c31) v(x1n_c31)

* x1 at the clock edges 2 to 4 after the first toggle
.param ta = {tedge + 2 * tclk - 2n}
.param tb = {tedge + 3 * tclk - 2n}
.param tc = {tedge + 4 * tclk - 2n}
.meas tran c0a  find par('v(x1p_c0) - v(x1n_c0)')   at={ta}
.meas tran c0b  find par('v(x1p_c0) - v(x1n_c0)')   at={tb}
.meas tran c0c  find par('v(x1p_c0) - v(x1n_c0)')   at={tc}
.meas tran c16a find par('v(x1p_c16) - v(x1n_c16)') at={ta}
.meas tran c16b find par('v(x1p_c16) - v(x1n_c16)') at={tb}
.meas tran c16c find par('v(x1p_c16) - v(x1n_c16)') at={tc}
.meas tran c31a find par('v(x1p_c31) - v(x1n_c31)') at={ta}
.meas tran c31b find par('v(x1p_c31) - v(x1n_c31)') at={tb}
.meas tran c31c find par('v(x1p_c31) - v(x1n_c31)') at={tc}

.control
run
* mean of one rising and one falling step, volts differential
let step0  = (abs(c0b - c0a) + abs(c0c - c0b)) / 2
let step16 = (abs(c16b - c16a) + abs(c16c - c16b)) / 2
let step31 = (abs(c31b - c31a) + abs(c31c - c31b)) / 2
let ratio = step0 / step31
echo "step_c0_v = $&step0"
echo "step_c16_v = $&step16"
echo "step_c31_v = $&step31"
echo "step_ratio_0_31 = $&ratio"
.endc
.end
