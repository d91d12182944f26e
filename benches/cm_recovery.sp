Integrator 1 output common mode recovering from either rail
* ============================================================================
* cm_recovery.sp  OTA1 output common mode after a rail overload
* ============================================================================
* Bench switches hold both outputs at one rail for 5 us, then let go. The
* 10 MOhm leak across each bank keeps the differential output near mid-rail
* without holding the common mode.

.param vcm = {(vrefp + vrefn) / 2}

* supplies, references and bias
vdd    vdd    0  {vdd}
vrefp  vrefp  0  {vrefp}
vrefn  vrefn  0  {vrefn}
iref   vdd    iref  {ibias}
xbias  iref ota1 cmfb1 ota2 cmfb2 vdd 0  bias

* DAC held in one state, its dividers give vcm and vcmt
vq     q      0  {vdd}
vqb    qb     0  0
xdac   q qb 0 0 0 vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd 0  dac

* trim code 0 and its complement, as logic outputs
vtrim   trim_drive   0  0
rtrim   trim_drive   trim   1k
vtrimb  trimb_drive  0  {vdd}
rtrimb  trimb_drive  trimb  1k

* integrator 2's input and DAC resistors as loads, into its virtual ground
xr2ap  outp   vcm2  0  rppd w=0.5u l=240.0u b=0 m=1
xr2an  outn   vcm2  0  rppd w=0.5u l=240.0u b=0 m=1
xr2dp  dac2p  vcm2  0  rppd w=0.5u l=592.5u b=0 m=1
xr2dn  dac2n  vcm2  0  rppd w=0.5u l=592.5u b=0 m=1
vcm2   vcm2   0  {vcm}

.param trel_hi = 25u
.param trel_lo = 85u

* inputs and DAC legs at vcm
vinp   inp_src  0  {vcm}
vinn   inn_src  0  {vcm}
rinp   inp_src  inp  1k
rinn   inn_src  inn  1k
rd1p   vcm2  d1p  100
rd1n   vcm2  d1n  100

xdut   inp inn d1p d1n dthn dthp outp outn sump sumn sump sumn cm1 cm1 trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota1 cmfb1 vdd 0  integrator1
rleakp outp sump 10meg
rleakn outn sumn 10meg

* overload switches, to the supply then to ground
vkhi   khi  0  pwl(0 0 20u 0 20.01u 1 {trel_hi} 1 {trel_hi + 10n} 0)
vklo   klo  0  pwl(0 0 80u 0 80.01u 1 {trel_lo} 1 {trel_lo + 10n} 0)
shp    outp vdd khi 0 kick
shn    outn vdd khi 0 kick
slp    outp 0   klo 0 kick
sln    outn 0   klo 0 kick
.model kick sw vt=0.5 vh=0.1 ron=100 roff=1e12

.tran 10n 140u 0 20n
.save v(outp) v(outn)

.control
run
let cm = (v(outp) + v(outn)) / 2
meas tran cm_hi find cm at=75u
meas tran cm_lo find cm at=139u
let err_hi = abs(cm - cm_hi)
let err_lo = abs(cm - cm_lo)
meas tran t_hi when err_hi = 0.01 fall=last from=25u to=75u
meas tran t_lo when err_lo = 0.01 fall=last from=85u to=139u
let rec_hi_us = (t_hi - 25e-6) * 1e6
let rec_lo_us = (t_lo - 85e-6) * 1e6
echo "cm_final_v = $&cm_lo"
echo "recovery_from_vdd_us = $&rec_hi_us"
echo "recovery_from_vss_us = $&rec_lo_us"
.endc
.end
