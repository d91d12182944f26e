* ============================================================================
* integrator2.spice  Second active-RC integrator with trimmed C2
* ============================================================================

.subckt integrator2 inp inn dacp dacn excp excn outp outn trim0 trim1 trim2 trim3
+ trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vcm vcmt ibias_ota ibias_cmfb vdd vss

* Summing node suma takes inp, dacp and excp and has its bank to outp, so it
* drives the amplifier's inverting input.
XNET inp inn dacp dacn excp excn outp outn trim0 trim1 trim2 trim3 trim4
+ trimb0 trimb1 trimb2 trimb3 trimb4 suma sumb vcmt vdd vss int2_network
XOTA sumb suma outp outn outp outn vcm ibias_ota ibias_cmfb vdd vss int2_ota

.ends integrator2

* ----------------------------------------------------------------------------
* Passive network
* ----------------------------------------------------------------------------
* Kept apart from the amplifier so that the stability bench can open the loop
* between the summing nodes and the amplifier inputs.

.subckt int2_network inp inn dacp dacn excp excn outp outn trim0 trim1 trim2
+ trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 suma sumb vcmt vdd vss

* input resistors, rppd 0.5 um wide
XR2AP   inp  suma vss rppd w=0.5e-6 l=240.0e-6  b=0 m=1   $ R2a  = 122 kOhm
XR2AN   inn  sumb vss rppd w=0.5e-6 l=240.0e-6  b=0 m=1
XR2DACP dacp suma vss rppd w=0.5e-6 l=592.5e-6  b=0 m=1   $ R2dac = 301 kOhm
XR2DACN dacn sumb vss rppd w=0.5e-6 l=592.5e-6  b=0 m=1
XR2XP   excp suma vss rppd w=0.5e-6 l=1187.2e-6 b=0 m=1   $ R2x  = 603 kOhm
XR2XN   excn sumb vss rppd w=0.5e-6 l=1187.2e-6 b=0 m=1

* feedback banks
XTRIMP suma outp vcmt trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3
+ trimb4 vdd vss int2_trim
XTRIMN sumb outn vcmt trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3
+ trimb4 vdd vss int2_trim

* wire loads
* Summing nodes run along three resistors and the bank switches, outputs
* cross to the comparator.
XCWSA  suma vss cparasitic C=30f
XCWSB  sumb vss cparasitic C=30f
XCWOP  outp vss cparasitic C=40f
XCWON  outn vss cparasitic C=40f
XCWXP  excp vss cparasitic C=20f
XCWXN  excn vss cparasitic C=20f

.ends int2_network
