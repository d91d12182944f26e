regata loop model: resistors, trim bank capacitance per code and switch on-resistance
* ============================================================================
* passives.sp  Resistors, C(code) of both banks and bit 4 switch Ron, in place
* ============================================================================
* Run by model/blocks.py, which fills in the two include paths. Both
* integrator cells sit here as in the top, with one trim driver for all four
* banks, and an ideal source holds every port that touches a resistor or a
* bank, so that each source carries one element's current. The summing nodes
* stand at vcm as virtual grounds do; integrator 2's are inside its cell and
* are reached by name. Both OTAs are unbiased: no element measured here
* passes current through them, and OTA1's inputs sit on their own source, off
* the summing nodes.
*
* Resistors: DC, input and integrator-2 input legs 10 mV either side of vcm,
* DAC, dither and excitation legs at vrefp and vrefn, as they are in operation.
* Banks: AC at 10 kHz on the outputs, current into the summing nodes, for
* each code 0 to 31. Switch: AC current into bit 4's bank node at code 16.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm = {(vrefp + vrefn) / 2}
.param dv  = 10m

* ----------------------------------------------------------------------------
* Supplies, references and trim code
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vvcm   vcm    0  {vcm}
vvcmt  vcmt   0  {vcm}

* trim bits as logic outputs, complements from the shared trim driver
vt0    t0s    0  0
vt1    t1s    0  0
vt2    t2s    0  0
vt3    t3s    0  0
vt4    t4s    0  0
rt0    t0s    t0  1k
rt1    t1s    t1  1k
rt2    t2s    t2  1k
rt3    t3s    t3  1k
rt4    t4s    t4  1k
xtrim  t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0  trim_driver

* ----------------------------------------------------------------------------
* Integrator 1
* ----------------------------------------------------------------------------
vi1p   i1p    0  {vcm + dv}
vi1n   i1n    0  {vcm - dv}
vd1p   d1p    0  {vrefp}
vd1n   d1n    0  {vrefn}
vdt1p  dt1p   0  {vrefp}
vdt1n  dt1n   0  {vrefn}
vs1p   s1p    0  {vcm}
vs1n   s1n    0  {vcm}
vo1p   o1p    0  dc {vcm} ac 0
vo1n   o1n    0  dc {vcm} ac 0
xint1  i1p i1n d1p d1n dt1p dt1n o1p o1n s1p s1n vcm vcm cm1 cm1 t0 t1 t2 t3 t4
+      tb0 tb1 tb2 tb3 tb4 vcm vcmt 0 0 vdd 0  integrator1

* ----------------------------------------------------------------------------
* Integrator 2, summing nodes held by name
* ----------------------------------------------------------------------------
vi2p   i2p    0  {vcm + dv}
vi2n   i2n    0  {vcm - dv}
vd2p   d2p    0  {vrefp}
vd2n   d2n    0  {vrefn}
vx2p   x2p    0  {vrefp}
vx2n   x2n    0  {vrefn}
vo2p   o2p    0  dc {vcm} ac 0
vo2n   o2n    0  dc {vcm} ac 0
xint2  i2p i2n d2p d2n x2p x2n o2p o2n t0 t1 t2 t3 t4
+      tb0 tb1 tb2 tb3 tb4 vcm vcmt 0 0 vdd 0  integrator2
vs2p   xint2.suma  0  {vcm}
vs2n   xint2.sumb  0  {vcm}

* ----------------------------------------------------------------------------
* Test currents into bit 4's bank node of each bank, off until the Ron run
* ----------------------------------------------------------------------------
ir1p   0  xint1.xtrimp.x4  dc 0 ac 0
ir1n   0  xint1.xtrimn.x4  dc 0 ac 0
ir2p   0  xint2.xnet.xtrimp.x4  dc 0 ac 0
ir2n   0  xint2.xnet.xtrimn.x4  dc 0 ac 0

.control
set num_threads=1
let vdd_value = @vdd[dc]
let vcm_value = @vvcm[dc]
let dv_value = @vi1p[dc] - vcm_value
let w = 2 * pi * 10e3

* ----------------------------------------------------------------------------
* Resistors at the operating point, code 0
* ----------------------------------------------------------------------------
* Each resistor's current leaves its source; R is the drop over that current.
op
let r1inp  = (@vi1p[dc] - vcm_value) / -i(vi1p)
let r1inn  = (@vi1n[dc] - vcm_value) / -i(vi1n)
let r1dacp = (@vd1p[dc] - vcm_value) / -i(vd1p)
let r1dacn = (@vd1n[dc] - vcm_value) / -i(vd1n)
let r1xp   = (@vdt1p[dc] - vcm_value) / -i(vdt1p)
let r1xn   = (@vdt1n[dc] - vcm_value) / -i(vdt1n)
let r2ap   = (@vi2p[dc] - vcm_value) / -i(vi2p)
let r2an   = (@vi2n[dc] - vcm_value) / -i(vi2n)
let r2dacp = (@vd2p[dc] - vcm_value) / -i(vd2p)
let r2dacn = (@vd2n[dc] - vcm_value) / -i(vd2n)
let r2xp   = (@vx2p[dc] - vcm_value) / -i(vx2p)
let r2xn   = (@vx2n[dc] - vcm_value) / -i(vx2n)
echo "sides: r1in $&r1inp $&r1inn r1dac $&r1dacp $&r1dacn r1x $&r1xp $&r1xn r2a $&r2ap $&r2an r2dac $&r2dacp $&r2dacn r2x $&r2xp $&r2xn"
let fig_r1_in     = (r1inp + r1inn) / 2
let fig_r1_dac    = (r1dacp + r1dacn) / 2
let fig_r1_x      = (r1xp + r1xn) / 2
let fig_r2a       = (r2ap + r2an) / 2
let fig_r2_dac    = (r2dacp + r2dacn) / 2
let fig_r2_excite = (r2xp + r2xn) / 2
echo "r1_in = $&fig_r1_in"
echo "r1_dac = $&fig_r1_dac"
echo "r1_x = $&fig_r1_x"
echo "r2a = $&fig_r2a"
echo "r2_dac = $&fig_r2_dac"
echo "r2_excite = $&fig_r2_excite"

* ----------------------------------------------------------------------------
* Bank capacitance, every code, 1 V at 10 kHz on all four outputs
* ----------------------------------------------------------------------------
alter @vo1p[acmag] = 1
alter @vo1n[acmag] = 1
alter @vo2p[acmag] = 1
alter @vo2n[acmag] = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b4 = floor(c / 16)
  let v0 = b0 * vdd_value
  let v1 = b1 * vdd_value
  let v2 = b2 * vdd_value
  let v3 = b3 * vdd_value
  let v4 = b4 * vdd_value
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  ac lin 1 10k 10k
  let c1p = imag(i(vs1p)) / w
  let c1n = imag(i(vs1n)) / w
  let c2p = imag(i(vs2p)) / w
  let c2n = imag(i(vs2n)) / w
  let fig_c1 = (c1p + c1n) / 2
  let fig_c2 = (c2p + c2n) / 2
  echo "c1_$code = $&fig_c1"
  echo "c2_$code = $&fig_c2"
end

* ----------------------------------------------------------------------------
* Bit 4 switch on-resistance at code 16, outputs and summing nodes AC-grounded
* ----------------------------------------------------------------------------
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&vdd_value
alter @vo1p[acmag] = 0
alter @vo1n[acmag] = 0
alter @vo2p[acmag] = 0
alter @vo2n[acmag] = 0
alter @ir1p[acmag] = 1
alter @ir1n[acmag] = 1
alter @ir2p[acmag] = 1
alter @ir2n[acmag] = 1
ac lin 1 10k 10k
let fig_ron1 = (real(v(xint1.xtrimp.x4)) + real(v(xint1.xtrimn.x4))) / 2
let fig_ron2 = (real(v(xint2.xnet.xtrimp.x4)) + real(v(xint2.xnet.xtrimn.x4))) / 2
echo "ron1 = $&fig_ron1"
echo "ron2 = $&fig_ron2"

rusage all
.endc

.end
