* ============================================================================
* integrator1.spice  First active-RC integrator with trimmed C1
* ============================================================================

* The summing nodes, the OTA inputs and the CMFB control node each leave the
* cell as a pair, so that a testbench can open either loop on the cell itself.
* The top joins each pair with a wire.
.subckt integrator1 inp inn dacp dacn dthp dthn outp outn sump sumn otap otan
+ cmo cmi trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4
+ vcm vcmt ibias_ota ibias_cmfb vdd vss

* input and DAC resistors, 100 kOhm each
XR1INP  inp  sump vss rppd w=1e-6 l=386.7e-6 b=0 m=1
XR1INN  inn  sumn vss rppd w=1e-6 l=386.7e-6 b=0 m=1
XR1DACP dacp sump vss rppd w=1e-6 l=386.7e-6 b=0 m=1
XR1DACN dacn sumn vss rppd w=1e-6 l=386.7e-6 b=0 m=1

* dither leg
* Half the width of R1dac to halve its area. The length holds R1x/R1dac at
* 20.00 in the typical, wcs and bcs resistor corners.
XR1XP   dthp sump vss rppd w=0.5e-6 l=3915.3e-6 b=0 m=1   $ R1x = 1.99 MOhm
XR1XN   dthn sumn vss rppd w=0.5e-6 l=3915.3e-6 b=0 m=1

* amplifier and feedback banks
XOTA   otap otan outp outn vcm ibias_ota ibias_cmfb cmo cmi vdd vss int1_ota
XTRIMP outp sump vcmt trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3
+ trimb4 vdd vss int1_trim
XTRIMN outn sumn vcmt trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3
+ trimb4 vdd vss int1_trim

* wire loads
* Summing nodes run along the resistor array and the bank, outputs also reach integrator 2.
XCWVGP sump vss cparasitic C=40f
XCWVGN sumn vss cparasitic C=40f
XCWOP  outp vss cparasitic C=50f
XCWON  outn vss cparasitic C=50f

.ends integrator1
