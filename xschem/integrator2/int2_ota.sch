v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -400 -560 0 0 0.3 0.3 {}
T {int2_ota.sch  Two-stage Miller OTA with resistive-sense CMFB} -400 -520 0 0 0.3 0.3 {}
T {============================================================} -400 -480 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=sensep}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=sensen}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=ibias_ota}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=ibias_cmfb}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
T {bias diodes} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBO w=2u l=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA in, 1 uA per unit} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MBC w=2u l=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=ibias_cmfb}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ibias_cmfb}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA in, 1 uA per unit} 380 40 0 0 0.2 0.2 {}
T {first stage} 0 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MT w=2u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail 2 uA} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M1P w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 210 0 0 {name=l13 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 300 240 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 270 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 240 0 0 {name=l16 sig_type=std_logic lab=vss}
T {moderate inversion, low gm sets GBW with a small Cc} 380 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M1N w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 210 0 0 {name=l17 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 620 240 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 270 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 240 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches M1P} 700 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=M3P w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 210 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 240 0 0 {name=l22 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 980 270 0 0 {name=l23 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 980 240 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {load mirrored 1:1 from the CMFB diode} 1020 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M3N w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 210 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 240 0 0 {name=l26 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1300 270 0 0 {name=l27 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1300 240 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {matches M3P} 1340 280 0 0 0.2 0.2 {}
T {second stage} 0 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M5P w=40u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.2p ad=6.8p ps=42.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l30 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 20 510 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 480 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {weak inversion for gm, drain reaches 0.9 V at 1.08 V} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=M5N w=40u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.2p ad=6.8p ps=42.04u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 450 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 480 0 0 {name=l34 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 340 510 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 480 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {matches M5P} 380 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=M7P w=2u l=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 450 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 480 0 0 {name=l38 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 660 510 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 480 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sink 10 uA, sets the load pole} 700 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=M7N w=2u l=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 450 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 480 0 0 {name=l42 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} 980 510 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 480 0 0 {name=l44 sig_type=std_logic lab=vss}
T {matches M7P} 1020 520 0 0 0.2 0.2 {}
T {Miller compensation} 0 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CCP model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l45 sig_type=std_logic lab=zp}
C {lab_pin.sym} 0 750 0 0 {name=l46 sig_type=std_logic lab=outp}
T {1 pF, bottom plate on the driven output} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 720 0 0 {name=CCN model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l47 sig_type=std_logic lab=zn}
C {lab_pin.sym} 320 750 0 0 {name=l48 sig_type=std_logic lab=outn}
T {matches CCP} 380 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 720 0 0 {name=RZP w=5e-07 l=5.5e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 690 0 0 {name=l49 sig_type=std_logic lab=zp}
C {lab_pin.sym} 640 750 0 0 {name=l50 sig_type=std_logic lab=d1p}
T {28 kOhm, LHP zero near 2 x unity gain at code 0} 700 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 720 0 0 {name=RZN w=5e-07 l=5.5e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 690 0 0 {name=l51 sig_type=std_logic lab=zn}
C {lab_pin.sym} 960 750 0 0 {name=l52 sig_type=std_logic lab=d1n}
T {matches RZP} 1020 760 0 0 0.2 0.2 {}
T {common-mode feedback} 0 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RSP w=5e-07 l=0.000385 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l53 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 0 990 0 0 {name=l54 sig_type=std_logic lab=vsense}
T {200 kOhm, loads each output lightly} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 960 0 0 {name=RSN w=5e-07 l=0.000385 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 930 0 0 {name=l55 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 320 990 0 0 {name=l56 sig_type=std_logic lab=vsense}
T {matches RSP} 380 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 960 0 0 {name=CSP model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 640 930 0 0 {name=l57 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 640 990 0 0 {name=l58 sig_type=std_logic lab=sensep}
T {bypass keeps the sense pole out of the loop} 700 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 960 0 0 {name=CSN model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 960 930 0 0 {name=l59 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 960 990 0 0 {name=l60 sig_type=std_logic lab=sensen}
T {matches CSP} 1020 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MTC w=2u l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 930 0 0 {name=l61 sig_type=std_logic lab=tailc}
C {lab_pin.sym} 1260 960 0 0 {name=l62 sig_type=std_logic lab=ibias_cmfb}
C {lab_pin.sym} 1300 990 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 960 0 0 {name=l64 sig_type=std_logic lab=vss}
T {CMFB tail 2 uA} 1340 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=M9 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 930 0 0 {name=l65 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1580 960 0 0 {name=l66 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1620 990 0 0 {name=l67 sig_type=std_logic lab=tailc}
C {lab_pin.sym} 1620 960 0 0 {name=l68 sig_type=std_logic lab=vss}
T {CMFB pair, same size as the input pair} 1660 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 960 0 0 {name=M10 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 930 0 0 {name=l69 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1900 960 0 0 {name=l70 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1940 990 0 0 {name=l71 sig_type=std_logic lab=tailc}
C {lab_pin.sym} 1940 960 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matches M9} 1980 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 960 0 0 {name=M11 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 930 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 960 0 0 {name=l74 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2260 990 0 0 {name=l75 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2260 960 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {CMFB diode, sets the load current} 2300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M12 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l78 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 20 1230 0 0 {name=l79 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 20 1200 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {matches M11 so both CMFB drains sit alike} 60 1240 0 0 0.2 0.2 {}
T {wire loads} 0 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CWD1P model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l81 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 0 1470 0 0 {name=l82 sig_type=std_logic lab=vss}
T {short routes inside the cell} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1440 0 0 {name=CWD1N model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1410 0 0 {name=l83 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 320 1470 0 0 {name=l84 sig_type=std_logic lab=vss}
T {as d1p} 380 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1440 0 0 {name=CWCM model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 1410 0 0 {name=l85 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 640 1470 0 0 {name=l86 sig_type=std_logic lab=vss}
T {gate line to both loads} 700 1480 0 0 0.2 0.2 {}
