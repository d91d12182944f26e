regata loop model: OTA2 gain, unity-gain frequency and static transfer in integrator 2
* ============================================================================
* ota2.sp  Integrator 2 in its DC fixture, the gain of OTA2
* ============================================================================
* Run by model/blocks.py, which fills in the two include paths. Integrator 2
* has the neighbours of benches/stability2.sp: the bias cell, the DAC held at
* q = 1 with the excitation off, the comparator as load with its clock low,
* trim code 0. Its inputs come from an ideal x1 source at vcm, and a 1 TH
* inductor from each output to its summing node (reached by name inside the
* cell, as stability2.sp does) closes it at DC only.
*
*   ota2_a0               |A| at 1 Hz, A = (outp - outn) / (sumb - suma)
*                         (sumb is the OTA's non-inverting input). The
*                         inductors are open there, so OTA2 drives the
*                         comparator and its bank as in the loop, and no
*                         resistor.
*   ota2_ugf_hz           gain-bandwidth product |A(f)| f at 100 kHz, where
*                         A falls at 20 dB/decade (checked against 316 kHz);
*                         the log shows the unity-gain crossing too.
*   static2_out_v/in_v    two sources in the fixture's loop set outp - outn
*                         less suma - sumb from -1.7 to +1.7 V in 0.05 V
*                         steps (69 points), half on each side so that the
*                         summing nodes keep the outputs' common mode. The
*                         ends drive both outputs into their rails, where the
*                         model clips x2.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm = {(vrefp + vrefn) / 2}

* ----------------------------------------------------------------------------
* Supplies, references, bias, DAC and trim code 0
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vrefp  vrefp  0  {vrefp}
vrefn  vrefn  0  {vrefn}
iref   vdd    iref  {ibias}
xbias  iref ota1 cmfb1 ota2 cmfb2 vdd 0  bias

vq     q      0  {vdd}
vqb    qb     0  0
xdac   q qb 0 0 0 vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd 0  dac

vtrim   trim_drive   0  0
rtrim   trim_drive   trim   1k
vtrimb  trimb_drive  0  {vdd}
rtrimb  trimb_drive  trimb  1k

* ----------------------------------------------------------------------------
* Integrator 2, differential AC on its inputs
* ----------------------------------------------------------------------------
vx1p   x1p  0  dc {vcm} ac 0.5
vx1n   x1n  0  dc {vcm} ac 0.5 180
xdut   x1p x1n dac2p dac2n excp excn outp outn trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota2 cmfb2 vdd 0  integrator2

vclk   clk  0  0
xcmp   outp outn clk q2 q2b vdd 0  comparator

* DC fixture, with the sweep's two halves in its loop (0 V but in the sweep)
v2dm   dm2   0  0
lfixp  outp  fixp  1T
lfixn  outn  fixn  1T
efixp  fixp  xdut.suma  dm2  0   0.5
efixn  fixn  xdut.sumb  dm2  0  -0.5

.nodeset v(outp)={vcm} v(outn)={vcm}

.control
set num_threads=1
save v(outp) v(outn) v(xdut.suma) v(xdut.sumb)

op
let vcm_ref = (@vrefp[dc] + @vrefn[dc]) / 2
let op_outp = v(outp)
let op_outn = v(outn)
echo "op: outp $&op_outp outn $&op_outn"
let off = abs(op_outp - vcm_ref) gt 0.05 or abs(op_outn - vcm_ref) gt 0.05
if off
  echo "fixture: OTA2 output more than 50 mV from vcm, no figure"
else
  * 40 points a decade from 1 Hz: index 200 is 100 kHz, 220 is 316 kHz
  ac dec 40 1 1g
  let amag = mag((v(outp) - v(outn)) / (v(xdut.sumb) - v(xdut.suma)))
  let fhz = real(frequency)
  let fig_a0 = amag[0]
  let gbw_a = amag[200] * fhz[200]
  let gbw_b = amag[220] * fhz[220]
  let m_fu = -1
  meas ac m_fu when amag = 1 fall = last
  echo "info: |A| f at 100 kHz $&gbw_a and 316 kHz $&gbw_b, unity crossing $&m_fu Hz"
  echo "ota2_a0 = $&fig_a0"
  if abs(gbw_b / gbw_a - 1) lt 0.05
    let fig_gbw = gbw_a
    echo "ota2_ugf_hz = $&fig_gbw"
  else
    echo "ac: |A| does not fall at 20 dB/decade from 100 to 316 kHz, no figure"
  end

  * --------------------------------------------------------------------------
  * Static transfer, 69 points
  * --------------------------------------------------------------------------
  dc v2dm -1.7 1.7 0.05
  let xo = v(outp) - v(outn)
  let xi = v(xdut.suma) - v(xdut.sumb)
  let npoints = length(xo)
  echo "static sweep: $&npoints points"
  let k = 0
  while k lt npoints
    let fig_out = xo[k]
    let fig_in = xi[k]
    echo "static2_out_v_$&k = $&fig_out"
    echo "static2_in_v_$&k = $&fig_in"
    let k = k + 1
  end
end

rusage all
.endc

.end
