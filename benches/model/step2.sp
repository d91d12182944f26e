regata loop model: integrator 2 step per clock from each leg at trim codes 0, 16 and 31
* ============================================================================
* step2.sp  Integrator 2 fed by integrator 1, x2 step per clock per leg
* ============================================================================
* Run by model/blocks.py, which fills in the two include paths. Three copies
* of integrators 1 and 2, each with its own bias, DACs and trim driver,
* differ only in the trim code, which both integrators share as in the top.
* Integrator 1 drives x1 into integrator 2, so x1 has OTA1's own output
* impedance and load. It has a DAC of its own, whose bit q1 is apart from
* integrator 2's bit q. The DAC2 and the excitation leg in turn carry a
* signal that is +s for 2 clocks, -s for 4, +s for 4 and -s for 2, so x2
* stays within two steps of where it started:
*
*   clocks  0 to 11  DAC2 leg     b = + + - - - - + + + + - -, q1 = + - - + repeated, excitation off
*   clocks 12 to 23  x1 leg       q1 = + - + - + - - + - + + -, b alternating
*   clocks 24 to 35  excitation   e = the same pattern as b, excite_en high, b alternating, q1 = + - - + repeated
*
* In the x1 leg x1 alternates between 0 and +s1 through window 1 and
* between -s1 and 0 through window 2 (s1 is integrator 1's step), so it has
* the same value at both ends of each window. OTA2's lag then shifts x2's
* response by the same amount at both ends and leaves its change over the
* window alone, which x1 ramping through a window would not. Outside the
* x1 leg q1's pattern repeats every 4 clocks, so x1 has a mean of zero and
* stands in the same phase in both windows.
*
* x2's change over two clocks is taken from the middle of clock 3 to that of
* clock 5 (window 1) and from clock 7 to clock 9 (window 2) of each phase,
* together with x1's integral over each window. Alternating bits add
* nothing over two clocks that start mid-clock, and they stand in the same
* phase in both windows. In
*
*   x2[n+1] = x2[n] - k2 x1 - k2dac FS b - kx FS e,   FS = vrefp - vrefn
*
* k2 is the second change less the first over x1's integral in window 2
* less window 1 (in V clocks). The DAC2 and excitation legs step by 2 FS
* between the windows, and x1's small remainder there is taken out with the
* k2 just measured. b = +1 for q high (dac2p at vrefp), e = +1 for excite
* high (excp at vrefp), x1 and x2 differential.
*
* An ideal 100 kOhm switch across each bank gives the operating point and
* holds x1 and x2 near zero until it opens 2 clocks before the patterns
* start, so neither an OTA offset nor the DAC bits' mid-rail level during
* the settle moves the start; opened, it is 1 TOhm. The DAC bits sit at
* mid-rail until then, as in benches/step.sp.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm   = {(vrefp + vrefn) / 2}
.param tclk  = 976.5625n
.param tleak = 10u
.param t0    = {tleak + 2 * tclk}
.param tend  = {t0 + 36 * tclk}

.model leak_switch sw vt=0.5 vh=0.1 ron=100k roff=1e12

* ----------------------------------------------------------------------------
* Supplies, references and the leak switches' control
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vrefp  vrefp  0  {vrefp}
vrefn  vrefn  0  {vrefn}
vlo    lo     0  0
vhi    hi     0  {vdd}
vleak  lctl   0  pwl(0 1 {tleak} 1 {tleak + 1n} 0)

vvin1  vin1   0  {vcm}

* ----------------------------------------------------------------------------
* Bits, x1 and excitation patterns, edges 1 ns long at the clock edges
* ----------------------------------------------------------------------------
vq    sq   0 pwl(
+ 0 {vdd / 2}  {t0} {vdd / 2}  {t0 + 1n} {vdd}  {t0 + 2 * tclk} {vdd}
+ {t0 + 2 * tclk + 1n} 0  {t0 + 6 * tclk} 0  {t0 + 6 * tclk + 1n} {vdd}  {t0 + 10 * tclk} {vdd}
+ {t0 + 10 * tclk + 1n} 0  {t0 + 12 * tclk} 0  {t0 + 12 * tclk + 1n} {vdd}  {t0 + 13 * tclk} {vdd}
+ {t0 + 13 * tclk + 1n} 0  {t0 + 14 * tclk} 0  {t0 + 14 * tclk + 1n} {vdd}  {t0 + 15 * tclk} {vdd}
+ {t0 + 15 * tclk + 1n} 0  {t0 + 16 * tclk} 0  {t0 + 16 * tclk + 1n} {vdd}  {t0 + 17 * tclk} {vdd}
+ {t0 + 17 * tclk + 1n} 0  {t0 + 18 * tclk} 0  {t0 + 18 * tclk + 1n} {vdd}  {t0 + 19 * tclk} {vdd}
+ {t0 + 19 * tclk + 1n} 0  {t0 + 20 * tclk} 0  {t0 + 20 * tclk + 1n} {vdd}  {t0 + 21 * tclk} {vdd}
+ {t0 + 21 * tclk + 1n} 0  {t0 + 22 * tclk} 0  {t0 + 22 * tclk + 1n} {vdd}  {t0 + 23 * tclk} {vdd}
+ {t0 + 23 * tclk + 1n} 0  {t0 + 24 * tclk} 0  {t0 + 24 * tclk + 1n} {vdd}  {t0 + 25 * tclk} {vdd}
+ {t0 + 25 * tclk + 1n} 0  {t0 + 26 * tclk} 0  {t0 + 26 * tclk + 1n} {vdd}  {t0 + 27 * tclk} {vdd}
+ {t0 + 27 * tclk + 1n} 0  {t0 + 28 * tclk} 0  {t0 + 28 * tclk + 1n} {vdd}  {t0 + 29 * tclk} {vdd}
+ {t0 + 29 * tclk + 1n} 0  {t0 + 30 * tclk} 0  {t0 + 30 * tclk + 1n} {vdd}  {t0 + 31 * tclk} {vdd}
+ {t0 + 31 * tclk + 1n} 0  {t0 + 32 * tclk} 0  {t0 + 32 * tclk + 1n} {vdd}  {t0 + 33 * tclk} {vdd}
+ {t0 + 33 * tclk + 1n} 0  {t0 + 34 * tclk} 0  {t0 + 34 * tclk + 1n} {vdd}  {t0 + 35 * tclk} {vdd}
+ {t0 + 35 * tclk + 1n} 0  {tend} 0)
vqb   sqb  0 pwl(
+ 0 {vdd / 2}  {t0} {vdd / 2}  {t0 + 1n} 0  {t0 + 2 * tclk} 0
+ {t0 + 2 * tclk + 1n} {vdd}  {t0 + 6 * tclk} {vdd}  {t0 + 6 * tclk + 1n} 0  {t0 + 10 * tclk} 0
+ {t0 + 10 * tclk + 1n} {vdd}  {t0 + 12 * tclk} {vdd}  {t0 + 12 * tclk + 1n} 0  {t0 + 13 * tclk} 0
+ {t0 + 13 * tclk + 1n} {vdd}  {t0 + 14 * tclk} {vdd}  {t0 + 14 * tclk + 1n} 0  {t0 + 15 * tclk} 0
+ {t0 + 15 * tclk + 1n} {vdd}  {t0 + 16 * tclk} {vdd}  {t0 + 16 * tclk + 1n} 0  {t0 + 17 * tclk} 0
+ {t0 + 17 * tclk + 1n} {vdd}  {t0 + 18 * tclk} {vdd}  {t0 + 18 * tclk + 1n} 0  {t0 + 19 * tclk} 0
+ {t0 + 19 * tclk + 1n} {vdd}  {t0 + 20 * tclk} {vdd}  {t0 + 20 * tclk + 1n} 0  {t0 + 21 * tclk} 0
+ {t0 + 21 * tclk + 1n} {vdd}  {t0 + 22 * tclk} {vdd}  {t0 + 22 * tclk + 1n} 0  {t0 + 23 * tclk} 0
+ {t0 + 23 * tclk + 1n} {vdd}  {t0 + 24 * tclk} {vdd}  {t0 + 24 * tclk + 1n} 0  {t0 + 25 * tclk} 0
+ {t0 + 25 * tclk + 1n} {vdd}  {t0 + 26 * tclk} {vdd}  {t0 + 26 * tclk + 1n} 0  {t0 + 27 * tclk} 0
+ {t0 + 27 * tclk + 1n} {vdd}  {t0 + 28 * tclk} {vdd}  {t0 + 28 * tclk + 1n} 0  {t0 + 29 * tclk} 0
+ {t0 + 29 * tclk + 1n} {vdd}  {t0 + 30 * tclk} {vdd}  {t0 + 30 * tclk + 1n} 0  {t0 + 31 * tclk} 0
+ {t0 + 31 * tclk + 1n} {vdd}  {t0 + 32 * tclk} {vdd}  {t0 + 32 * tclk + 1n} 0  {t0 + 33 * tclk} 0
+ {t0 + 33 * tclk + 1n} {vdd}  {t0 + 34 * tclk} {vdd}  {t0 + 34 * tclk + 1n} 0  {t0 + 35 * tclk} 0
+ {t0 + 35 * tclk + 1n} {vdd}  {tend} {vdd})
vq1  sq1  0 pwl(
+ 0 {vdd / 2}  {t0} {vdd / 2}  {t0 + 1n} {vdd}  {t0 + 1 * tclk} {vdd}
+ {t0 + 1 * tclk + 1n} 0  {t0 + 3 * tclk} 0  {t0 + 3 * tclk + 1n} {vdd}  {t0 + 5 * tclk} {vdd}  {t0 + 5 * tclk + 1n} 0  {t0 + 7 * tclk} 0
+ {t0 + 7 * tclk + 1n} {vdd}  {t0 + 9 * tclk} {vdd}  {t0 + 9 * tclk + 1n} 0  {t0 + 11 * tclk} 0  {t0 + 11 * tclk + 1n} {vdd}  {t0 + 13 * tclk} {vdd}
+ {t0 + 13 * tclk + 1n} 0  {t0 + 14 * tclk} 0  {t0 + 14 * tclk + 1n} {vdd}  {t0 + 15 * tclk} {vdd}  {t0 + 15 * tclk + 1n} 0  {t0 + 16 * tclk} 0
+ {t0 + 16 * tclk + 1n} {vdd}  {t0 + 17 * tclk} {vdd}  {t0 + 17 * tclk + 1n} 0  {t0 + 19 * tclk} 0  {t0 + 19 * tclk + 1n} {vdd}  {t0 + 20 * tclk} {vdd}
+ {t0 + 20 * tclk + 1n} 0  {t0 + 21 * tclk} 0  {t0 + 21 * tclk + 1n} {vdd}  {t0 + 23 * tclk} {vdd}  {t0 + 23 * tclk + 1n} 0  {t0 + 24 * tclk} 0
+ {t0 + 24 * tclk + 1n} {vdd}  {t0 + 25 * tclk} {vdd}  {t0 + 25 * tclk + 1n} 0  {t0 + 27 * tclk} 0  {t0 + 27 * tclk + 1n} {vdd}  {t0 + 29 * tclk} {vdd}
+ {t0 + 29 * tclk + 1n} 0  {t0 + 31 * tclk} 0  {t0 + 31 * tclk + 1n} {vdd}  {t0 + 33 * tclk} {vdd}  {t0 + 33 * tclk + 1n} 0  {t0 + 35 * tclk} 0
+ {t0 + 35 * tclk + 1n} {vdd}  {tend} {vdd})
vq1b  sq1b  0 pwl(
+ 0 {vdd / 2}  {t0} {vdd / 2}  {t0 + 1n} 0  {t0 + 1 * tclk} 0
+ {t0 + 1 * tclk + 1n} {vdd}  {t0 + 3 * tclk} {vdd}  {t0 + 3 * tclk + 1n} 0  {t0 + 5 * tclk} 0  {t0 + 5 * tclk + 1n} {vdd}  {t0 + 7 * tclk} {vdd}
+ {t0 + 7 * tclk + 1n} 0  {t0 + 9 * tclk} 0  {t0 + 9 * tclk + 1n} {vdd}  {t0 + 11 * tclk} {vdd}  {t0 + 11 * tclk + 1n} 0  {t0 + 13 * tclk} 0
+ {t0 + 13 * tclk + 1n} {vdd}  {t0 + 14 * tclk} {vdd}  {t0 + 14 * tclk + 1n} 0  {t0 + 15 * tclk} 0  {t0 + 15 * tclk + 1n} {vdd}  {t0 + 16 * tclk} {vdd}
+ {t0 + 16 * tclk + 1n} 0  {t0 + 17 * tclk} 0  {t0 + 17 * tclk + 1n} {vdd}  {t0 + 19 * tclk} {vdd}  {t0 + 19 * tclk + 1n} 0  {t0 + 20 * tclk} 0
+ {t0 + 20 * tclk + 1n} {vdd}  {t0 + 21 * tclk} {vdd}  {t0 + 21 * tclk + 1n} 0  {t0 + 23 * tclk} 0  {t0 + 23 * tclk + 1n} {vdd}  {t0 + 24 * tclk} {vdd}
+ {t0 + 24 * tclk + 1n} 0  {t0 + 25 * tclk} 0  {t0 + 25 * tclk + 1n} {vdd}  {t0 + 27 * tclk} {vdd}  {t0 + 27 * tclk + 1n} 0  {t0 + 29 * tclk} 0
+ {t0 + 29 * tclk + 1n} {vdd}  {t0 + 31 * tclk} {vdd}  {t0 + 31 * tclk + 1n} 0  {t0 + 33 * tclk} 0  {t0 + 33 * tclk + 1n} {vdd}  {t0 + 35 * tclk} {vdd}
+ {t0 + 35 * tclk + 1n} 0  {tend} 0)
vex   sex  0 pwl(
+ 0 0  {t0} 0  {t0 + 24 * tclk} 0  {t0 + 24 * tclk + 1n} {vdd}
+ {t0 + 26 * tclk} {vdd}  {t0 + 26 * tclk + 1n} 0  {t0 + 30 * tclk} 0  {t0 + 30 * tclk + 1n} {vdd}
+ {t0 + 34 * tclk} {vdd}  {t0 + 34 * tclk + 1n} 0  {tend} 0)
ven   sen  0 pwl(
+ 0 0  {t0} 0  {t0 + 24 * tclk} 0  {t0 + 24 * tclk + 1n} {vdd}
+ {tend} {vdd})
rq     sq   q       50
rqb    sqb  qb      50
rq1    sq1  q1      50
rq1b   sq1b q1b     50
rex    sex  excite  50
ren    sen  en      50

* ----------------------------------------------------------------------------
* One copy per code: trim bits t0..t4
* ----------------------------------------------------------------------------
.subckt s2copy q qb q1 q1b excite en vin1 x1p x1n x2p x2n lctl c0 c1 c2 c3 c4 vdd vrefp vrefn vcm1
* trim bits driven as a logic output would drive them
rt0    c0  t0  1k
rt1    c1  t1  1k
rt2    c2  t2  1k
rt3    c3  t3  1k
rt4    c4  t4  1k
iib    vdd  ibias  {ibias}
xbias  ibias ib_ota1 ib_cmfb1 ib_ota2 ib_cmfb2 vdd 0  bias
xdac   q qb excite 0 en vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd 0  dac
xtrim  t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0  trim_driver
xint   x1p x1n dac2p dac2n excp excn x2p x2n t0 t1 t2 t3 t4
+      tb0 tb1 tb2 tb3 tb4 vcm vcmt ib_ota2 ib_cmfb2 vdd 0  integrator2
* integrator 1 as x1's source, inputs at vcm, its DAC crossed as in the top
xdac1  q1 q1b 0 0 0 vrefp vrefn d1p d1n d1x2p d1x2n d1xp d1xn d1tp d1tn vcm_q1 vcmt_q1 vdd 0  dac
rin1p  vin1 i1p  100
rin1n  vin1 i1n  100
xint1  i1p i1n d1n d1p d1tn d1tp x1p x1n s1p s1n s1p s1n cm1 cm1 t0 t1 t2 t3 t4
+      tb0 tb1 tb2 tb3 tb4 vcm vcmt ib_ota1 ib_cmfb1 vdd 0  integrator1
* comparator as load, clock low
xcmp   x2p x2n 0 cq cqb vdd 0  comparator
* integrator 1's DAC resistors as DAC1's load, into its virtual ground
xr1dp  dac1p  vcm1  0  rppd w=1e-6 l=386.7e-6 b=0 m=1
xr1dn  dac1n  vcm1  0  rppd w=1e-6 l=386.7e-6 b=0 m=1
* wire loads of the top
xw_x1p   x1p    0  cparasitic c=40f
xw_x1n   x1n    0  cparasitic c=40f
xw_d1p   d1p    0  cparasitic c=50f
xw_d1n   d1n    0  cparasitic c=50f
xw_x2p   x2p    0  cparasitic c=30f
xw_x2n   x2n    0  cparasitic c=30f
xw_dac2p dac2p  0  cparasitic c=30f
xw_dac2n dac2n  0  cparasitic c=30f
* leak switches across the banks, summing nodes reached by name
sleakp x2p  xint.suma  lctl 0  leak_switch
sleakn x2n  xint.sumb  lctl 0  leak_switch
sleak1p x1p  s1p  lctl 0  leak_switch
sleak1n x1n  s1n  lctl 0  leak_switch
.ends s2copy

vvcm1  vcm1  0  {vcm}
xc0    q qb q1 q1b excite en vin1 x1p_c0  x1n_c0  x2p_c0  x2n_c0  lctl lo lo lo lo lo vdd vrefp vrefn vcm1  s2copy
xc16   q qb q1 q1b excite en vin1 x1p_c16 x1n_c16 x2p_c16 x2n_c16 lctl lo lo lo lo hi vdd vrefp vrefn vcm1  s2copy
xc31   q qb q1 q1b excite en vin1 x1p_c31 x1n_c31 x2p_c31 x2n_c31 lctl hi hi hi hi hi vdd vrefp vrefn vcm1  s2copy

.tran 2n {tend} 0 20n

* ----------------------------------------------------------------------------
* x2 across the windows
* ----------------------------------------------------------------------------
* Control-block measures only: a .meas card makes batch ngspice run the whole
* transient a second time. The times repeat tleak, tclk and the patterns.

.control
set num_threads=1
save v(x2p_c0) v(x2n_c0) v(x2p_c16) v(x2n_c16) v(x2p_c31) v(x2n_c31)
+ v(x1p_c0) v(x1n_c0) v(x1p_c16) v(x1n_c16) v(x1p_c31) v(x1n_c31)
run

let tclk = 976.5625e-9
let t0 = 10e-6 + 2 * tclk
let vcm_ref = (@vrefp[dc] + @vrefn[dc]) / 2
let fs = @vrefp[dc] - @vrefn[dc]
let valid = 1

foreach code c0 c16 c31
  let x1 = v(x1p_$code) - v(x1n_$code)
  let x2 = v(x2p_$code) - v(x2n_$code)
  let x2cm = (v(x2p_$code) + v(x2n_$code)) / 2

  * start: x1 and x2 near zero, x2's common mode near vcm
  let m_x1s = 1e3
  let m_x2s = 1e3
  let m_cms = 1e3
  meas tran m_x1s find x1 at=$&t0
  meas tran m_x2s find x2 at=$&t0
  meas tran m_cms find x2cm at=$&t0
  echo "start $code: x1 $&m_x1s V, x2 $&m_x2s V, common mode $&m_cms V"
  if abs(m_x1s) gt 0.05 or abs(m_x2s) gt 0.05 or abs(m_cms - vcm_ref) gt 0.05
    echo "start: x1 or x2 of $code is not at rest at vcm, no figure"
    let valid = 0
  end

  * one phase at a time, starting at clock p: x1 leg (12) first, because
  * its k2 takes x1's remainder out of the DAC2 (0) and excitation (24) legs
  foreach p 12 0 24
    let ta = t0 + ($p + 3.5) * tclk
    let tb = t0 + ($p + 5.5) * tclk
    let tc = t0 + ($p + 7.5) * tclk
    let td = t0 + ($p + 9.5) * tclk
    let m_a = 1e3
    let m_b = 1e3
    let m_c = 1e3
    let m_d = 1e3
    let m_i1 = 1e3
    let m_i2 = 1e3
    meas tran m_a find x2 at=$&ta
    meas tran m_b find x2 at=$&tb
    meas tran m_c find x2 at=$&tc
    meas tran m_d find x2 at=$&td
    meas tran m_i1 integ x1 from=$&ta to=$&tb
    meas tran m_i2 integ x1 from=$&tc to=$&td
    if abs(m_a) gt 2 or abs(m_b) gt 2 or abs(m_c) gt 2 or abs(m_d) gt 2 or abs(m_i1) gt 1e-3 or abs(m_i2) gt 1e-3
      let valid = 0
    end
    let change = (m_d - m_c) - (m_b - m_a)
    let area = (m_i2 - m_i1) / tclk
    if $p eq 12
      let k_12 = -change / area
    else
      let k_$p = -(change + k_12 * area) / (4 * fs)
    end
    let k_now = k_$p
    echo "$code from clock $p: x2 $&m_a $&m_b $&m_c $&m_d V, x1 integral $&area V clocks, coefficient $&k_now"
  end

  if valid
    echo "k2dac_$code = $&k_0"
    echo "k2_$code = $&k_12"
    echo "kx_$code = $&k_24"
  end
end

rusage all
.endc

.end
