* ============================================================================
* regata.spice  Second-order CT delta-sigma modulator, top level
* ============================================================================

.subckt regata inp inn clk trim0 trim1 trim2 trim3 trim4 excite dither
+ excite_en vrefp vrefn ibias bit bitb vdd vss

* first integrator, DAC1 and the dither leg crossed for negative feedback
xint1 inp inn dac1n dac1p dthn dthp x1p x1n sum1p sum1n sum1p sum1n cm1 cm1
+ trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vcm vcmt
+ ib_ota1 ib_cmfb1 vdd vss integrator1

* second integrator
xint2 x1p x1n dac2p dac2n excp excn x2p x2n trim0 trim1 trim2 trim3 trim4
+ trimb0 trimb1 trimb2 trimb3 trimb4 vcm vcmt ib_ota2 ib_cmfb2 vdd vss integrator2

* one complement of the trim code for all four banks
xtrim trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd vss
+ trim_driver

* quantizer, no retiming between latch and DAC
xcmp x2p x2n clk bit bitb vdd vss comparator

* feedback, excitation and dither switches, mid-rail dividers
xdac bit bitb excite dither excite_en vrefp vrefn dac1p dac1n dac2p dac2n excp
+ excn dthp dthn vcm vcmt vdd vss dac

* bias mirrors from the bench current
xbias ibias ib_ota1 ib_cmfb1 ib_ota2 ib_cmfb2 vdd vss bias

* wire loads between blocks
xw_x1p   x1p   vss cparasitic c=40f      $ x1 runs to integrator 2
xw_x1n   x1n   vss cparasitic c=40f
xw_x2p   x2p   vss cparasitic c=30f      $ x2 runs to the comparator
xw_x2n   x2n   vss cparasitic c=30f
xw_dac1p dac1p vss cparasitic c=50f      $ DAC1 back to the input resistors
xw_dac1n dac1n vss cparasitic c=50f
xw_dac2p dac2p vss cparasitic c=30f
xw_dac2n dac2n vss cparasitic c=30f
xw_bit   bit   vss cparasitic c=20f
xw_bitb  bitb  vss cparasitic c=20f
xw_vcm   vcm   vss cparasitic c=40f      $ reference to both CMFBs
xw_vcmt  vcmt  vss cparasitic c=40f

.ends regata
