loop delay from CLK to DAC1 against comparator overdrive
* ============================================================================
* loop_delay.sp  Loop delay from CLK to DAC1 against overdrive
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd_cmp   vdd_cmp  0  {vdd}
vdd_dac   vdd_dac  0  {vdd}
vrefp     vrefp    0  {vrefp}
vrefn     vrefn    0  {vrefn}
vvg1      vg1      0  0.6
vvg2      vg2      0  0.6

* ----------------------------------------------------------------------------
* Clock through 50 Ohm, 1 ns edges
* ----------------------------------------------------------------------------
vclk      clk_src  0  pulse(0 {vdd} 20n 1n 1n 487.2812n 976.5625n)
rclk      clk_src  clk  50

* ----------------------------------------------------------------------------
* Comparator input, 1 kOhm source per side
* ----------------------------------------------------------------------------
* Each overdrive takes four clocks: a 300 mV preset low, +od, a preset high,
* then -od, so the DAC toggles at every measured edge. Inputs move a quarter
* period after the edge, while the latch holds its decision. Three repeated
* bits follow, at +10 uV, -1 uV and +0.1 uV, each after three clocks of
* 300 mV of the same sign, so that the SR latch is asked for the bit it
* already holds and any glitch of the losing side reaches q.
vinp      inp_src  0  pwl(
+ 0n 0.45  264.1406n 0.45  274.1406n 0.600005  1240.703n 0.600005
+ 1250.703n 0.75  2217.266n 0.75  2227.266n 0.599995  3193.828n 0.599995
+ 3203.828n 0.45  4170.391n 0.45  4180.391n 0.60005  5146.953n 0.60005
+ 5156.953n 0.75  6123.516n 0.75  6133.516n 0.59995  7100.078n 0.59995
+ 7110.078n 0.45  8076.641n 0.45  8086.641n 0.6005  9053.203n 0.6005
+ 9063.203n 0.75  10029.77n 0.75  10039.77n 0.5995  11006.33n 0.5995
+ 11016.33n 0.45  11982.89n 0.45  11992.89n 0.605  12959.45n 0.605
+ 12969.45n 0.75  13936.02n 0.75  13946.02n 0.595  14912.58n 0.595
+ 14922.58n 0.45  15889.14n 0.45  15899.14n 0.65  16865.7n 0.65
+ 16875.7n 0.75  17842.27n 0.75  17852.27n 0.55  18818.83n 0.55
+ 18828.83n 0.45  19795.39n 0.45  19805.39n 0.75  20771.95n 0.75
+ 20781.95n 0.75  21748.52n 0.75  21758.52n 0.45
+ 22725.08n 0.45  22735.08n 0.75  23701.64n 0.75  23711.64n 0.75
+ 24678.2n 0.75  24688.2n 0.75  25654.77n 0.75  25664.77n 0.600005
+ 26631.33n 0.600005  26641.33n 0.45  27607.89n 0.45  27617.89n 0.45
+ 28584.45n 0.45  28594.45n 0.45  29561.02n 0.45  29571.02n 0.5999995
+ 30537.58n 0.5999995  30547.58n 0.75  31514.14n 0.75  31524.14n 0.75
+ 32490.7n 0.75  32500.7n 0.75  33467.27n 0.75  33477.27n 0.60000005)
vinn      inn_src  0  pwl(
+ 0n 0.75  264.1406n 0.75  274.1406n 0.599995  1240.703n 0.599995
+ 1250.703n 0.45  2217.266n 0.45  2227.266n 0.600005  3193.828n 0.600005
+ 3203.828n 0.75  4170.391n 0.75  4180.391n 0.59995  5146.953n 0.59995
+ 5156.953n 0.45  6123.516n 0.45  6133.516n 0.60005  7100.078n 0.60005
+ 7110.078n 0.75  8076.641n 0.75  8086.641n 0.5995  9053.203n 0.5995
+ 9063.203n 0.45  10029.77n 0.45  10039.77n 0.6005  11006.33n 0.6005
+ 11016.33n 0.75  11982.89n 0.75  11992.89n 0.595  12959.45n 0.595
+ 12969.45n 0.45  13936.02n 0.45  13946.02n 0.605  14912.58n 0.605
+ 14922.58n 0.75  15889.14n 0.75  15899.14n 0.55  16865.7n 0.55
+ 16875.7n 0.45  17842.27n 0.45  17852.27n 0.65  18818.83n 0.65
+ 18828.83n 0.75  19795.39n 0.75  19805.39n 0.45  20771.95n 0.45
+ 20781.95n 0.45  21748.52n 0.45  21758.52n 0.75
+ 22725.08n 0.75  22735.08n 0.45  23701.64n 0.45  23711.64n 0.45
+ 24678.2n 0.45  24688.2n 0.45  25654.77n 0.45  25664.77n 0.599995
+ 26631.33n 0.599995  26641.33n 0.75  27607.89n 0.75  27617.89n 0.75
+ 28584.45n 0.75  28594.45n 0.75  29561.02n 0.75  29571.02n 0.6000005
+ 30537.58n 0.6000005  30547.58n 0.45  31514.14n 0.45  31524.14n 0.45
+ 32490.7n 0.45  32500.7n 0.45  33467.27n 0.45  33477.27n 0.59999995)
rinp      inp_src  inp  1k
rinn      inn_src  inn  1k

* ----------------------------------------------------------------------------
* Comparator and DAC
* ----------------------------------------------------------------------------
xcmp      inp inn clk q qb vdd_cmp 0  comparator
xdac      q qb 0 0 0 vrefp vrefn dac1p dac1n dac2p dac2n excp excn dthp dthn vcm vcmt vdd_dac 0  dac

* ----------------------------------------------------------------------------
* DAC loads into the integrators' virtual grounds
* ----------------------------------------------------------------------------
xr1p      dac1p  vg1  0  rppd w=1u l=63.39u m=1 b=5
xr1n      dac1n  vg1  0  rppd w=1u l=63.39u m=1 b=5
xr2p      dac2p  vg2  0  rppd w=0.5u l=96.98u m=1 b=5
xr2n      dac2n  vg2  0  rppd w=0.5u l=96.98u m=1 b=5
xr3p      excp   vg2  0  rppd w=0.5u l=116.7u m=1 b=9
xr3n      excn   vg2  0  rppd w=0.5u l=116.7u m=1 b=9
xwire1p   dac1p  0  cparasitic C=100f
xwire1n   dac1n  0  cparasitic C=100f
xwire2p   dac2p  0  cparasitic C=50f
xwire2n   dac2n  0  cparasitic C=50f

.tran 1n 35176.25n

.control
save v(clk) v(dac1p) v(dac1n) i(vdd_cmp) i(vdd_dac) v(q) v(qb)
+ v(xcmp.ln) v(xcmp.lp) v(xcmp.setb) v(xcmp.resetb)
run

* delays, every one preset so that a failed measure reads -1
let dr_10u = -1
let df_10u = -1
let dr_100u = -1
let df_100u = -1
let dr_1m = -1
let df_1m = -1
let dr_10m = -1
let df_10m = -1
let dr_100m = -1
let df_100m = -1
let dr_300m = -1
let df_300m = -1
meas tran vsupply find v(clk) at=264.1n
let vhalf = vsupply / 2
let ddac = v(dac1p) - v(dac1n)
meas tran dr_10u trig v(clk) val=$&vhalf rise=1 td=9.915625e-07 targ ddac val=0 cross=1 td=9.915625e-07
meas tran df_10u trig v(clk) val=$&vhalf rise=1 td=2.944688e-06 targ ddac val=0 cross=1 td=2.944688e-06
meas tran dr_100u trig v(clk) val=$&vhalf rise=1 td=4.897812e-06 targ ddac val=0 cross=1 td=4.897812e-06
meas tran df_100u trig v(clk) val=$&vhalf rise=1 td=6.850938e-06 targ ddac val=0 cross=1 td=6.850938e-06
meas tran dr_1m trig v(clk) val=$&vhalf rise=1 td=8.804063e-06 targ ddac val=0 cross=1 td=8.804063e-06
meas tran df_1m trig v(clk) val=$&vhalf rise=1 td=1.075719e-05 targ ddac val=0 cross=1 td=1.075719e-05
meas tran dr_10m trig v(clk) val=$&vhalf rise=1 td=1.271031e-05 targ ddac val=0 cross=1 td=1.271031e-05
meas tran df_10m trig v(clk) val=$&vhalf rise=1 td=1.466344e-05 targ ddac val=0 cross=1 td=1.466344e-05
meas tran dr_100m trig v(clk) val=$&vhalf rise=1 td=1.661656e-05 targ ddac val=0 cross=1 td=1.661656e-05
meas tran df_100m trig v(clk) val=$&vhalf rise=1 td=1.856969e-05 targ ddac val=0 cross=1 td=1.856969e-05
meas tran dr_300m trig v(clk) val=$&vhalf rise=1 td=2.052281e-05 targ ddac val=0 cross=1 td=2.052281e-05
meas tran df_300m trig v(clk) val=$&vhalf rise=1 td=2.247594e-05 targ ddac val=0 cross=1 td=2.247594e-05

* worst of both directions
let d_10u  = max(dr_10u, df_10u)
let d_100u = max(dr_100u, df_100u)
let d_1m   = max(dr_1m, df_1m)
let d_10m  = max(dr_10m, df_10m)
let d_100m = max(dr_100m, df_100m)
let d_300m = max(dr_300m, df_300m)
let dmax   = max(max(max(d_10u, d_100u), max(d_1m, d_10m)), max(d_100m, d_300m)) * 1e9
let spread = max(abs(dr_1m - dr_100m), abs(df_1m - df_100m)) * 1e9

* supply power over the whole run
meas tran icmp avg i(vdd_cmp) from=0 to=23457.5n
meas tran idac avg i(vdd_dac) from=0 to=23457.5n
let pcmp = -icmp * vsupply * 1e6
let pdac = -idac * vsupply * 1e6

if d_10u > 0 and d_10u < 100e-9
  let x = d_10u * 1e9
  echo "delay_10u_ns = $&x"
end
if d_100u > 0 and d_100u < 100e-9
  let x = d_100u * 1e9
  echo "delay_100u_ns = $&x"
end
if d_1m > 0 and d_1m < 100e-9
  let x = d_1m * 1e9
  echo "delay_1m_ns = $&x"
end
if d_10m > 0 and d_10m < 100e-9
  let x = d_10m * 1e9
  echo "delay_10m_ns = $&x"
end
if d_100m > 0 and d_100m < 100e-9
  let x = d_100m * 1e9
  echo "delay_100m_ns = $&x"
end
if d_300m > 0 and d_300m < 100e-9
  let x = d_300m * 1e9
  echo "delay_300m_ns = $&x"
end
if dmax > 0 and dmax < 100
  echo "delay_max_ns = $&dmax"
end
if dmax > 0 and dmax < 100
  echo "delay_spread_ns = $&spread"
end
echo "cmp_power_uw = $&pcmp"
echo "dac_driver_power_uw = $&pdac"

* repeated bits
* The loser is the higher of ln and lp over the evaluation half of the clock.
* The time with both NAND inputs low comes from the integral of a 0/1 vector,
* which reads zero where a crossing measure would fail. Hold is the smallest
* q - qb over the clock, signed by the state held before the edge. A negative
* hold is a wrong flip of the SR latch. The 0.1 uV case lies below what
* reltol 1e-4 resolves: at tt, ln and lp took the wrong bit at 1e-4 and the
* right one at 1e-5, and the SR latch followed them both times.
let loser    = (v(xcmp.ln) + v(xcmp.lp) + abs(v(xcmp.ln) - v(xcmp.lp))) / 2
let nandhigh = (v(xcmp.setb) + v(xcmp.resetb) + abs(v(xcmp.setb) - v(xcmp.resetb))) / 2
let bothlow  = integ(nandhigh lt vhalf)
let qdiff    = v(q) - v(qb)
* +10 uV after three clocks of +300 mV
meas tran q0_10u find qdiff at=26382.19n
let held = qdiff * q0_10u / abs(q0_10u)
meas tran hold_10u min held from=26387.19n to=27358.75n
meas tran lose_10u min loser from=26387.19n to=26875.47n
meas tran c0_10u find bothlow at=26387.19n
meas tran c1_10u find bothlow at=27358.75n
let both_10u = (c1_10u - c0_10u) * 1e9
echo "rep_10u_lose_min_v = $&lose_10u"
echo "rep_10u_both_low_ns = $&both_10u"
echo "rep_10u_hold_v = $&hold_10u"

* -1 uV after three clocks of -300 mV
meas tran q0_1u find qdiff at=30288.44n
let held = qdiff * q0_1u / abs(q0_1u)
meas tran hold_1u min held from=30293.44n to=31265n
meas tran lose_1u min loser from=30293.44n to=30781.72n
meas tran c0_1u find bothlow at=30293.44n
meas tran c1_1u find bothlow at=31265n
let both_1u = (c1_1u - c0_1u) * 1e9
echo "rep_1u_lose_min_v = $&lose_1u"
echo "rep_1u_both_low_ns = $&both_1u"
echo "rep_1u_hold_v = $&hold_1u"

* +0.1 uV after three clocks of +300 mV
meas tran q0_100n find qdiff at=34194.69n
let held = qdiff * q0_100n / abs(q0_100n)
meas tran hold_100n min held from=34199.69n to=35171.25n
meas tran lose_100n min loser from=34199.69n to=34687.97n
meas tran c0_100n find bothlow at=34199.69n
meas tran c1_100n find bothlow at=35171.25n
let both_100n = (c1_100n - c0_100n) * 1e9
echo "rep_100n_lose_min_v = $&lose_100n"
echo "rep_100n_both_low_ns = $&both_100n"
echo "rep_100n_hold_v = $&hold_100n"
.endc

.end
