Trim bank off plates against a swinging integrator output, code 0
* ============================================================================
* off_plates.sp  Off-plate excursion of both trim banks
* ============================================================================

.param vcm   = {(vrefp + vrefn) / 2}
.param fout  = 2k
.param aout  = 0.32
.param tstop = 2m

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vrefp  vrefp  0  {vrefp}
vrefn  vrefn  0  {vrefn}

* vcmt from the DAC's own divider, the plates' only return
vq     q      0  {vdd}
vqb    qb     0  0
xdac   q qb 0 0 0 vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd 0  dac

* ----------------------------------------------------------------------------
* Trim code 0 from logic cells, complements from the shared driver
* ----------------------------------------------------------------------------
vcode  code   0  0
xbt0   t0  code vdd 0 sg13g2_buf_1
xbt1   t1  code vdd 0 sg13g2_buf_1
xbt2   t2  code vdd 0 sg13g2_buf_1
xbt3   t3  code vdd 0 sg13g2_buf_1
xbt4   t4  code vdd 0 sg13g2_buf_1
xtrim  t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0  trim_driver

* ----------------------------------------------------------------------------
* Both banks of each integrator
* ----------------------------------------------------------------------------
* The outputs swing in antiphase, as the integrators' outputs do, so that the
* banks' currents into vcmt cancel as on the chip. Each output is driven
* through 1 kOhm, about an OTA's closed-loop output impedance at 2 kHz, and
* each summing node is held at vcm through 100 Ohm.
voutp  src_outp  0  dc {vcm} ac 0 sin({vcm} {aout} {fout})
voutn  src_outn  0  dc {vcm} ac 0 sin({vcm} {-aout} {fout})
vsum   src_sum   0  {vcm}
rout1p src_outp  out1p  1k
rout1n src_outn  out1n  1k
rout2p src_outp  out2p  1k
rout2n src_outn  out2n  1k
rsum1p src_sum   sum1p  100
rsum1n src_sum   sum1n  100
rsum2p src_sum   sum2p  100
rsum2n src_sum   sum2n  100

xbank1p out1p sum1p vcmt t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0  int1_trim
xbank1n out1n sum1n vcmt t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0  int1_trim
xbank2p sum2p out2p vcmt t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0  int2_trim
xbank2n sum2n out2n vcmt t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0  int2_trim

* test currents into the P banks' plates, off until the Ron run
iron10 0 xbank1p.x0 dc 0 ac 0
iron11 0 xbank1p.x1 dc 0 ac 0
iron12 0 xbank1p.x2 dc 0 ac 0
iron13 0 xbank1p.x3 dc 0 ac 0
iron14 0 xbank1p.x4 dc 0 ac 0
iron20 0 xbank2p.x0 dc 0 ac 0
iron21 0 xbank2p.x1 dc 0 ac 0
iron22 0 xbank2p.x2 dc 0 ac 0
iron23 0 xbank2p.x3 dc 0 ac 0
iron24 0 xbank2p.x4 dc 0 ac 0

.tran 0.5u {tstop} 0 0.5u
.save v(vcmt) v(out1p) v(src_sum) v(sum1p) v(sum2p)
+ v(xbank1p.x0) v(xbank1p.x1) v(xbank1p.x2) v(xbank1p.x3) v(xbank1p.x4)
+ v(xbank1n.x0) v(xbank1n.x1) v(xbank1n.x2) v(xbank1n.x3) v(xbank1n.x4)
+ v(xbank2p.x0) v(xbank2p.x1) v(xbank2p.x2) v(xbank2p.x3) v(xbank2p.x4)
+ v(xbank2n.x0) v(xbank2n.x1) v(xbank2n.x2) v(xbank2n.x3) v(xbank2n.x4)

* ----------------------------------------------------------------------------
* Plate extremes over the whole run
* ----------------------------------------------------------------------------
* Control-block measures only: a .meas card makes batch ngspice run the whole
* transient a second time.

.control
let vdd_value = @vdd[dc]
run
let vcm_value = (@vrefp[dc] + @vrefn[dc]) / 2
let worst = 0
meas tran out_min_v min v(out1p)
meas tran out_max_v max v(out1p)
meas tran vcmt_min_v min v(vcmt)
meas tran vcmt_max_v max v(vcmt)
foreach bank 1p 1n 2p 2n
  foreach bit 0 1 2 3 4
    meas tran plate_lo min v(xbank{$bank}.x{$bit})
    meas tran plate_hi max v(xbank{$bank}.x{$bit})
    echo "int{$bank}_x{$bit}_min_v = $&plate_lo"
    echo "int{$bank}_x{$bit}_max_v = $&plate_hi"
    let dev = max(abs(plate_lo - vcm_value), abs(plate_hi - vcm_value))
    if dev gt worst
      let worst = dev
    end
  end
end
let worst_mv = worst * 1e3
echo "plate_dev_mv = $&worst_mv"

* ----------------------------------------------------------------------------
* On switches at code 31: unit capacitance, then Ron times Cu of each bit
* ----------------------------------------------------------------------------
* Cu is the P banks' change in capacitance from code 0 to 31, over 31. Ron
* is read at 1 Hz, where the plates' capacitors carry no test current. Every
* analysis opens a new plot, so values cross over as shell variables.
alter @voutp[acmag] = 1
ac lin 1 10k 10k
let c1 = imag((v(sum1p) - v(src_sum)) / 100) / (2 * pi * 10e3)
let c2 = imag((v(sum2p) - v(src_sum)) / 100) / (2 * pi * 10e3)
set c1_code0 = "$&c1"
set c2_code0 = "$&c2"
alter vcode dc = $&vdd_value
ac lin 1 10k 10k
let c1 = imag((v(sum1p) - v(src_sum)) / 100) / (2 * pi * 10e3)
let c2 = imag((v(sum2p) - v(src_sum)) / 100) / (2 * pi * 10e3)
let cu1 = (c1 - $c1_code0) / 31
let cu2 = (c2 - $c2_code0) / 31
let cu1_ff = cu1 * 1e15
let cu2_ff = cu2 * 1e15
echo "int1_cu_ff = $&cu1_ff"
echo "int2_cu_ff = $&cu2_ff"
set cu1 = "$&cu1"
set cu2 = "$&cu2"

alter @voutp[acmag] = 0
foreach bit 0 1 2 3 4
  alter @iron1{$bit}[acmag] = 1
  alter @iron2{$bit}[acmag] = 1
end
ac lin 1 1 1
let worst1 = 0
let worst2 = 0
foreach bit 0 1 2 3 4
  let units = 2 ^ $bit
  let tau1 = real(v(xbank1p.x{$bit}) - v(sum1p)) * units * $cu1 * 1e9
  let tau2 = real(v(xbank2p.x{$bit}) - v(sum2p)) * units * $cu2 * 1e9
  echo "int1_ron_cu_ns_b{$bit} = $&tau1"
  echo "int2_ron_cu_ns_b{$bit} = $&tau2"
  let worst1 = max(worst1, tau1)
  let worst2 = max(worst2, tau2)
end
echo "int1_ron_cu_ns = $&worst1"
echo "int2_ron_cu_ns = $&worst2"
rusage all
.endc

.end
