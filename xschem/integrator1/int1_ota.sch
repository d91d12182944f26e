v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -520 0 0 0.3 0.3 {}
T {int1_ota.sch  Two-stage Miller OTA with resistive-sense CMFB} -200 -480 0 0 0.3 0.3 {}
T {============================================================} -200 -440 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vgp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vgn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ibias_ota}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ibias_cmfb}
C {opin.sym} -400 280 0 0 {name=p8 lab=cmo}
C {ipin.sym} -400 320 0 0 {name=p9 lab=cmi}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1P w=400u l=2.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=74.8p ad=68p ps=47.48u pd=6.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=c1p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, large area for flicker and offset} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1N w=400u l=2.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=74.8p ad=68p ps=47.48u pd=6.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2P w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=3.4p ps=21.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ibias_cmfb}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {cascodes, the long NMOS alone gives an intrinsic gain near 30} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2N w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=3.4p ps=21.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ibias_cmfb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MT w=12u l=4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.04p ps=6.72u pd=2.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail 30 uA in 2u fingers as in MB1, 10 uA of it through MR and 20 uA through the pair} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M3P w=32u l=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=5.44p ps=11.4u pd=2.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {loads, long L keeps gm low for flicker noise} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3N w=32u l=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=5.44p ps=11.4u pd=2.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 0 {name=l25 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=M6P w=80u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=17p ad=13.6p ps=23.4u pd=2.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 350 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 320 0 0 {name=l30 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 420 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {second stage 15 uA per side, W for a VSG that leaves o1 room over M1 and M2 at 1.08 V and M3 room at fast_hot} 440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M6N w=80u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=17p ad=13.6p ps=23.4u pd=2.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 350 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 320 0 0 {name=l34 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M7P w=6u l=4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=0.68p ps=6.04u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 290 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 320 0 0 {name=l38 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 1220 350 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sinks 15 uA} 1240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=M7N w=6u l=4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=0.68p ps=6.04u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 290 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 320 0 0 {name=l42 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 1620 350 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MB1 w=4u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.68p ps=5.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 290 0 0 {name=l45 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 1980 320 0 0 {name=l46 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 2020 350 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bias diode 10 uA} 2040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MR w=3.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.19p ad=1.19p ps=7.68u pd=7.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 640 0 0 {name=l50 sig_type=std_logic lab=ibias_cmfb}
C {lab_pin.sym} 20 610 0 0 {name=l51 sig_type=std_logic lab=ibias_cmfb}
C {lab_pin.sym} 20 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {diode on the tail sets the cascode gate, so the pair VDS is VGS(MR) - VGS(M2), NMOS against NMOS at every skew; W/L 1.75 evens the pair margin at ss cold with the cascode margin at fs cold} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 640 0 0 {name=CCP model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 610 0 0 {name=l53 sig_type=std_logic lab=cz_p}
C {lab_pin.sym} 400 670 0 0 {name=l54 sig_type=std_logic lab=outp}
T {Miller caps} 440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 640 0 0 {name=CCN model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l55 sig_type=std_logic lab=cz_n}
C {lab_pin.sym} 800 670 0 0 {name=l56 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=RZP w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 610 0 0 {name=l57 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1200 670 0 0 {name=l58 sig_type=std_logic lab=cz_p}
T {nulling resistors} 1240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 640 0 0 {name=RZN w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 610 0 0 {name=l59 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1600 670 0 0 {name=l60 sig_type=std_logic lab=cz_n}
C {sg13g2_pr/rhigh.sym} 2000 640 0 0 {name=RSP w=0.5e-6 l=700e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 610 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 670 0 0 {name=l62 sig_type=std_logic lab=cms}
T {output CM sense, MOhm} 2040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=RSN w=0.5e-6 l=700e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 990 0 0 {name=l64 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 400 960 0 0 {name=CSP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 990 0 0 {name=l66 sig_type=std_logic lab=cms}
T {sense bypass, R*C matched to RX*CX so the divider is flat} 440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 960 0 0 {name=CSN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 990 0 0 {name=l68 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1200 960 0 0 {name=CX model=cap_cmim w=65e-6 l=65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l69 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1200 990 0 0 {name=l70 sig_type=std_logic lab=vss}
T {divides the sensed CM by 4 so the CM loop crosses below the load-gate pole} 1240 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1280 0 0 {name=RX w=0.5e-6 l=110.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1250 0 0 {name=l200 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1200 1310 0 0 {name=l201 sig_type=std_logic lab=vcm}
T {divider leg to vcm, a compensated divider has no slow tail after an overload} 1240 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=ME1 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.16p ad=5.44p ps=18.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 930 0 0 {name=l71 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 1580 960 0 0 {name=l72 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1620 990 0 0 {name=l73 sig_type=std_logic lab=etail}
C {lab_pin.sym} 1620 960 0 0 {name=l74 sig_type=std_logic lab=vss}
T {CM error pair, large area because the divider multiplies its offset by 4; W/L 16 keeps the tail device saturated} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=ME2 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.16p ad=5.44p ps=18.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 930 0 0 {name=l75 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1980 960 0 0 {name=l76 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 990 0 0 {name=l77 sig_type=std_logic lab=etail}
C {lab_pin.sym} 2020 960 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MET w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1250 0 0 {name=l79 sig_type=std_logic lab=etail}
C {lab_pin.sym} -20 1280 0 0 {name=l80 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 20 1310 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l82 sig_type=std_logic lab=vss}
T {CM error tail 5 uA, a quarter of MT so the split tracks} 40 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1280 0 0 {name=MC1 w=8u l=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.36p ps=9.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1310 0 0 {name=l83 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 380 1280 0 0 {name=l84 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 420 1250 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1280 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {diode, a quarter of a load} 440 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1280 0 0 {name=MC2 w=8u l=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.36p ps=9.36u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1310 0 0 {name=l87 sig_type=std_logic lab=nref}
C {lab_pin.sym} 780 1280 0 0 {name=l88 sig_type=std_logic lab=nref}
C {lab_pin.sym} 820 1250 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1280 0 0 {name=l90 sig_type=std_logic lab=vdd}
