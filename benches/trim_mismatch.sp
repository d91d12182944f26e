Integrator 1 trim bank, capacitance step at the code 15 to 16 carry
* ============================================================================
* trim_mismatch.sp  Int1 trim bank carry step
* ============================================================================

.param vcm = {(vrefp + vrefn) / 2}

* supplies and bank nodes
* The AC source drives out and the current into vg is read, so bits that are
* switched off return their current through vcmt and are not counted.
vdd    vdd   0  {vdd}
vcmt   vcmt  0  {vcm}
vout   out   0  dc {vcm} ac 1
vvg    vg    0  {vcm}

* trim code 15, complements driven by the bench
vt0    t0    0  {vdd}
vt1    t1    0  {vdd}
vt2    t2    0  {vdd}
vt3    t3    0  {vdd}
vt4    t4    0  0
vtb0   tb0   0  0
vtb1   tb1   0  0
vtb2   tb2   0  0
vtb3   tb3   0  0
vtb4   tb4   0  {vdd}

xbank  out vg vcmt t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0  int1_trim

.control
save i(vvg)
let vdd_value = @vdd[dc]
let w = 2 * pi * 10e3
let cu = 0.7238e-12
let c15 = 0
let c16 = 0

* code 15
ac lin 1 10k 10k
let c15 = imag(i(vvg)) / w
echo "code 15: $&c15 F"

* code 16, the same sample
alter vt0  dc = 0
alter vt1  dc = 0
alter vt2  dc = 0
alter vt3  dc = 0
alter vt4  dc = $&vdd_value
alter vtb0 dc = $&vdd_value
alter vtb1 dc = $&vdd_value
alter vtb2 dc = $&vdd_value
alter vtb3 dc = $&vdd_value
alter vtb4 dc = 0
ac lin 1 10k 10k
let c16 = imag(i(vvg)) / w
echo "code 16: $&c16 F"

let carry_step_units = (c16 - c15) / cu
echo "carry_step_units = $&carry_step_units"
.endc

.end
