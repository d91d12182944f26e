v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -560 0 0 0.3 0.3 {}
T {int2_trim.sch  One side's 5-bit C2 bank with switches} -400 -520 0 0 0.3 0.3 {}
T {============================================================} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=sum}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vcmt}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=trim0}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=trim1}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=trim3}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=trim4}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vss}
T {fixed part, 36 Cu} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF model=cap_cmim w=16.28u l=16.28u m=36 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=out}
T {Cu = 0.400 pF, 36 Cu = 14.41 pF, bottom plate on the output} 60 40 0 0 0.2 0.2 {}
T {bit 0, 1 Cu} 0 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MIB0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 0 0 {name=l3 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -20 240 0 0 {name=l4 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l6 sig_type=std_logic lab=vss}
T {static drive, small} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MIPB0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 210 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 240 0 0 {name=l8 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 340 270 0 0 {name=l9 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 340 240 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 380 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MIT0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 210 0 0 {name=l11 sig_type=std_logic lab=t0}
C {lab_pin.sym} 620 240 0 0 {name=l12 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 660 270 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 240 0 0 {name=l14 sig_type=std_logic lab=vss}
T {static drive, small} 700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MIPT0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 210 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 240 0 0 {name=l16 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 980 270 0 0 {name=l17 sig_type=std_logic lab=t0}
C {lab_pin.sym} 980 240 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {local buffer, both polarities} 1020 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 240 0 0 {name=CB0 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 210 0 0 {name=l19 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 1280 270 0 0 {name=l20 sig_type=std_logic lab=out}
T {1 Cu, switched plate on top} 1340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MON0 w=10.8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.672p ad=1.836p ps=22.96u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 210 0 0 {name=l21 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 1580 240 0 0 {name=l22 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1620 270 0 0 {name=l23 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1620 240 0 0 {name=l24 sig_type=std_logic lab=vss}
T {scaled with the bit, Ron*Cu about 1 ns at slow_cold} 1660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 240 0 0 {name=MOP0 w=21.6u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.508p ad=3.672p ps=23.64u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 210 0 0 {name=l25 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1900 240 0 0 {name=l26 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1940 270 0 0 {name=l27 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 1940 240 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {gates see only 0.48 V at 1.08 V, so both polarities} 1980 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 240 0 0 {name=MFN0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 210 0 0 {name=l29 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 2220 240 0 0 {name=l30 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 2260 270 0 0 {name=l31 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2260 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {off switch only holds the plate at vcmt} 2300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MFP0 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 0 {name=l33 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 510 0 0 {name=l35 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 20 480 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 60 520 0 0 0.2 0.2 {}
T {bit 1, 2 Cu} 0 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MIB1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 690 0 0 {name=l37 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -20 720 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 750 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l40 sig_type=std_logic lab=vss}
T {static drive, small} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=MIPB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 690 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 720 0 0 {name=l42 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 340 750 0 0 {name=l43 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 340 720 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 380 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MIT1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 690 0 0 {name=l45 sig_type=std_logic lab=t1}
C {lab_pin.sym} 620 720 0 0 {name=l46 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 660 750 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 720 0 0 {name=l48 sig_type=std_logic lab=vss}
T {static drive, small} 700 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MIPT1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 690 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 720 0 0 {name=l50 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 980 750 0 0 {name=l51 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 720 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {local buffer, both polarities} 1020 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 720 0 0 {name=CB1 model=cap_cmim w=16.28u l=16.28u m=2 spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l53 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1280 750 0 0 {name=l54 sig_type=std_logic lab=out}
T {2 Cu, switched plate on top} 1340 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MON1 w=10.8u l=0.13u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X as=3.672p ad=1.836p ps=22.96u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 690 0 0 {name=l55 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1580 720 0 0 {name=l56 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1620 750 0 0 {name=l57 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1620 720 0 0 {name=l58 sig_type=std_logic lab=vss}
T {scaled with the bit, Ron*Cu about 1 ns at slow_cold} 1660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 720 0 0 {name=MOP1 w=21.6u l=0.13u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X as=5.508p ad=3.672p ps=23.64u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 690 0 0 {name=l59 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1900 720 0 0 {name=l60 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1940 750 0 0 {name=l61 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1940 720 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {gates see only 0.48 V at 1.08 V, so both polarities} 1980 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 720 0 0 {name=MFN1 w=0.6u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 690 0 0 {name=l63 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 2220 720 0 0 {name=l64 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 2260 750 0 0 {name=l65 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2260 720 0 0 {name=l66 sig_type=std_logic lab=vss}
T {off switch only holds the plate at vcmt} 2300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MFP1 w=1.2u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 930 0 0 {name=l67 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} -20 960 0 0 {name=l68 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 990 0 0 {name=l69 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 20 960 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 60 1000 0 0 0.2 0.2 {}
T {bit 2, 4 Cu} 0 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MIB2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l71 sig_type=std_logic lab=tb2}
C {lab_pin.sym} -20 1200 0 0 {name=l72 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 1230 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l74 sig_type=std_logic lab=vss}
T {static drive, small} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MIPB2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1200 0 0 {name=l76 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 340 1230 0 0 {name=l77 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 340 1200 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 380 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MIT2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1170 0 0 {name=l79 sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 1200 0 0 {name=l80 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 660 1230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {static drive, small} 700 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MIPT2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1170 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l84 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 980 1230 0 0 {name=l85 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 1200 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {local buffer, both polarities} 1020 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1200 0 0 {name=CB2 model=cap_cmim w=16.28u l=16.28u m=4 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l87 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1280 1230 0 0 {name=l88 sig_type=std_logic lab=out}
T {4 Cu, switched plate on top} 1340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MON2 w=10.8u l=0.13u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X as=3.672p ad=1.836p ps=22.96u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 0 {name=l89 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1580 1200 0 0 {name=l90 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 1230 0 0 {name=l91 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1620 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {scaled with the bit, Ron*Cu about 1 ns at slow_cold} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=MOP2 w=21.6u l=0.13u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X as=5.508p ad=3.672p ps=23.64u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 1170 0 0 {name=l93 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1900 1200 0 0 {name=l94 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1940 1230 0 0 {name=l95 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1940 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {gates see only 0.48 V at 1.08 V, so both polarities} 1980 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=MFN2 w=0.6u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1170 0 0 {name=l97 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2220 1200 0 0 {name=l98 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 2260 1230 0 0 {name=l99 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2260 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {off switch only holds the plate at vcmt} 2300 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MFP2 w=1.2u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1410 0 0 {name=l101 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} -20 1440 0 0 {name=l102 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 1470 0 0 {name=l103 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 20 1440 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 60 1480 0 0 0.2 0.2 {}
T {bit 3, 8 Cu} 0 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MIB3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1650 0 0 {name=l105 sig_type=std_logic lab=tb3}
C {lab_pin.sym} -20 1680 0 0 {name=l106 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 1710 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l108 sig_type=std_logic lab=vss}
T {static drive, small} 60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1680 0 0 {name=MIPB3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1650 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1680 0 0 {name=l110 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 340 1710 0 0 {name=l111 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 340 1680 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 380 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=MIT3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1650 0 0 {name=l113 sig_type=std_logic lab=t3}
C {lab_pin.sym} 620 1680 0 0 {name=l114 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 660 1710 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1680 0 0 {name=l116 sig_type=std_logic lab=vss}
T {static drive, small} 700 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1680 0 0 {name=MIPT3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1650 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1680 0 0 {name=l118 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 980 1710 0 0 {name=l119 sig_type=std_logic lab=t3}
C {lab_pin.sym} 980 1680 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {local buffer, both polarities} 1020 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1680 0 0 {name=CB3 model=cap_cmim w=16.28u l=16.28u m=8 spiceprefix=X}
C {lab_pin.sym} 1280 1650 0 0 {name=l121 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1280 1710 0 0 {name=l122 sig_type=std_logic lab=out}
T {8 Cu, switched plate on top} 1340 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1680 0 0 {name=MON3 w=10.8u l=0.13u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X as=3.672p ad=1.836p ps=22.96u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1650 0 0 {name=l123 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1580 1680 0 0 {name=l124 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1620 1710 0 0 {name=l125 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1620 1680 0 0 {name=l126 sig_type=std_logic lab=vss}
T {scaled with the bit, Ron*Cu about 1 ns at slow_cold} 1660 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1680 0 0 {name=MOP3 w=21.6u l=0.13u ng=4 m=8 model=sg13_lv_pmos spiceprefix=X as=5.508p ad=3.672p ps=23.64u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 1650 0 0 {name=l127 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1900 1680 0 0 {name=l128 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1940 1710 0 0 {name=l129 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1940 1680 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {gates see only 0.48 V at 1.08 V, so both polarities} 1980 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1680 0 0 {name=MFN3 w=0.6u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1650 0 0 {name=l131 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 2220 1680 0 0 {name=l132 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2260 1710 0 0 {name=l133 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2260 1680 0 0 {name=l134 sig_type=std_logic lab=vss}
T {off switch only holds the plate at vcmt} 2300 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MFP3 w=1.2u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1890 0 0 {name=l135 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} -20 1920 0 0 {name=l136 sig_type=std_logic lab=t3}
C {lab_pin.sym} 20 1950 0 0 {name=l137 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 20 1920 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 60 1960 0 0 0.2 0.2 {}
T {bit 4, 16 Cu} 0 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MIB4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2130 0 0 {name=l139 sig_type=std_logic lab=tb4}
C {lab_pin.sym} -20 2160 0 0 {name=l140 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 2190 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2160 0 0 {name=l142 sig_type=std_logic lab=vss}
T {static drive, small} 60 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2160 0 0 {name=MIPB4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2130 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 2160 0 0 {name=l144 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 340 2190 0 0 {name=l145 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 340 2160 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 380 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2160 0 0 {name=MIT4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2130 0 0 {name=l147 sig_type=std_logic lab=t4}
C {lab_pin.sym} 620 2160 0 0 {name=l148 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 660 2190 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2160 0 0 {name=l150 sig_type=std_logic lab=vss}
T {static drive, small} 700 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2160 0 0 {name=MIPT4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2130 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2160 0 0 {name=l152 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 980 2190 0 0 {name=l153 sig_type=std_logic lab=t4}
C {lab_pin.sym} 980 2160 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {local buffer, both polarities} 1020 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2160 0 0 {name=CB4 model=cap_cmim w=16.28u l=16.28u m=16 spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 0 {name=l155 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 1280 2190 0 0 {name=l156 sig_type=std_logic lab=out}
T {16 Cu, switched plate on top} 1340 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2160 0 0 {name=MON4 w=10.8u l=0.13u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X as=3.672p ad=1.836p ps=22.96u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2130 0 0 {name=l157 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 1580 2160 0 0 {name=l158 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1620 2190 0 0 {name=l159 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1620 2160 0 0 {name=l160 sig_type=std_logic lab=vss}
T {scaled with the bit, Ron*Cu about 1 ns at slow_cold} 1660 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2160 0 0 {name=MOP4 w=21.6u l=0.13u ng=4 m=16 model=sg13_lv_pmos spiceprefix=X as=5.508p ad=3.672p ps=23.64u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 2130 0 0 {name=l161 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1900 2160 0 0 {name=l162 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1940 2190 0 0 {name=l163 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 1940 2160 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {gates see only 0.48 V at 1.08 V, so both polarities} 1980 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2160 0 0 {name=MFN4 w=0.6u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 2130 0 0 {name=l165 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 2220 2160 0 0 {name=l166 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 2260 2190 0 0 {name=l167 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2260 2160 0 0 {name=l168 sig_type=std_logic lab=vss}
T {off switch only holds the plate at vcmt} 2300 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MFP4 w=1.2u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2370 0 0 {name=l169 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} -20 2400 0 0 {name=l170 sig_type=std_logic lab=t4}
C {lab_pin.sym} 20 2430 0 0 {name=l171 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 20 2400 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 60 2440 0 0 0.2 0.2 {}
T {wire loads} 0 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2640 0 0 {name=CWT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2610 0 0 {name=l173 sig_type=std_logic lab=t0}
C {lab_pin.sym} 0 2670 0 0 {name=l174 sig_type=std_logic lab=vss}
T {gate lines} 60 2680 0 0 0.2 0.2 {}
