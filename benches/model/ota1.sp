regata loop model: OTA1 gain, unity-gain frequency, offset, noise and static transfer
* ============================================================================
* ota1.sp  Integrator 1 in its DC fixture, the figures of OTA1
* ============================================================================
* Run by model/blocks.py, which fills in the two include paths. The fixture
* repeats benches/int1_fixture.inc without its netlist includes (the cells
* come from the run's netlist), and integrator 1 is wired as in
* benches/ota_gain.sp and benches/noise.sp: DAC crossed as in the loop and
* held at q = 1, trim code 0, integrator 2 as load, inputs at vcm through
* 1 kOhm that makes no noise.
*
*   ota1_a0               -d(outp - outn) / d(sump - sumn) at DC, from the
*                         static sweep's points at -50 and +50 mV. At DC the
*                         fixture closes integrator 2 through its excitation
*                         resistors, so OTA1 drives R2a into a virtual
*                         ground as in the loop; at 1 Hz (ota_gain.sp)
*                         integrator 2 runs open and the load is lighter.
*   ota1_ugf_hz           gain-bandwidth product |A(f)| f at 10 kHz, where
*                         A = (outp - outn) / (sump - sumn) falls at
*                         20 dB/decade (checked against 31.6 kHz). The
*                         unity-gain crossing itself lies higher, where the
*                         compensation's zero flattens A; the log shows it.
*   offset_v              sump - sumn at the operating point, which the
*                         fixture makes equal to outp - outn: the input at
*                         which the OTA's output is zero, to 1 / a0
*   noise_uvrms           input-referred noise, 1 Hz to 4 kHz, as noise.sp
*   static_out_v/in_v     a source in the fixture's loop sets outp - outn
*                         less sump - sumn from -1.7 to +1.7 V in 0.05 V
*                         steps (69 points); the input error is sump - sumn,
*                         both OTA inputs being tied to the summing nodes.
*                         The ends drive both outputs into their rails and
*                         the input error to 0.3 to 0.5 V, about as far as
*                         the resistors can pull a summing node in the loop.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm = {(vrefp + vrefn) / 2}

* ----------------------------------------------------------------------------
* Supplies, references, bias and DAC (benches/int1_fixture.inc)
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vrefp  vrefp  0  {vrefp}
vrefn  vrefn  0  {vrefn}
iref   vdd    iref  {ibias}
xbias  iref ota1 cmfb1 ota2 cmfb2 vdd 0  bias

vq     q      0  {vdd}
vqb    qb     0  0
xdac   q qb 0 0 0 vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd 0  dac

* trim code 0 and its complement, as logic outputs
vtrim   trim_drive   0  0
rtrim   trim_drive   trim   1k
vtrimb  trimb_drive  0  {vdd}
rtrimb  trimb_drive  trimb  1k

* integrator 2 as load, its DAC legs parked at vcm
vcm2   vcm2  0  {vcm}
rd2p   vcm2  d2p  100
rd2n   vcm2  d2n  100
xload  outp outn d2p d2n x2p x2n out2p out2n trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota2 cmfb2 vdd 0  integrator2

* ----------------------------------------------------------------------------
* DC fixture (benches/int1_fixture.inc), with a source in its loop
* ----------------------------------------------------------------------------
* At DC, outp - outn = sump - sumn + v(v1dm); v1dm is 0 except in the sweep.
e1out  dm1out  0  outp outn  1
e1sum  dm1sum  0  sump sumn  1
l1dm   dm1out  dm1mid  1T
v1dm   dm1mid  dm1sum  0
f1p    0     sump  v1dm  1
f1n    sumn  0     v1dm  1
l2p    out2p  x2p   1T
l2n    out2n  x2n   1T

* No nodeset. One on the outputs or summing nodes opens OTA1's loops for the
* first solve (benches/int1_fixture.inc).

* ----------------------------------------------------------------------------
* Integrator 1
* ----------------------------------------------------------------------------
vinp   inp_src  0  dc {vcm} ac 0.5
vinn   inn_src  0  dc {vcm} ac 0.5 180
rinp   inp_src  inp  1k  noisy=0
rinn   inn_src  inn  1k  noisy=0

xdut   inp inn dac1n dac1p dthn dthp outp outn sump sumn sump sumn cm1 cm1 trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota1 cmfb1 vdd 0  integrator1

.control
set num_threads=1
* no save: .noise keeps nothing of a run that saves chosen vectors only

* ----------------------------------------------------------------------------
* Operating point and offset
* ----------------------------------------------------------------------------
op
let vcm_ref = (@vrefp[dc] + @vrefn[dc]) / 2
let op_outp = v(outp)
let op_outn = v(outn)
let op_sump = v(sump)
let op_sumn = v(sumn)
echo "op: outp $&op_outp outn $&op_outn sump $&op_sump sumn $&op_sumn"
let off = abs(op_outp - vcm_ref) gt 0.05 or abs(op_outn - vcm_ref) gt 0.05
if off
  echo "fixture: OTA1 output more than 50 mV from vcm, no figure"
else
  let fig_offset = op_sump - op_sumn
  echo "offset_v = $&fig_offset"

  * --------------------------------------------------------------------------
  * Open-loop gain against frequency
  * --------------------------------------------------------------------------
  * 40 points a decade from 1 Hz: index 160 is 10 kHz, 180 is 31.6 kHz
  ac dec 40 1 1g
  let amag = mag((v(outp) - v(outn)) / (v(sump) - v(sumn)))
  let fhz = real(frequency)
  let a_1hz = amag[0]
  let gbw_a = amag[160] * fhz[160]
  let gbw_b = amag[180] * fhz[180]
  let m_fu = -1
  meas ac m_fu when amag = 1 fall = last
  echo "info: |A| at 1 Hz $&a_1hz, |A| f at 10 kHz $&gbw_a and 31.6 kHz $&gbw_b, unity crossing $&m_fu Hz"
  if abs(gbw_b / gbw_a - 1) lt 0.05
    let fig_gbw = gbw_a
    echo "ota1_ugf_hz = $&fig_gbw"
  else
    echo "ac: |A| does not fall at 20 dB/decade from 10 to 31.6 kHz, no figure"
  end

  * --------------------------------------------------------------------------
  * Input noise, vinp alone as in noise.sp
  * --------------------------------------------------------------------------
  alter @vinp[acmag] = 1
  alter @vinn[acmag] = 0
  noise v(outp, outn) vinp dec 20 1 4k
  setplot noise2
  let fig_noise = inoise_total * 1e6
  echo "noise_uvrms = $&fig_noise"

  * --------------------------------------------------------------------------
  * Static transfer, 69 points
  * --------------------------------------------------------------------------
  dc v1dm -1.7 1.7 0.05
  let xo = v(outp) - v(outn)
  let xi = v(sump) - v(sumn)
  let npoints = length(xo)
  echo "static sweep: $&npoints points"
  * points 33 and 35 are -50 and +50 mV of output
  let fig_a0 = -(xo[35] - xo[33]) / (xi[35] - xi[33])
  echo "ota1_a0 = $&fig_a0"
  let k = 0
  while k lt npoints
    let fig_out = xo[k]
    let fig_in = xi[k]
    echo "static_out_v_$&k = $&fig_out"
    echo "static_in_v_$&k = $&fig_in"
    let k = k + 1
  end
end

rusage all
.endc

.end
