v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dac.sch  DAC reference switches, drivers and mid-rail dividers
============================================================} 0 -300 0 0 0.40 0.40 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=q}
C {ipin.sym} 160 -100 0 0 {name=p2 lab=qb}
C {ipin.sym} 320 -100 0 0 {name=p3 lab=excite}
C {ipin.sym} 480 -100 0 0 {name=p4 lab=dither}
C {ipin.sym} 640 -100 0 0 {name=p5 lab=excite_en}
C {iopin.sym} 800 -100 0 0 {name=p6 lab=vrefp}
C {iopin.sym} 960 -100 0 0 {name=p7 lab=vrefn}
C {opin.sym} 1120 -100 0 0 {name=p8 lab=dac1p}
C {opin.sym} 1280 -100 0 0 {name=p9 lab=dac1n}
C {opin.sym} 1440 -100 0 0 {name=p10 lab=dac2p}
C {opin.sym} 1600 -100 0 0 {name=p11 lab=dac2n}
C {opin.sym} 1760 -100 0 0 {name=p12 lab=excp}
C {opin.sym} 1920 -100 0 0 {name=p13 lab=excn}
C {opin.sym} 2080 -100 0 0 {name=p14 lab=dthp}
C {opin.sym} 2240 -100 0 0 {name=p15 lab=dthn}
C {opin.sym} 2400 -100 0 0 {name=p16 lab=vcm}
C {opin.sym} 2560 -100 0 0 {name=p17 lab=vcmt}
C {iopin.sym} 2720 -100 0 0 {name=p18 lab=vdd}
C {iopin.sym} 2880 -100 0 0 {name=p19 lab=vss}
T {switch drivers} 0 400 0 0 0.30 0.30 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 520 0 0 {name=x_drvp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 520 0 0 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 40 520 0 0 {name=l18 sig_type=std_logic lab=gp}
T {gp low while q = 1, P outputs at VREFP} 40 565 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 320 520 0 0 {name=x_drvn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 520 0 0 {name=l19 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 520 0 0 {name=l20 sig_type=std_logic lab=gn}
T {gn low while q = 0, N outputs at VREFP} 360 565 0 0 0.15 0.15 {}
T {DAC1 switches} 0 720 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M_d1pp model=sg13_lv_pmos spiceprefix=X w=40u l=0.13u ng=8 m=1 as=8.5p ad=6.8p ps=53.4u pd=42.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l21 sig_type=std_logic lab=dac1p}
C {lab_pin.sym} -20 840 0 0 {name=l22 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 810 0 0 {name=l23 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 840 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {Ron below 100 Ohm against 100 kOhm} 40 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=M_d1pn model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 810 0 0 {name=l25 sig_type=std_logic lab=dac1p}
C {lab_pin.sym} 300 840 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 870 0 0 {name=l27 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 340 840 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 840 0 0 {name=M_d1np model=sg13_lv_pmos spiceprefix=X w=40u l=0.13u ng=8 m=1 as=8.5p ad=6.8p ps=53.4u pd=42.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 870 0 0 {name=l29 sig_type=std_logic lab=dac1n}
C {lab_pin.sym} 620 840 0 0 {name=l30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 660 810 0 0 {name=l31 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 660 840 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=M_d1nn model=sg13_lv_nmos spiceprefix=X w=16u l=0.13u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 810 0 0 {name=l33 sig_type=std_logic lab=dac1n}
C {lab_pin.sym} 940 840 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 980 870 0 0 {name=l35 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 980 840 0 0 {name=l36 sig_type=std_logic lab=vss}
T {DAC2 switches} 0 1040 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=M_d2pp model=sg13_lv_pmos spiceprefix=X w=14u l=0.13u ng=4 m=1 as=3.57p ad=2.38p ps=23.04u pd=15.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1190 0 0 {name=l37 sig_type=std_logic lab=dac2p}
C {lab_pin.sym} -20 1160 0 0 {name=l38 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 1130 0 0 {name=l39 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 1160 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {Ron below 300 Ohm against 301 kOhm} 40 1205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1160 0 0 {name=M_d2pn model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1130 0 0 {name=l41 sig_type=std_logic lab=dac2p}
C {lab_pin.sym} 300 1160 0 0 {name=l42 sig_type=std_logic lab=gp}
C {lab_pin.sym} 340 1190 0 0 {name=l43 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 340 1160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1160 0 0 {name=M_d2np model=sg13_lv_pmos spiceprefix=X w=14u l=0.13u ng=4 m=1 as=3.57p ad=2.38p ps=23.04u pd=15.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1190 0 0 {name=l45 sig_type=std_logic lab=dac2n}
C {lab_pin.sym} 620 1160 0 0 {name=l46 sig_type=std_logic lab=gn}
C {lab_pin.sym} 660 1130 0 0 {name=l47 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 660 1160 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1160 0 0 {name=M_d2nn model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1130 0 0 {name=l49 sig_type=std_logic lab=dac2n}
C {lab_pin.sym} 940 1160 0 0 {name=l50 sig_type=std_logic lab=gn}
C {lab_pin.sym} 980 1190 0 0 {name=l51 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 980 1160 0 0 {name=l52 sig_type=std_logic lab=vss}
T {excitation gating} 0 1360 0 0 0.30 0.30 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1480 0 0 {name=x_excb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1480 0 0 {name=l53 sig_type=std_logic lab=excite}
C {lab_pin.sym} 40 1480 0 0 {name=l54 sig_type=std_logic lab=exciteb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 1480 0 0 {name=x_enb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 1480 0 0 {name=l55 sig_type=std_logic lab=excite_en}
C {lab_pin.sym} 360 1480 0 0 {name=l56 sig_type=std_logic lab=excite_enb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 640 1480 0 0 {name=x_gxpp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 1460 0 0 {name=l57 sig_type=std_logic lab=excite}
C {lab_pin.sym} 580 1500 0 0 {name=l58 sig_type=std_logic lab=excite_en}
C {lab_pin.sym} 700 1480 0 0 {name=l59 sig_type=std_logic lab=gxpp}
T {every switch off while disabled} 680 1525 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 960 1480 0 0 {name=x_gxpn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 1460 0 0 {name=l60 sig_type=std_logic lab=excite}
C {lab_pin.sym} 900 1500 0 0 {name=l61 sig_type=std_logic lab=excite_enb}
C {lab_pin.sym} 1020 1480 0 0 {name=l62 sig_type=std_logic lab=gxpn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1280 1480 0 0 {name=x_gxnp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 1460 0 0 {name=l63 sig_type=std_logic lab=exciteb}
C {lab_pin.sym} 1220 1500 0 0 {name=l64 sig_type=std_logic lab=excite_en}
C {lab_pin.sym} 1340 1480 0 0 {name=l65 sig_type=std_logic lab=gxnp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 1480 0 0 {name=x_gxnn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 1460 0 0 {name=l66 sig_type=std_logic lab=exciteb}
C {lab_pin.sym} 1540 1500 0 0 {name=l67 sig_type=std_logic lab=excite_enb}
C {lab_pin.sym} 1660 1480 0 0 {name=l68 sig_type=std_logic lab=gxnn}
T {excitation switches} 0 1680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M_xpp model=sg13_lv_pmos spiceprefix=X w=7u l=0.13u ng=2 m=1 as=2.38p ad=1.19p ps=15.36u pd=7.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1830 0 0 {name=l69 sig_type=std_logic lab=excp}
C {lab_pin.sym} -20 1800 0 0 {name=l70 sig_type=std_logic lab=gxpp}
C {lab_pin.sym} 20 1770 0 0 {name=l71 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 1800 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {Ron below 600 Ohm against 603 kOhm} 40 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1800 0 0 {name=M_xpn model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1770 0 0 {name=l73 sig_type=std_logic lab=excp}
C {lab_pin.sym} 300 1800 0 0 {name=l74 sig_type=std_logic lab=gxpn}
C {lab_pin.sym} 340 1830 0 0 {name=l75 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 340 1800 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=M_xnp model=sg13_lv_pmos spiceprefix=X w=7u l=0.13u ng=2 m=1 as=2.38p ad=1.19p ps=15.36u pd=7.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1830 0 0 {name=l77 sig_type=std_logic lab=excn}
C {lab_pin.sym} 620 1800 0 0 {name=l78 sig_type=std_logic lab=gxnp}
C {lab_pin.sym} 660 1770 0 0 {name=l79 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 660 1800 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=M_xnn model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1770 0 0 {name=l81 sig_type=std_logic lab=excn}
C {lab_pin.sym} 940 1800 0 0 {name=l82 sig_type=std_logic lab=gxnn}
C {lab_pin.sym} 980 1830 0 0 {name=l83 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 980 1800 0 0 {name=l84 sig_type=std_logic lab=vss}
T {mid-rail dividers} 0 2000 0 0 0.30 0.30 {}
C {sg13g2_pr/rppd.sym} 0 2120 0 0 {name=R_vcmtop w=0.5u l=47.98u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 0 2090 0 0 {name=l85 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 2150 0 0 {name=l86 sig_type=std_logic lab=vcm}
T {200 kOhm each, 100 kOhm Thevenin, 2 uA} 40 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 2120 0 0 {name=R_vcmbot w=0.5u l=47.98u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 320 2090 0 0 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 2150 0 0 {name=l88 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/rppd.sym} 640 2120 0 0 {name=R_vcmttop w=0.5u l=47.98u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 640 2090 0 0 {name=l89 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 640 2150 0 0 {name=l90 sig_type=std_logic lab=vcmt}
T {separate divider for the trim plates} 680 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 2120 0 0 {name=R_vcmtbot w=0.5u l=47.98u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 960 2090 0 0 {name=l91 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 960 2150 0 0 {name=l92 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 1280 2120 0 0 {name=C_vcm model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2090 0 0 {name=l93 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 2150 0 0 {name=l94 sig_type=std_logic lab=vss}
T {0.34 pF decoupling} 1320 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2120 0 0 {name=C_vcmt model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2090 0 0 {name=l95 sig_type=std_logic lab=vcmt}
C {lab_pin.sym} 1600 2150 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire loads} 0 2320 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 0 2440 0 0 {name=C_gp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2410 0 0 {name=l97 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 2470 0 0 {name=l98 sig_type=std_logic lab=vss}
T {driver to switch gates} 40 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 2440 0 0 {name=C_gn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 2410 0 0 {name=l99 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 2470 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2440 0 0 {name=C_dac1p model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 640 2410 0 0 {name=l101 sig_type=std_logic lab=dac1p}
C {lab_pin.sym} 640 2470 0 0 {name=l102 sig_type=std_logic lab=vss}
T {routing to integrator 1} 680 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 2440 0 0 {name=C_dac1n model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 960 2410 0 0 {name=l103 sig_type=std_logic lab=dac1n}
C {lab_pin.sym} 960 2470 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2440 0 0 {name=C_dac2p model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1280 2410 0 0 {name=l105 sig_type=std_logic lab=dac2p}
C {lab_pin.sym} 1280 2470 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2440 0 0 {name=C_dac2n model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 2410 0 0 {name=l107 sig_type=std_logic lab=dac2n}
C {lab_pin.sym} 1600 2470 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 2440 0 0 {name=C_excp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1920 2410 0 0 {name=l109 sig_type=std_logic lab=excp}
C {lab_pin.sym} 1920 2470 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 2440 0 0 {name=C_excn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2240 2410 0 0 {name=l111 sig_type=std_logic lab=excn}
C {lab_pin.sym} 2240 2470 0 0 {name=l112 sig_type=std_logic lab=vss}
T {dither gating} 1920 1360 0 0 0.30 0.30 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1920 1480 0 0 {name=x_dthb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1880 1480 0 0 {name=l113 sig_type=std_logic lab=dither}
C {lab_pin.sym} 1960 1480 0 0 {name=l114 sig_type=std_logic lab=ditherb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2240 1480 0 0 {name=x_gdpp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2180 1460 0 0 {name=l115 sig_type=std_logic lab=dither}
C {lab_pin.sym} 2180 1500 0 0 {name=l116 sig_type=std_logic lab=excite_en}
C {lab_pin.sym} 2300 1480 0 0 {name=l117 sig_type=std_logic lab=gdpp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2560 1480 0 0 {name=x_gdpn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2500 1460 0 0 {name=l118 sig_type=std_logic lab=dither}
C {lab_pin.sym} 2500 1500 0 0 {name=l119 sig_type=std_logic lab=excite_enb}
C {lab_pin.sym} 2620 1480 0 0 {name=l120 sig_type=std_logic lab=gdpn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2880 1480 0 0 {name=x_gdnp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2820 1460 0 0 {name=l121 sig_type=std_logic lab=ditherb}
C {lab_pin.sym} 2820 1500 0 0 {name=l122 sig_type=std_logic lab=excite_en}
C {lab_pin.sym} 2940 1480 0 0 {name=l123 sig_type=std_logic lab=gdnp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 1480 0 0 {name=x_gdnn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3140 1460 0 0 {name=l124 sig_type=std_logic lab=ditherb}
C {lab_pin.sym} 3140 1500 0 0 {name=l125 sig_type=std_logic lab=excite_enb}
C {lab_pin.sym} 3260 1480 0 0 {name=l126 sig_type=std_logic lab=gdnn}
T {dither switches} 1280 1680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1800 0 0 {name=M_dpp model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1830 0 0 {name=l127 sig_type=std_logic lab=dthp}
C {lab_pin.sym} 1260 1800 0 0 {name=l128 sig_type=std_logic lab=gdpp}
C {lab_pin.sym} 1300 1770 0 0 {name=l129 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1300 1800 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {Ron below 2.5 kOhm against 2 MOhm, small for little charge at the enable edges} 1320 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M_dpn model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1770 0 0 {name=l131 sig_type=std_logic lab=dthp}
C {lab_pin.sym} 1580 1800 0 0 {name=l132 sig_type=std_logic lab=gdpn}
C {lab_pin.sym} 1620 1830 0 0 {name=l133 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1620 1800 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1800 0 0 {name=M_dnp model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 1830 0 0 {name=l135 sig_type=std_logic lab=dthn}
C {lab_pin.sym} 1900 1800 0 0 {name=l136 sig_type=std_logic lab=gdnp}
C {lab_pin.sym} 1940 1770 0 0 {name=l137 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1940 1800 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1800 0 0 {name=M_dnn model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1770 0 0 {name=l139 sig_type=std_logic lab=dthn}
C {lab_pin.sym} 2220 1800 0 0 {name=l140 sig_type=std_logic lab=gdnn}
C {lab_pin.sym} 2260 1830 0 0 {name=l141 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2260 1800 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 2440 0 0 {name=C_dthp model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2560 2410 0 0 {name=l143 sig_type=std_logic lab=dthp}
C {lab_pin.sym} 2560 2470 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2880 2440 0 0 {name=C_dthn model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2880 2410 0 0 {name=l145 sig_type=std_logic lab=dthn}
C {lab_pin.sym} 2880 2470 0 0 {name=l146 sig_type=std_logic lab=vss}
T {routing to integrator 1} 2600 2485 0 0 0.15 0.15 {}
