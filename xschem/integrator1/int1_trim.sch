v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -560 0 0 0.3 0.3 {}
T {int1_trim.sch  Five-bit C1 trim bank for one side} -400 -520 0 0 0.3 0.3 {}
T {============================================================} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=out}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vg}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vcmt}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=trim0}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=trim1}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=trim3}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=trim4}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=trimb0}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=trimb1}
C {ipin.sym} -600 0 0 0 {name=p11 lab=trimb2}
C {ipin.sym} -600 40 0 0 {name=p12 lab=trimb3}
C {ipin.sym} -600 80 0 0 {name=p13 lab=trimb4}
C {iopin.sym} -600 120 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF model=cap_cmim w=21.92e-6 l=21.92e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=out}
T {Cu = 0.724 pF, 36 Cu = 26.06 pF} 40 40 0 0 0.2 0.2 {}
T {fixed part, 36 Cu} 0 -90 0 0 0.2 0.2 {}
T {bit 0, 1 Cu} 0 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CB0 model=cap_cmim w=21.92e-6 l=21.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l3 sig_type=std_logic lab=x0}
C {lab_pin.sym} 0 350 0 0 {name=l4 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNON0 w=22u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=7.48p ad=3.74p ps=45.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 290 0 0 {name=l5 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 350 0 0 {name=l6 sig_type=std_logic lab=x0}
C {lab_pin.sym} 380 320 0 0 {name=l7 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 420 320 0 0 {name=l8 sig_type=std_logic lab=vss}
T {scaled with the bit, Ron Cu 0.81 ns at slow_cold, vg on the inner diffusions} 440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MPON0 w=44u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=11.22p ad=7.48p ps=46.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 350 0 0 {name=l9 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 290 0 0 {name=l10 sig_type=std_logic lab=x0}
C {lab_pin.sym} 780 320 0 0 {name=l11 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 820 320 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {gates see 0.48 V of drive at 1.08 V, so both polarities} 840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MNOFF0 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 290 0 0 {name=l13 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1220 350 0 0 {name=l14 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1180 320 0 0 {name=l15 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1220 320 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=MPOFF0 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 350 0 0 {name=l73 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1620 290 0 0 {name=l74 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1580 320 0 0 {name=l75 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1620 320 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {off transmission gate, 1 um long for a lower threshold and a light load on the OTA} 1240 360 0 0 0.2 0.2 {}
T {bit 1, 2 Cu} 0 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CB1 model=cap_cmim w=21.92e-6 l=21.92e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 670 0 0 {name=l18 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MNON1 w=22u l=0.13u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X as=7.48p ad=3.74p ps=45.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 610 0 0 {name=l19 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 670 0 0 {name=l20 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 640 0 0 {name=l21 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 420 640 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MPON1 w=44u l=0.13u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X as=11.22p ad=7.48p ps=46.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 670 0 0 {name=l23 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 610 0 0 {name=l24 sig_type=std_logic lab=x1}
C {lab_pin.sym} 780 640 0 0 {name=l25 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 820 640 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MNOFF1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 610 0 0 {name=l27 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 670 0 0 {name=l28 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1180 640 0 0 {name=l29 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1220 640 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=MPOFF1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 670 0 0 {name=l77 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1620 610 0 0 {name=l78 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1580 640 0 0 {name=l79 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1620 640 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {bit 2, 4 Cu} 0 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CB2 model=cap_cmim w=21.92e-6 l=21.92e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l31 sig_type=std_logic lab=x2}
C {lab_pin.sym} 0 990 0 0 {name=l32 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MNON2 w=22u l=0.13u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X as=7.48p ad=3.74p ps=45.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 930 0 0 {name=l33 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 990 0 0 {name=l34 sig_type=std_logic lab=x2}
C {lab_pin.sym} 380 960 0 0 {name=l35 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 420 960 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MPON2 w=44u l=0.13u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X as=11.22p ad=7.48p ps=46.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 990 0 0 {name=l37 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 930 0 0 {name=l38 sig_type=std_logic lab=x2}
C {lab_pin.sym} 780 960 0 0 {name=l39 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 820 960 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MNOFF2 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 930 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 990 0 0 {name=l42 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1180 960 0 0 {name=l43 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1220 960 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MPOFF2 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 990 0 0 {name=l81 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1620 930 0 0 {name=l82 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1580 960 0 0 {name=l83 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1620 960 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {bit 3, 8 Cu} 0 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CB3 model=cap_cmim w=21.92e-6 l=21.92e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l45 sig_type=std_logic lab=x3}
C {lab_pin.sym} 0 1310 0 0 {name=l46 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MNON3 w=22u l=0.13u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X as=7.48p ad=3.74p ps=45.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1250 0 0 {name=l47 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 1310 0 0 {name=l48 sig_type=std_logic lab=x3}
C {lab_pin.sym} 380 1280 0 0 {name=l49 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 420 1280 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1280 0 0 {name=MPON3 w=44u l=0.13u ng=4 m=8 model=sg13_lv_pmos spiceprefix=X as=11.22p ad=7.48p ps=46.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1310 0 0 {name=l51 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 1250 0 0 {name=l52 sig_type=std_logic lab=x3}
C {lab_pin.sym} 780 1280 0 0 {name=l53 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 820 1280 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=MNOFF3 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1250 0 0 {name=l55 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1220 1310 0 0 {name=l56 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1180 1280 0 0 {name=l57 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1220 1280 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1280 0 0 {name=MPOFF3 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1310 0 0 {name=l85 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1620 1250 0 0 {name=l86 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1580 1280 0 0 {name=l87 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1620 1280 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {bit 4, 16 Cu} 0 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CB4 model=cap_cmim w=21.92e-6 l=21.92e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l59 sig_type=std_logic lab=x4}
C {lab_pin.sym} 0 1630 0 0 {name=l60 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MNON4 w=22u l=0.13u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X as=7.48p ad=3.74p ps=45.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1570 0 0 {name=l61 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 1630 0 0 {name=l62 sig_type=std_logic lab=x4}
C {lab_pin.sym} 380 1600 0 0 {name=l63 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 420 1600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPON4 w=44u l=0.13u ng=4 m=16 model=sg13_lv_pmos spiceprefix=X as=11.22p ad=7.48p ps=46.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1630 0 0 {name=l65 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 1570 0 0 {name=l66 sig_type=std_logic lab=x4}
C {lab_pin.sym} 780 1600 0 0 {name=l67 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 820 1600 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNOFF4 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1570 0 0 {name=l69 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1220 1630 0 0 {name=l70 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1180 1600 0 0 {name=l71 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1220 1600 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPOFF4 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1630 0 0 {name=l89 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1620 1570 0 0 {name=l90 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1580 1600 0 0 {name=l91 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1620 1600 0 0 {name=l92 sig_type=std_logic lab=vdd}
