* ============================================================================
* int1_fixture.inc  Integrator 1 surroundings for its DC benches
* ============================================================================

.param vcm = {(vrefp + vrefn) / 2}

* neighbouring blocks
* The drawn block's own configuration lists integrator 1 alone, so the blocks
* around it come from their netlists. Where a configuration lists them too,
* signoff drops these copies and simulates its own.
.include ../build/netlist/bias.spice
.include ../build/netlist/dac.spice
.include ../build/netlist/integrator2.spice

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

* integrator 2 as load, its DAC legs parked at vcm
vcm2   vcm2  0  {vcm}
rd2p   vcm2  d2p  100
rd2n   vcm2  d2n  100
xload  outp outn d2p d2n x2p x2n out2p out2n trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota2 cmfb2 vdd 0  integrator2

* DC fixture
* The 1 TH inductors close each OTA at DC only. Integrator 2 is closed through
* its excitation resistors. Integrator 1 is closed differentially: the
* inductor holds the output difference equal to the summing-node difference,
* and its current enters the two summing nodes in opposite senses, so their
* common mode stays where the input resistors put it. A fixture from each
* output to its own summing node also allowed a second solution, with both
* outputs near ground and the input pair cut off.
e1out  dm1out  0  outp outn  1
e1sum  dm1sum  0  sump sumn  1
l1dm   dm1out  dm1mid  1T
v1dm   dm1mid  dm1sum  0
f1p    0     sump  v1dm  1
f1n    sumn  0     v1dm  1
l2p    out2p  x2p   1T
l2n    out2n  x2n   1T

* The operating point starts with no nodeset. A nodeset on the outputs or
* summing nodes holds them through the first solve and so opens both loops of
* OTA1. Its first stage then settles at the tail, and ngspice did not always
* find its way back from there.
