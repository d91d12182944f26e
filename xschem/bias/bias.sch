v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch  Bias current mirror tree
============================================================} 0 -300 0 0 0.40 0.40 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=ibias}
C {opin.sym} 160 -100 0 0 {name=p2 lab=ota1}
C {opin.sym} 320 -100 0 0 {name=p3 lab=cmfb1}
C {opin.sym} 480 -100 0 0 {name=p4 lab=ota2}
C {opin.sym} 640 -100 0 0 {name=p5 lab=cmfb2}
C {iopin.sym} 800 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 960 -100 0 0 {name=p7 lab=vss}
T {NMOS input mirror} 0 400 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_ndio model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 490 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 520 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 550 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l11 sig_type=std_logic lab=vss}
T {takes the 10 uA bench current} 40 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M_nmir model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 490 0 0 {name=l12 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 520 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 550 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l15 sig_type=std_logic lab=vss}
T {1:1 into the PMOS diode} 360 565 0 0 0.15 0.15 {}
T {PMOS mirror tree} 0 720 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M_pdio model=sg13_lv_pmos spiceprefix=X w=64u l=4u ng=8 m=1 as=13.6p ad=10.88p ps=83.4u pd=66.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 840 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 810 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {long channel for matching and output resistance, W/L 16 so that cmfb1 keeps 10 uA near 0.9 V at 1.08 V} 40 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 840 0 0 {name=M_ota1 model=sg13_lv_pmos spiceprefix=X w=64u l=4u ng=8 m=1 as=13.6p ad=10.88p ps=83.4u pd=66.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 870 0 0 {name=l20 sig_type=std_logic lab=ota1}
C {lab_pin.sym} 300 840 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 810 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 840 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 840 0 0 {name=M_cmfb1 model=sg13_lv_pmos spiceprefix=X w=64u l=4u ng=8 m=1 as=13.6p ad=10.88p ps=83.4u pd=66.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 870 0 0 {name=l24 sig_type=std_logic lab=cmfb1}
C {lab_pin.sym} 620 840 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 810 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 840 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 840 0 0 {name=M_ota2 model=sg13_lv_pmos spiceprefix=X w=64u l=4u ng=8 m=1 as=13.6p ad=10.88p ps=83.4u pd=66.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 870 0 0 {name=l28 sig_type=std_logic lab=ota2}
C {lab_pin.sym} 940 840 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 810 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 840 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 840 0 0 {name=M_cmfb2 model=sg13_lv_pmos spiceprefix=X w=64u l=4u ng=8 m=1 as=13.6p ad=10.88p ps=83.4u pd=66.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 870 0 0 {name=l32 sig_type=std_logic lab=cmfb2}
C {lab_pin.sym} 1260 840 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 810 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 840 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {wire loads} 0 1040 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 0 1160 0 0 {name=C_pbias model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l36 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 1190 0 0 {name=l37 sig_type=std_logic lab=vss}
T {gate line along the mirror row} 40 1205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 1160 0 0 {name=C_ota1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 320 1130 0 0 {name=l38 sig_type=std_logic lab=ota1}
C {lab_pin.sym} 320 1190 0 0 {name=l39 sig_type=std_logic lab=vss}
T {routing to each block} 360 1205 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 640 1160 0 0 {name=C_cmfb1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 640 1130 0 0 {name=l40 sig_type=std_logic lab=cmfb1}
C {lab_pin.sym} 640 1190 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1160 0 0 {name=C_ota2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 960 1130 0 0 {name=l42 sig_type=std_logic lab=ota2}
C {lab_pin.sym} 960 1190 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1160 0 0 {name=C_cmfb2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 0 {name=l44 sig_type=std_logic lab=cmfb2}
C {lab_pin.sym} 1280 1190 0 0 {name=l45 sig_type=std_logic lab=vss}
