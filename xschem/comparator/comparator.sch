v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator.sch  StrongARM comparator with SR latch and buffers
============================================================} 0 -300 0 0 0.40 0.40 {}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} 160 -100 0 0 {name=p2 lab=inn}
C {ipin.sym} 320 -100 0 0 {name=p3 lab=clk}
C {opin.sym} 480 -100 0 0 {name=p4 lab=q}
C {opin.sym} 640 -100 0 0 {name=p5 lab=qb}
C {iopin.sym} 800 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 960 -100 0 0 {name=p7 lab=vss}
T {clock buffer} 0 400 0 0 0.30 0.30 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 520 0 0 {name=x_clk1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 520 0 0 {name=l8 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 520 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 320 520 0 0 {name=x_clk2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 520 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 360 520 0 0 {name=l11 sig_type=std_logic lab=clkbuf}
T {drives the 24 um tail and four reset gates} 360 565 0 0 0.15 0.15 {}
T {StrongARM latch} 0 720 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M_tail model=sg13_lv_nmos spiceprefix=X w=24u l=0.13u ng=8 m=1 as=5.1p ad=4.08p ps=33.4u pd=26.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 810 0 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 840 0 0 {name=l13 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 20 870 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l15 sig_type=std_logic lab=vss}
T {wide tail, latch current sets regeneration speed} 40 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=M_inp model=sg13_lv_nmos spiceprefix=X w=24u l=0.13u ng=8 m=1 as=5.1p ad=4.08p ps=33.4u pd=26.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 810 0 0 {name=l16 sig_type=std_logic lab=xn}
C {lab_pin.sym} 300 840 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 870 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 840 0 0 {name=l19 sig_type=std_logic lab=vss}
T {NMOS pair at 0.6 V, offset about 2.5 mV sigma} 360 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=M_inn model=sg13_lv_nmos spiceprefix=X w=24u l=0.13u ng=8 m=1 as=5.1p ad=4.08p ps=33.4u pd=26.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 810 0 0 {name=l20 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 840 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 870 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 840 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=M_latn model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=4 m=1 as=3.06p ad=2.04p ps=20.04u pd=13.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 810 0 0 {name=l24 sig_type=std_logic lab=ln}
C {lab_pin.sym} 940 840 0 0 {name=l25 sig_type=std_logic lab=lp}
C {lab_pin.sym} 980 870 0 0 {name=l26 sig_type=std_logic lab=xn}
C {lab_pin.sym} 980 840 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sized for regeneration at 1.08 V and -10 C} 1000 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 840 0 0 {name=M_latp model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=4 m=1 as=3.06p ad=2.04p ps=20.04u pd=13.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 810 0 0 {name=l28 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1260 840 0 0 {name=l29 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1300 870 0 0 {name=l30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1300 840 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=M_pupn model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 870 0 0 {name=l32 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1580 840 0 0 {name=l33 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1620 810 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 840 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {half the NMOS width, less load on ln and lp} 1640 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 840 0 0 {name=M_pupp model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 870 0 0 {name=l36 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1900 840 0 0 {name=l37 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1940 810 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 840 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 840 0 0 {name=M_rstln model=sg13_lv_pmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 870 0 0 {name=l40 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2220 840 0 0 {name=l41 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 2260 810 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 840 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {reset while clock low, small for low drain load} 2280 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 840 0 0 {name=M_rstlp model=sg13_lv_pmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 870 0 0 {name=l44 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2540 840 0 0 {name=l45 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 2580 810 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 840 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M_rstxn model=sg13_lv_pmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1130 0 0 {name=l48 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 1100 0 0 {name=l49 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 20 1070 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1100 0 0 {name=M_rstxp model=sg13_lv_pmos spiceprefix=X w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1130 0 0 {name=l52 sig_type=std_logic lab=xp}
C {lab_pin.sym} 300 1100 0 0 {name=l53 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 340 1070 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1100 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {latch buffers, SR latch and output buffers} 0 1300 0 0 0.30 0.30 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1420 0 0 {name=x_bufn1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1420 0 0 {name=l56 sig_type=std_logic lab=ln}
C {lab_pin.sym} 40 1420 0 0 {name=l57 sig_type=std_logic lab=lnb}
T {equal loads on ln and lp in every state} 40 1465 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 1420 0 0 {name=x_bufp1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 1420 0 0 {name=l58 sig_type=std_logic lab=lp}
C {lab_pin.sym} 360 1420 0 0 {name=l59 sig_type=std_logic lab=lpb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 1420 0 0 {name=x_bufn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 1420 0 0 {name=l60 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 680 1420 0 0 {name=l61 sig_type=std_logic lab=setb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 1420 0 0 {name=x_bufp2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 1420 0 0 {name=l62 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1000 1420 0 0 {name=l63 sig_type=std_logic lab=resetb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1280 1420 0 0 {name=x_set VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 1400 0 0 {name=l64 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1220 1440 0 0 {name=l65 sig_type=std_logic lab=qbs}
C {lab_pin.sym} 1340 1420 0 0 {name=l66 sig_type=std_logic lab=qs}
T {ln falls when inp > inn, sets qs} 1320 1465 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1420 0 0 {name=x_reset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 1400 0 0 {name=l67 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1540 1440 0 0 {name=l68 sig_type=std_logic lab=qs}
C {lab_pin.sym} 1660 1420 0 0 {name=l69 sig_type=std_logic lab=qbs}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1920 1420 0 0 {name=x_outq VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1880 1420 0 0 {name=l70 sig_type=std_logic lab=qbs}
C {lab_pin.sym} 1960 1420 0 0 {name=l71 sig_type=std_logic lab=q}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2240 1420 0 0 {name=x_outqb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2200 1420 0 0 {name=l72 sig_type=std_logic lab=qs}
C {lab_pin.sym} 2280 1420 0 0 {name=l73 sig_type=std_logic lab=qb}
T {wire loads} 0 1620 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 0 1740 0 0 {name=C_inp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1710 0 0 {name=l74 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1770 0 0 {name=l75 sig_type=std_logic lab=vss}
T {input routing from integrator 2} 40 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 320 1740 0 0 {name=C_inn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1710 0 0 {name=l76 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 1770 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1740 0 0 {name=C_clk model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 640 1710 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 1770 0 0 {name=l79 sig_type=std_logic lab=vss}
T {clock routing from the pad} 680 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 1740 0 0 {name=C_clkbuf model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 1710 0 0 {name=l80 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 960 1770 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1740 0 0 {name=C_ln model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 1710 0 0 {name=l82 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1280 1770 0 0 {name=l83 sig_type=std_logic lab=vss}
T {latch to buffer, a few um} 1320 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1740 0 0 {name=C_lp model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1710 0 0 {name=l84 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1600 1770 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1740 0 0 {name=C_q model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1920 1710 0 0 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 1770 0 0 {name=l87 sig_type=std_logic lab=vss}
T {routing to the DAC drivers} 1960 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2240 1740 0 0 {name=C_qb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2240 1710 0 0 {name=l88 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2240 1770 0 0 {name=l89 sig_type=std_logic lab=vss}
