Integrator 1 x1 glitch as the dither and excitation legs connect and disconnect
* ============================================================================
* legs.sp  x1 glitch from the calibration legs' switches
* ============================================================================
* Two copies of integrator 1 with its DAC see the same bit pattern. Only the
* first has EXCITE_EN, EXCITE and DITHER moving, so the difference of their
* x1 holds the legs' own effect, and the DAC's ramp drops out. A 1 GOhm leak
* across each bank gives each integrator a DC operating point.

.param tclk  = 976.5625n
* The operating point can fail at slow_cold and start the run with OTA1's
* outputs at the supply, which CMFB1 recovers from within about 5 us.
.param tedge = 40u
.param trim_code = 16
.param tb0 = {trim_code - 2 * floor(trim_code / 2)}
.param tb1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param tb2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param tb3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param tb4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}

* ----------------------------------------------------------------------------
* Supplies, references and shorted input
* ----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vin   sin  0 {(vrefp + vrefn) / 2}
rin   sin  vin 100
vlo   lo   0 0

* ----------------------------------------------------------------------------
* Bit pattern: both levels at mid-rail for the operating point, then two
* clocks high and two low
* ----------------------------------------------------------------------------
vqmid  sq   sqa  pwl(0 {vdd / 2} {tedge} {vdd / 2} {tedge + 1n} 0)
vqa    sqa  0    pulse(0 {vdd} {tedge} 1n 1n {2 * tclk - 1n} {4 * tclk})
vqbmid sqb  sqba pwl(0 {vdd / 2} {tedge} {vdd / 2} {tedge + 1n} 0)
vqba   sqba 0    pulse(0 {vdd} {tedge + 2 * tclk} 1n 1n {2 * tclk - 1n} {4 * tclk})
rq  sq  q  50
rqb sqb qb 50

* ----------------------------------------------------------------------------
* Leg controls for the first copy, on the clock edges
* ----------------------------------------------------------------------------
* EXCITE_EN is high over clocks 8 to 23 with EXCITE and DITHER high, then
* over clocks 32 to 47 with DITHER toggling every clock and EXCITE low for 8
* clocks and high for 8.
.param te8  = {tedge + 8 * tclk}
.param te24 = {tedge + 24 * tclk}
.param te32 = {tedge + 32 * tclk}
.param te40 = {tedge + 40 * tclk}
.param te48 = {tedge + 48 * tclk}
ven sen 0 pwl(0 0 {te8} 0 {te8 + 1n} {vdd} {te24} {vdd} {te24 + 1n} 0
+ {te32} 0 {te32 + 1n} {vdd} {te48} {vdd} {te48 + 1n} 0)
vex sex 0 pwl(0 {vdd} {te32} {vdd} {te32 + 1n} 0 {te40} 0 {te40 + 1n} {vdd})
vdt sdt 0 pwl(0 {vdd} {te32 + tclk} {vdd} {te32 + tclk + 1n} 0
+ {te32 + 2 * tclk} 0 {te32 + 2 * tclk + 1n} {vdd} {te32 + 3 * tclk} {vdd} {te32 + 3 * tclk + 1n} 0
+ {te32 + 4 * tclk} 0 {te32 + 4 * tclk + 1n} {vdd} {te32 + 5 * tclk} {vdd} {te32 + 5 * tclk + 1n} 0
+ {te32 + 6 * tclk} 0 {te32 + 6 * tclk + 1n} {vdd} {te32 + 7 * tclk} {vdd} {te32 + 7 * tclk + 1n} 0
+ {te32 + 8 * tclk} 0 {te32 + 8 * tclk + 1n} {vdd} {te32 + 9 * tclk} {vdd} {te32 + 9 * tclk + 1n} 0
+ {te32 + 10 * tclk} 0 {te32 + 10 * tclk + 1n} {vdd} {te32 + 11 * tclk} {vdd} {te32 + 11 * tclk + 1n} 0
+ {te32 + 12 * tclk} 0 {te32 + 12 * tclk + 1n} {vdd} {te32 + 13 * tclk} {vdd} {te32 + 13 * tclk + 1n} 0
+ {te32 + 14 * tclk} 0 {te32 + 14 * tclk + 1n} {vdd} {te32 + 15 * tclk} {vdd} {te32 + 15 * tclk + 1n} 0)
xben excite_en sen vdd 0 sg13g2_buf_1
xbex excite    sex vdd 0 sg13g2_buf_1
xbdt dither    sdt vdd 0 sg13g2_buf_1

* trim code from logic cells
vtb0 tin0 0 {tb0 * vdd}
vtb1 tin1 0 {tb1 * vdd}
vtb2 tin2 0 {tb2 * vdd}
vtb3 tin3 0 {tb3 * vdd}
vtb4 tin4 0 {tb4 * vdd}
xbt0 trim0 tin0 vdd 0 sg13g2_buf_1
xbt1 trim1 tin1 vdd 0 sg13g2_buf_1
xbt2 trim2 tin2 vdd 0 sg13g2_buf_1
xbt3 trim3 tin3 vdd 0 sg13g2_buf_1
xbt4 trim4 tin4 vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* One copy: integrator 1, its DAC, bias and references
* ----------------------------------------------------------------------------
* Each copy has its own reference impedance, so that one copy's switching
* does not reach the other through vrefp and vrefn.
.subckt legcopy q qb excite dither en vin refp refn outp outn t0 t1 t2 t3 t4 vdd lo
rrefp refp  vrefp 10
rrefn refn  vrefn 10
cdecp vrefp lo    1n
cdecn vrefn lo    1n
iib   vdd ibias {ibias}
xbias ibias ib_ota ib_cmfb ib2_ota ib2_cmfb vdd lo bias
xdac  q qb excite dither en vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd lo dac
xtrim t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd lo trim_driver
xint  vin vin dac1n dac1p dthn dthp outp outn sump sumn sump sumn cm cm t0 t1 t2 t3 t4
+     tb0 tb1 tb2 tb3 tb4 vcm vcmt ib_ota ib_cmfb vdd lo integrator1
rleakp outp sump 1G
rleakn outn sumn 1G
* integrator 2's input, DAC and excitation resistors into its virtual ground
xr2ap outp  vcml lo rppd w=0.5u l=240.0u b=0 m=1
xr2an outn  vcml lo rppd w=0.5u l=240.0u b=0 m=1
xr2dp dac2p vcml lo rppd w=0.5u l=592.5u b=0 m=1
xr2dn dac2n vcml lo rppd w=0.5u l=592.5u b=0 m=1
xr2xp excp  vcml lo rppd w=0.5u l=1187.2u b=0 m=1
xr2xn excn  vcml lo rppd w=0.5u l=1187.2u b=0 m=1
vcml  vcml  lo 0.6
.ends legcopy

xlegs q qb excite dither excite_en vin refp refn x1p x1n trim0 trim1 trim2 trim3 trim4 vdd lo legcopy
xref  q qb lo lo lo vin refp refn r1p r1n trim0 trim1 trim2 trim3 trim4 vdd lo legcopy

.nodeset v(x1p)=0.6 v(x1n)=0.6 v(r1p)=0.6 v(r1n)=0.6

.tran 2n {tedge + 56 * tclk} 0 20n
.save v(x1p) v(x1n) v(r1p) v(r1n)

* ----------------------------------------------------------------------------
* x1 just before clock edges
* ----------------------------------------------------------------------------
* Control-block measures only: a .meas card makes batch ngspice run the whole
* transient a second time. The times repeat tedge and tclk. Sample k is taken
* 5 ns before edge k, and d is the first copy's x1 less the second's.

.control
run
let tclk = 976.5625e-9
let tedge = 40e-6
let x1 = v(x1p) - v(x1n)
let r1 = v(r1p) - v(r1n)
let dx = x1 - r1
foreach k 8 12 20 24 28 32 52
  let tk = tedge + $k * tclk - 5e-9
  meas tran d$k find dx at=$&tk
end

* The DAC1 step is taken from the middle of one clock to the middle of the
* next, inside a pair with q high and a pair with q low, as in step.sp.
* Sample r9 is taken 4.5 clocks after tedge.
foreach half 9 11 13 15
  let tk = tedge + $half * tclk / 2
  meas tran r$half find r1 at=$&tk
end
let step = ((r11 - r9) - (r15 - r13)) / 2
let code = (@vtb0[dc] + 2 * @vtb1[dc] + 4 * @vtb2[dc] + 8 * @vtb3[dc] + 16 * @vtb4[dc]) / @vdd[dc]
let lsb = abs(step) * (0.6 / 31) / (0.70 + code * 0.6 / 31)

* The dither leg's own step while connected is taken from clocks 12 to 19
* and removed from the first four connected clocks.
let dither_step = (d20 - d12) / 8
let weight = dither_step / step
let glitch_on  = d12 - d8 - 4 * dither_step
let glitch_off = d28 - d24
let glitch_toggle = d52 - d32
let worst = max(abs(glitch_on), max(abs(glitch_off), abs(glitch_toggle)))

let step_mv = step * 1e3
let lsb_mv = lsb * 1e3
let on_mv = glitch_on * 1e3
let off_mv = glitch_off * 1e3
let toggle_mv = glitch_toggle * 1e3
let glitch_mv = worst * 1e3
let glitch_lsb = worst / lsb
echo "trim code $&code"
echo "x1_step_mv = $&step_mv"
echo "dither_weight = $&weight"
echo "glitch_on_mv = $&on_mv"
echo "glitch_off_mv = $&off_mv"
echo "glitch_toggle_mv = $&toggle_mv"
echo "glitch_mv = $&glitch_mv"
echo "lsb_mv = $&lsb_mv"
echo "glitch_lsb = $&glitch_lsb"
rusage all
.endc

.end
