Integrator 2 loop stability, differential and common mode, trim codes 0 and 31
* ============================================================================
* stability2.sp  Integrator 2 phase margins by loop break
* ============================================================================
* Each loop is opened with a large-L/large-C break: a 1 TH inductor keeps the
* DC path and a 1 F capacitor injects the AC test signal. The differential
* loop is opened at the amplifier inputs and the common-mode loop at the CMFB
* sense inputs. Neither node draws common-mode or signal current beyond a gate
* (the sense resistors end on the CMFB pair), so the break loads neither side.
* Integrator 2 is built here from its own network and amplifier cells,
* because both loops close inside the integrator2 cell.

.param vcm = {(vrefp + vrefn) / 2}

* ----------------------------------------------------------------------------
* Integrator 2 with its real neighbours
* ----------------------------------------------------------------------------
* Bias, DAC (q = 1, excitation off) and comparator are the project's cells.
* Integrator 1's output is a 2 kOhm source at vcm. Bias outputs ota1 and
* cmfb1 are left open, which only saturates their mirrors.

.subckt s2rig code codeb oip oin senp senn outp outn suma sumb vdd vrefp vrefn
iref   vdd   iref  {ibias}
xbias  iref ota1 cmfb1 ota2 cmfb2 vdd 0  bias

vq     q   0  {vdd}
vqb    qb  0  0
xdac   q qb 0 0 0 vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd 0  dac

vx1    x1src  0  {vcm}
xrx1p  x1src  inp  0  rppd w=1e-6 l=7.47e-6 b=0 m=1
xrx1n  x1src  inn  0  rppd w=1e-6 l=7.47e-6 b=0 m=1

xnet   inp inn dac2p dac2n excp excn outp outn code code code code code
+      codeb codeb codeb codeb codeb suma sumb vcmt vdd 0  int2_network
xota   oip oin outp outn senp senn vcm ota2 cmfb2 vdd 0  int2_ota

vclk   clk  0  0
xcmp   outp outn clk q2 q2b vdd 0  comparator

* DC fixture
lfixp  outp  suma  1T
lfixn  outn  sumb  1T
.ends s2rig

* ----------------------------------------------------------------------------
* Supplies and trim codes
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vrefp  vrefp  0  {vrefp}
vrefn  vrefn  0  {vrefn}
vc0    c0src  0  0
vc31   c31src 0  {vdd}
rc0    c0src  code0   1k
rc31   c31src code31  1k
vc0b   c0bsrc  0  {vdd}
vc31b  c31bsrc 0  0
rc0b   c0bsrc  code0b  1k
rc31b  c31bsrc code31b 1k

* AC test sources
vinjd  injd   0  dc 0 ac 1
vinjc  injc   0  dc 0 ac 1
einjd  injdn  0  injd 0 -1

* ----------------------------------------------------------------------------
* Intact integrator2 cell, for the operating point
* ----------------------------------------------------------------------------
* The rigs are built from the cell's own subcircuits; this closed copy at code
* 0 must show the same outputs.
xref   code0 code0b rf_ip rf_in rf_sp rf_sn rf_op rf_on rf_sa rf_sb vdd vrefp vrefn  s2ref

.subckt s2ref code codeb oip oin senp senn outp outn suma sumb vdd vrefp vrefn
iref   vdd   iref  {ibias}
xbias  iref ota1 cmfb1 ota2 cmfb2 vdd 0  bias
vq     q   0  {vdd}
vqb    qb  0  0
xdac   q qb 0 0 0 vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd 0  dac
vx1    x1src  0  {vcm}
xrx1p  x1src  inp  0  rppd w=1e-6 l=7.47e-6 b=0 m=1
xrx1n  x1src  inn  0  rppd w=1e-6 l=7.47e-6 b=0 m=1
xdut   inp inn dac2p dac2n excp excn outp outn code code code code code
+      codeb codeb codeb codeb codeb vcm vcmt
+      ota2 cmfb2 vdd 0  integrator2
vclk   clk  0  0
xcmp   outp outn clk q2 q2b vdd 0  comparator
lfixp  outp  xdut.suma  1T
lfixn  outn  xdut.sumb  1T
.ends s2ref

* ----------------------------------------------------------------------------
* Differential loop, broken between summing nodes and amplifier inputs
* ----------------------------------------------------------------------------
xd0    code0 code0b d0ip d0in d0op d0on d0op d0on d0sa d0sb vdd vrefp vrefn  s2rig
ld0a   d0sa  d0in  1T
ld0b   d0sb  d0ip  1T
cd0a   d0in  injdn 1
cd0b   d0ip  injd  1

xd31   code31 code31b d31ip d31in d31op d31on d31op d31on d31sa d31sb vdd vrefp vrefn  s2rig
ld31a  d31sa d31in 1T
ld31b  d31sb d31ip 1T
cd31a  d31in injdn 1
cd31b  d31ip injd  1

* ----------------------------------------------------------------------------
* Common-mode loop, broken at the CMFB sense inputs
* ----------------------------------------------------------------------------
xc0    code0 code0b c0sb c0sa c0sp c0sn c0op c0on c0sa c0sb vdd vrefp vrefn  s2rig
lc0p   c0op  c0sp  1T
lc0n   c0on  c0sn  1T
cc0p   c0sp  injc  1
cc0n   c0sn  injc  1

xc31   code31 code31b c31sb c31sa c31sp c31sn c31op c31on c31sa c31sb vdd vrefp vrefn  s2rig
lc31p  c31op c31sp 1T
lc31n  c31on c31sn 1T
cc31p  c31sp injc  1
cc31n  c31sn injc  1

.control
set num_threads=1
save v(rf_op) v(rf_on) v(d0op) v(d0on) v(d31op) v(d31on) v(c0op) v(c0on) v(c31op) v(c31on)
+ v(d0sa) v(d0sb) v(d0ip) v(d0in) v(d31sa) v(d31sb) v(d31ip) v(d31in) v(vrefp) v(vrefn)

* operating point
op
let vcm_ref = (v(vrefp) + v(vrefn)) / 2
let worst = 0
foreach node rf_op rf_on d0op d0on d31op d31on c0op c0on c31op c31on
  let vo = v($node)
  echo "op: $node at $&vo V"
  if abs(vo - vcm_ref) > worst
    let worst = abs(vo - vcm_ref)
  end
end

if worst > 0.05
  echo "fixture: an OTA2 output is more than 50 mV from vcm, no figure"
else
  ac dec 40 100 1G

  * loop gains, positive at low frequency for negative feedback
  let dm0  = -(v(d0sb) - v(d0sa)) / (v(d0ip) - v(d0in))
  let dm31 = -(v(d31sb) - v(d31sa)) / (v(d31ip) - v(d31in))
  let cm0  = -(v(c0op) + v(c0on)) / 2
  let cm31 = -(v(c31op) + v(c31on)) / 2

  foreach loop dm0 dm31 cm0 cm31
    let mag_t = mag($loop)
    let phase_t = 180 / pi * cph($loop)
    meas ac fu when mag_t = 1 fall = last
    meas ac ph_u find phase_t at = fu
    * fold the crossing phase into (-360, 0] before taking the margin
    let ph_u = ph_u - 360 * ceil(ph_u / 360)
    let pm_$loop = 180 + ph_u
    let fu_mhz = fu / 1e6
    let pm_now = pm_$loop
    echo "loop $loop: unity gain $&fu_mhz MHz, phase margin $&pm_now deg"
  end

  * amplifier alone, loaded by the code 0 network
  let a_ol = mag((v(d0op) - v(d0on)) / (v(d0ip) - v(d0in)))
  let a0_db = db(a_ol[0])
  meas ac fu_ota when a_ol = 1 fall = last
  let fu_ota_mhz = fu_ota / 1e6
  echo "ota2 open loop: gain at 100 Hz $&a0_db dB, unity gain $&fu_ota_mhz MHz"

  let pm_deg = pm_dm0
  if pm_dm31 < pm_deg
    let pm_deg = pm_dm31
  end
  let cm_pm_deg = pm_cm0
  if pm_cm31 < cm_pm_deg
    let cm_pm_deg = pm_cm31
  end
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc

.end
