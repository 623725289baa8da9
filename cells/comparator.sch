v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -1200 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -1160 0 0 {name=p2 lab=vth}
C {ipin.sym} -300 -1120 0 0 {name=p3 lab=vreset}
C {ipin.sym} -300 -1080 0 0 {name=p4 lab=cal}
C {opin.sym} -300 -1040 0 0 {name=p5 lab=fire}
C {ipin.sym} -300 -1000 0 0 {name=p6 lab=nb}
C {iopin.sym} -300 -960 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -920 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1200 0 0 {name=MPcal1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -1230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1170 0 0 {name=l2 sig_type=std_logic lab=calb}
C {lab_pin.sym} 180 -1200 0 0 {name=l3 sig_type=std_logic lab=cal}
C {lab_pin.sym} 220 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {cal buffer} 260 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1040 0 0 {name=MNcal1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -1070 0 0 {name=l5 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -1010 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -1040 0 0 {name=l7 sig_type=std_logic lab=cal}
C {lab_pin.sym} 220 -1040 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -880 0 0 {name=MPcal2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -910 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -850 0 0 {name=l10 sig_type=std_logic lab=calp}
C {lab_pin.sym} 180 -880 0 0 {name=l11 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -880 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -720 0 0 {name=MNcal2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -750 0 0 {name=l13 sig_type=std_logic lab=calp}
C {lab_pin.sym} 220 -690 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -720 0 0 {name=l15 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -720 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=MNth l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 -590 0 0 {name=l17 sig_type=std_logic lab=vth}
C {lab_pin.sym} 220 -530 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 180 -560 0 0 {name=l19 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -560 0 0 {name=l20 sig_type=std_logic lab=vss}
T {reference mux, L 0.5u for low off leakage} 260 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPth l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -430 0 0 {name=l21 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 -370 0 0 {name=l22 sig_type=std_logic lab=vth}
C {lab_pin.sym} 180 -400 0 0 {name=l23 sig_type=std_logic lab=calp}
C {lab_pin.sym} 220 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MNrs l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 -270 0 0 {name=l25 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 220 -210 0 0 {name=l26 sig_type=std_logic lab=ref}
C {lab_pin.sym} 180 -240 0 0 {name=l27 sig_type=std_logic lab=calp}
C {lab_pin.sym} 220 -240 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MPrs l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -110 0 0 {name=l29 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 -50 0 0 {name=l30 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 180 -80 0 0 {name=l31 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -80 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -1200 0 0 {name=MA[3:0] l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 640 -1230 0 0 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 640 -1170 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -1200 0 0 {name=l35 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 -1200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {input pair, 4 units of 8 um2 each side} 680 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -1040 0 0 {name=MB[3:0] l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 640 -1070 0 0 {name=l37 sig_type=std_logic lab=o1}
C {lab_pin.sym} 640 -1010 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -1040 0 0 {name=l39 sig_type=std_logic lab=ref}
C {lab_pin.sym} 640 -1040 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -880 0 0 {name=MC[3:0] l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 640 -910 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -850 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 -880 0 0 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 640 -880 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {mirror load, long L keeps its offset share low} 680 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -720 0 0 {name=MD[3:0] l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 640 -750 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -690 0 0 {name=l46 sig_type=std_logic lab=o1}
C {lab_pin.sym} 600 -720 0 0 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 640 -720 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -560 0 0 {name=MT l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 640 -590 0 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 -530 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -560 0 0 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 640 -560 0 0 {name=l52 sig_type=std_logic lab=vss}
T {tail, 1:1 with the nb diode (10u/2u, 100 nA)} 680 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -400 0 0 {name=MS l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 640 -430 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -370 0 0 {name=l54 sig_type=std_logic lab=o2}
C {lab_pin.sym} 600 -400 0 0 {name=l55 sig_type=std_logic lab=o1}
C {lab_pin.sym} 640 -400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {second stage, W set for the smallest offset shift between common modes} 680 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -240 0 0 {name=MK l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 640 -270 0 0 {name=l57 sig_type=std_logic lab=o2}
C {lab_pin.sym} 640 -210 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -240 0 0 {name=l59 sig_type=std_logic lab=nb}
C {lab_pin.sym} 640 -240 0 0 {name=l60 sig_type=std_logic lab=vss}
T {second-stage sink, 1:2 with the nb diode} 680 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -1040 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 -1070 0 0 {name=l69 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1040 -1010 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire loads} 1100 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -880 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 -910 0 0 {name=l71 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1040 -850 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 -720 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 -750 0 0 {name=l73 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1040 -690 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 -560 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 -590 0 0 {name=l75 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1040 -530 0 0 {name=l76 sig_type=std_logic lab=vss}
T {Schmitt output stage, long L limits crowbar current} 1520 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -1200 0 0 {name=MPs1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1480 -1230 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -1170 0 0 {name=l78 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1440 -1200 0 0 {name=l79 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 -1200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -1040 0 0 {name=MPs2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1480 -1070 0 0 {name=l81 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1480 -1010 0 0 {name=l82 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1440 -1040 0 0 {name=l83 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 -1040 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -880 0 0 {name=MPfb l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1480 -910 0 0 {name=l85 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1480 -850 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -880 0 0 {name=l87 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1480 -880 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -720 0 0 {name=MNs1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1480 -750 0 0 {name=l89 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1480 -690 0 0 {name=l90 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1440 -720 0 0 {name=l91 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 -720 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -560 0 0 {name=MNs2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1480 -590 0 0 {name=l93 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1480 -530 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -560 0 0 {name=l95 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 -560 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -400 0 0 {name=MNfb l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1480 -430 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -370 0 0 {name=l98 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1440 -400 0 0 {name=l99 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1480 -400 0 0 {name=l100 sig_type=std_logic lab=vss}
T {feedback devices long and narrow, for about 0.1 mV of hysteresis at the input} 1520 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -400 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 -430 0 0 {name=l101 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1040 -370 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 -240 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 -270 0 0 {name=l103 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1040 -210 0 0 {name=l104 sig_type=std_logic lab=vss}
