* ============================================================================
* integrator1.spice  First active-RC integrator with trimmed C1
* ============================================================================

.subckt integrator1 inp inn dacp dacn outp outn trim0 trim1 trim2 trim3 trim4
+ vcm vcmt ibias_ota ibias_cmfb vdd vss

* input and DAC resistors, 100 kOhm each
XR1INP  inp  vgp vss rppd w=1e-6 l=386.7e-6 b=0 m=1
XR1INN  inn  vgn vss rppd w=1e-6 l=386.7e-6 b=0 m=1
XR1DACP dacp vgp vss rppd w=1e-6 l=386.7e-6 b=0 m=1
XR1DACN dacn vgn vss rppd w=1e-6 l=386.7e-6 b=0 m=1

* amplifier and feedback banks
* The CM control node leaves the OTA on two ports so that a testbench can open the CM loop.
XOTA   vgp vgn outp outn vcm ibias_ota ibias_cmfb ncm ncm vdd vss int1_ota
XTRIMP outp vgp vcmt trim0 trim1 trim2 trim3 trim4 vdd vss int1_trim
XTRIMN outn vgn vcmt trim0 trim1 trim2 trim3 trim4 vdd vss int1_trim

* wire loads
* Summing nodes run along the resistor array and the bank, outputs also reach integrator 2.
XCWVGP vgp  vss cparasitic C=40f
XCWVGN vgn  vss cparasitic C=40f
XCWOP  outp vss cparasitic C=50f
XCWON  outn vss cparasitic C=50f

.ends integrator1
