* fingers, a hand-written extracted cell
.subckt fingers in out bias vdd vss
X0 out in tail vss sg13_lv_nmos ad=2p pd=10u as=4p ps=20u w=10u l=0.5u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=2p pd=10u as=2p ps=10u w=10u l=0.5u pre_layout=0
X2 out in tail vss sg13_lv_nmos ad=2p pd=10u as=2p ps=10u
+ w=10u l=0.5u pre_layout=0
X3 out in tail vss sg13_lv_nmos ad=2p pd=10u as=2p ps=10u w=5u l=0.5u pre_layout=0
X4 tail bias vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u pre_layout=0 m=2
X5 vss bias tail vss sg13_lv_nmos ad=3p pd=7u as=1p ps=5u w=4u l=2u pre_layout=0
X6 out vdd vdd vdd sg13_lv_pmos ad=1p pd=5u as=0 ps=0 w=4u l=2u pre_layout=0
X7 out vdd vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=2u pre_layout=0
X8 in out cap_cmim l=10u w=10u
X9 net_1 out vss rppd l=20u w=0.5u
X10 net_1 net_2 vss rppd l=20u w=0.5u
C0 out vss 1.5f
Cw1 in out 0.2f
Rfloat0 net_2 0 1e15
.ends fingers
