* series, a hand-written extracted cell with resistor chains and dummies
.subckt series in out tap far bias vdd vss
X0 in n1 vss rppd l=100u w=1u
X1 n2 n1 vss rppd l=100u w=1u
X2 n2 out vss rppd l=100u w=1u
C0 n1 vss 3f
C1 n2 vss 3f
C2 n1 n2 1f
C3 n1 out 2f
X3 in tap vss rppd l=10u w=1u
X4 tap far vss rppd l=10u w=1u
X5 far m1 vss rppd l=10u w=1u
X6 m1 bias vss rppd l=10u w=2u
X7 bias m2 vss rhigh l=5u w=0.5u
X8 m2 vdd vss rhigh l=5u w=0.5u
X9 out vdd bias vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=2u pre_layout=0
X10 m2 vdd cap_cmim l=10u w=10u
X11 vss d1 vss rppd l=100u w=1u
X12 d1 vss vss rppd l=100u w=1u
C4 d1 out 0.5f
C5 d1 vss 1f
X13 vss vss cap_cmim l=21.92u w=21.92u
X14 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u pre_layout=0
X15 vss bias vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u pre_layout=0
X16 vdd m3 vss rppd l=12u w=1u
X17 m3 bias vss rppd l=12u w=1u
.ends series
