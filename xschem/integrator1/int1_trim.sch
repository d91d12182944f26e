v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -520 0 0 0.3 0.3 {}
T {int1_trim.sch  Five-bit C1 trim bank for one side} -200 -480 0 0 0.3 0.3 {}
T {============================================================} -200 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=out}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vg}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcmt}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim4}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF model=cap_cmim w=21.92e-6 l=21.92e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=out}
T {fixed part, 36 units of 0.724 pF} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CB0 model=cap_cmim w=21.92e-6 l=21.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=x0}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=out}
T {bit 0, 1 units} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNON0 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l5 sig_type=std_logic lab=x0}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 820 30 0 0 {name=l7 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {transmission gates scale with the bit, about 3.7 kOhm per unit at slow_cold} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPON0 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 30 0 0 {name=l9 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNOFF0 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1620 30 0 0 {name=l15 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPOFF0 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 30 0 0 {name=l17 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 30 0 0 {name=l21 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 2380 0 0 0 {name=l22 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=CB1 model=cap_cmim w=21.92e-6 l=21.92e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l29 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 350 0 0 {name=l30 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MNON1 w=8u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 290 0 0 {name=l31 sig_type=std_logic lab=x1}
C {lab_pin.sym} 780 320 0 0 {name=l32 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 820 350 0 0 {name=l33 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 320 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=MPON1 w=16u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 350 0 0 {name=l35 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1180 320 0 0 {name=l36 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1220 290 0 0 {name=l37 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 320 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MNOFF1 w=8u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 290 0 0 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1580 320 0 0 {name=l40 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1620 350 0 0 {name=l41 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1620 320 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=MPOFF1 w=16u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 350 0 0 {name=l43 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1980 320 0 0 {name=l44 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2020 290 0 0 {name=l45 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2020 320 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 320 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 350 0 0 {name=l47 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 2380 320 0 0 {name=l48 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2420 290 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 320 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 610 0 0 {name=l51 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} -20 640 0 0 {name=l52 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 670 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 640 0 0 {name=CB2 model=cap_cmim w=21.92e-6 l=21.92e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 610 0 0 {name=l55 sig_type=std_logic lab=x2}
C {lab_pin.sym} 400 670 0 0 {name=l56 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MNON2 w=8u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 610 0 0 {name=l57 sig_type=std_logic lab=x2}
C {lab_pin.sym} 780 640 0 0 {name=l58 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 820 670 0 0 {name=l59 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 640 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MPON2 w=16u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 670 0 0 {name=l61 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1180 640 0 0 {name=l62 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1220 610 0 0 {name=l63 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 640 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MNOFF2 w=8u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 610 0 0 {name=l65 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1580 640 0 0 {name=l66 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1620 670 0 0 {name=l67 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1620 640 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=MPOFF2 w=16u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 670 0 0 {name=l69 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1980 640 0 0 {name=l70 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2020 610 0 0 {name=l71 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2020 640 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 640 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 670 0 0 {name=l73 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 2380 640 0 0 {name=l74 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2420 610 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 640 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 930 0 0 {name=l77 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} -20 960 0 0 {name=l78 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 20 990 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 960 0 0 {name=CB3 model=cap_cmim w=21.92e-6 l=21.92e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l81 sig_type=std_logic lab=x3}
C {lab_pin.sym} 400 990 0 0 {name=l82 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MNON3 w=8u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 930 0 0 {name=l83 sig_type=std_logic lab=x3}
C {lab_pin.sym} 780 960 0 0 {name=l84 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 820 990 0 0 {name=l85 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 960 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MPON3 w=16u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 990 0 0 {name=l87 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1180 960 0 0 {name=l88 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1220 930 0 0 {name=l89 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 960 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MNOFF3 w=8u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 930 0 0 {name=l91 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1580 960 0 0 {name=l92 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1620 990 0 0 {name=l93 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1620 960 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=MPOFF3 w=16u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 990 0 0 {name=l95 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1980 960 0 0 {name=l96 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2020 930 0 0 {name=l97 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2020 960 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 960 0 0 {name=MIP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 990 0 0 {name=l99 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 2380 960 0 0 {name=l100 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2420 930 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 960 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1250 0 0 {name=l103 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} -20 1280 0 0 {name=l104 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 1310 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1280 0 0 {name=CB4 model=cap_cmim w=21.92e-6 l=21.92e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 400 1250 0 0 {name=l107 sig_type=std_logic lab=x4}
C {lab_pin.sym} 400 1310 0 0 {name=l108 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=MNON4 w=8u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1250 0 0 {name=l109 sig_type=std_logic lab=x4}
C {lab_pin.sym} 780 1280 0 0 {name=l110 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 820 1310 0 0 {name=l111 sig_type=std_logic lab=vg}
C {lab_pin.sym} 820 1280 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1280 0 0 {name=MPON4 w=16u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1310 0 0 {name=l113 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1180 1280 0 0 {name=l114 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1220 1250 0 0 {name=l115 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1220 1280 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1280 0 0 {name=MNOFF4 w=8u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1250 0 0 {name=l117 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1580 1280 0 0 {name=l118 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1620 1310 0 0 {name=l119 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1620 1280 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1280 0 0 {name=MPOFF4 w=16u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1310 0 0 {name=l121 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1980 1280 0 0 {name=l122 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2020 1250 0 0 {name=l123 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 2020 1280 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1280 0 0 {name=MIP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 1310 0 0 {name=l125 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 2380 1280 0 0 {name=l126 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2420 1250 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1280 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MIN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 0 {name=l129 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 1630 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
