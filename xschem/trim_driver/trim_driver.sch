v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -560 0 0 0.3 0.3 {}
T {trim_driver.sch  Complement of the trim code for all banks} -400 -520 0 0 0.3 0.3 {}
T {============================================================} -400 -480 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=trim0}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=trim1}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=trim2}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=trim3}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=trim4}
C {opin.sym} -600 -200 0 0 {name=p6 lab=trimb0}
C {opin.sym} -600 -160 0 0 {name=p7 lab=trimb1}
C {opin.sym} -600 -120 0 0 {name=p8 lab=trimb2}
C {opin.sym} -600 -80 0 0 {name=p9 lab=trimb3}
C {opin.sym} -600 -40 0 0 {name=p10 lab=trimb4}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p12 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x_inv0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=trimb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=x_inv1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=l3 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 40 200 0 0 {name=l4 sig_type=std_logic lab=trimb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=x_inv2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 400 0 0 {name=l5 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 40 400 0 0 {name=l6 sig_type=std_logic lab=trimb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=x_inv3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l7 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 40 600 0 0 {name=l8 sig_type=std_logic lab=trimb3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=x_inv4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 800 0 0 {name=l9 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 40 800 0 0 {name=l10 sig_type=std_logic lab=trimb4}
T {static code, one inverter a bit serves all four banks' PMOS and off-switch gates} 80 40 0 0 0.2 0.2 {}
