v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=trim4}
C {ipin.sym} -700 -670 0 0 {name=p2 lab=trim3}
C {ipin.sym} -700 -640 0 0 {name=p3 lab=trim2}
C {ipin.sym} -700 -610 0 0 {name=p4 lab=trim1}
C {ipin.sym} -700 -580 0 0 {name=p5 lab=trim0}
C {ipin.sym} -700 -400 0 0 {name=p11 lab=cal}
C {iopin.sym} -700 -550 0 0 {name=p6 lab=la}
C {iopin.sym} -700 -520 0 0 {name=p7 lab=lb}
C {ipin.sym} -700 -490 0 0 {name=p8 lab=nb}
C {iopin.sym} -700 -460 0 0 {name=p9 lab=vdd}
C {iopin.sym} -700 -430 0 0 {name=p10 lab=vss}
T {bit 0, 1 unit} -100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=MIP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -180 -430 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l12 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -180 -370 2 0 {name=l13 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -180 -400 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MIN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -180 -330 2 0 {name=l15 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -220 -300 0 0 {name=l16 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -180 -270 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -300 2 0 {name=l18 sig_type=std_logic lab=vss}
T {input buffer, L 0.5u for leakage} -160 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MBP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -430 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l20 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 120 -370 2 0 {name=l21 sig_type=std_logic lab=t0}
C {lab_pin.sym} 120 -400 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MBN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 -330 2 0 {name=l23 sig_type=std_logic lab=t0}
C {lab_pin.sym} 80 -300 0 0 {name=l24 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 120 -270 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -300 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MSA0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -180 -130 2 0 {name=l27 sig_type=std_logic lab=la}
C {lab_pin.sym} -220 -100 0 0 {name=l28 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -180 -70 2 0 {name=l29 sig_type=std_logic lab=steer0}
C {lab_pin.sym} -180 -100 2 0 {name=l30 sig_type=std_logic lab=vss}
T {steering to la at 0} -160 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MSB0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 -130 2 0 {name=l31 sig_type=std_logic lab=lb}
C {lab_pin.sym} 80 -100 0 0 {name=l32 sig_type=std_logic lab=t0}
C {lab_pin.sym} 120 -70 2 0 {name=l33 sig_type=std_logic lab=steer0}
C {lab_pin.sym} 120 -100 2 0 {name=l34 sig_type=std_logic lab=vss}
T {steering to lb at 1} 140 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MUA0 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 70 2 0 {name=l35 sig_type=std_logic lab=steer0}
C {lab_pin.sym} -20 100 0 0 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 130 2 0 {name=l37 sig_type=std_logic lab=ua0}
C {lab_pin.sym} 20 100 2 0 {name=l38 sig_type=std_logic lab=vss}
T {unit sink, 3 in series, 54 um2} 40 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MUB0 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 220 2 0 {name=l39 sig_type=std_logic lab=ua0}
C {lab_pin.sym} -20 250 0 0 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 280 2 0 {name=l41 sig_type=std_logic lab=ub0}
C {lab_pin.sym} 20 250 2 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MUC0 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 370 2 0 {name=l43 sig_type=std_logic lab=ub0}
C {lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 430 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l46 sig_type=std_logic lab=vss}
T {bit 1, 2 units} 800 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MIP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 -430 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l48 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 720 -370 2 0 {name=l49 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 720 -400 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MIN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 -330 2 0 {name=l51 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 680 -300 0 0 {name=l52 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 720 -270 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 2 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MBP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 -430 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l56 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1020 -370 2 0 {name=l57 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 -400 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MBN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 -330 2 0 {name=l59 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 -300 0 0 {name=l60 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1020 -270 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -300 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MSA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 -130 2 0 {name=l63 sig_type=std_logic lab=la}
C {lab_pin.sym} 680 -100 0 0 {name=l64 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 720 -70 2 0 {name=l65 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 720 -100 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MSB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 -130 2 0 {name=l67 sig_type=std_logic lab=lb}
C {lab_pin.sym} 980 -100 0 0 {name=l68 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 -70 2 0 {name=l69 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 1020 -100 2 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MUA1[1:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 920 70 2 0 {name=l71 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 880 100 0 0 {name=l72 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 130 2 0 {name=l73 sig_type=std_logic lab=ua1[1:0]}
C {lab_pin.sym} 920 100 2 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MUB1[1:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 920 220 2 0 {name=l75 sig_type=std_logic lab=ua1[1:0]}
C {lab_pin.sym} 880 250 0 0 {name=l76 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 280 2 0 {name=l77 sig_type=std_logic lab=ub1[1:0]}
C {lab_pin.sym} 920 250 2 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MUC1[1:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 920 370 2 0 {name=l79 sig_type=std_logic lab=ub1[1:0]}
C {lab_pin.sym} 880 400 0 0 {name=l80 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 430 2 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 2 0 {name=l82 sig_type=std_logic lab=vss}
T {bit 2, 4 units} 1700 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MIP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -430 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l84 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1620 -370 2 0 {name=l85 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1620 -400 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -330 2 0 {name=l87 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1580 -300 0 0 {name=l88 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1620 -270 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -300 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=MBP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1920 -430 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -400 0 0 {name=l92 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1920 -370 2 0 {name=l93 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1920 -400 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MBN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1920 -330 2 0 {name=l95 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1880 -300 0 0 {name=l96 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1920 -270 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -300 2 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MSA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -130 2 0 {name=l99 sig_type=std_logic lab=la}
C {lab_pin.sym} 1580 -100 0 0 {name=l100 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1620 -70 2 0 {name=l101 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 1620 -100 2 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MSB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1920 -130 2 0 {name=l103 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1880 -100 0 0 {name=l104 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1920 -70 2 0 {name=l105 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 1920 -100 2 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MUA2[3:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1820 70 2 0 {name=l107 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 1780 100 0 0 {name=l108 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 130 2 0 {name=l109 sig_type=std_logic lab=ua2[3:0]}
C {lab_pin.sym} 1820 100 2 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MUB2[3:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1820 220 2 0 {name=l111 sig_type=std_logic lab=ua2[3:0]}
C {lab_pin.sym} 1780 250 0 0 {name=l112 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 280 2 0 {name=l113 sig_type=std_logic lab=ub2[3:0]}
C {lab_pin.sym} 1820 250 2 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MUC2[3:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1820 370 2 0 {name=l115 sig_type=std_logic lab=ub2[3:0]}
C {lab_pin.sym} 1780 400 0 0 {name=l116 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 430 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 2 0 {name=l118 sig_type=std_logic lab=vss}
T {bit 3, 8 units} 2600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=MIP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2520 -430 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -400 0 0 {name=l120 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2520 -370 2 0 {name=l121 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2520 -400 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=MIN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2520 -330 2 0 {name=l123 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2480 -300 0 0 {name=l124 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2520 -270 2 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -300 2 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MBP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 -430 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -400 0 0 {name=l128 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2820 -370 2 0 {name=l129 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2820 -400 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MBN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 -330 2 0 {name=l131 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2780 -300 0 0 {name=l132 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2820 -270 2 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -300 2 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=MSA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2520 -130 2 0 {name=l135 sig_type=std_logic lab=la}
C {lab_pin.sym} 2480 -100 0 0 {name=l136 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2520 -70 2 0 {name=l137 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 2520 -100 2 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MSB3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 -130 2 0 {name=l139 sig_type=std_logic lab=lb}
C {lab_pin.sym} 2780 -100 0 0 {name=l140 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2820 -70 2 0 {name=l141 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 2820 -100 2 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MUA3[7:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2720 70 2 0 {name=l143 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 2680 100 0 0 {name=l144 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2720 130 2 0 {name=l145 sig_type=std_logic lab=ua3[7:0]}
C {lab_pin.sym} 2720 100 2 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=MUB3[7:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2720 220 2 0 {name=l147 sig_type=std_logic lab=ua3[7:0]}
C {lab_pin.sym} 2680 250 0 0 {name=l148 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2720 280 2 0 {name=l149 sig_type=std_logic lab=ub3[7:0]}
C {lab_pin.sym} 2720 250 2 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MUC3[7:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2720 370 2 0 {name=l151 sig_type=std_logic lab=ub3[7:0]}
C {lab_pin.sym} 2680 400 0 0 {name=l152 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2720 430 2 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 400 2 0 {name=l154 sig_type=std_logic lab=vss}
T {bit 4, 16 units} 3500 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=MIP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3420 -430 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -400 0 0 {name=l156 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3420 -370 2 0 {name=l157 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 3420 -400 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -300 0 0 {name=MIN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3420 -330 2 0 {name=l159 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 3380 -300 0 0 {name=l160 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3420 -270 2 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -300 2 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -400 0 0 {name=MBP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3720 -430 2 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 -400 0 0 {name=l164 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 3720 -370 2 0 {name=l165 sig_type=std_logic lab=t4}
C {lab_pin.sym} 3720 -400 2 0 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -300 0 0 {name=MBN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3720 -330 2 0 {name=l167 sig_type=std_logic lab=t4}
C {lab_pin.sym} 3680 -300 0 0 {name=l168 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 3720 -270 2 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 -300 2 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -100 0 0 {name=MSA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3420 -130 2 0 {name=l171 sig_type=std_logic lab=la}
C {lab_pin.sym} 3380 -100 0 0 {name=l172 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 3420 -70 2 0 {name=l173 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 3420 -100 2 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -100 0 0 {name=MSB4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3720 -130 2 0 {name=l175 sig_type=std_logic lab=lb}
C {lab_pin.sym} 3680 -100 0 0 {name=l176 sig_type=std_logic lab=t4}
C {lab_pin.sym} 3720 -70 2 0 {name=l177 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 3720 -100 2 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MUA4[15:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3620 70 2 0 {name=l179 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 3580 100 0 0 {name=l180 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3620 130 2 0 {name=l181 sig_type=std_logic lab=ua4[15:0]}
C {lab_pin.sym} 3620 100 2 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 250 0 0 {name=MUB4[15:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3620 220 2 0 {name=l183 sig_type=std_logic lab=ua4[15:0]}
C {lab_pin.sym} 3580 250 0 0 {name=l184 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3620 280 2 0 {name=l185 sig_type=std_logic lab=ub4[15:0]}
C {lab_pin.sym} 3620 250 2 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MUC4[15:0] l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3620 370 2 0 {name=l187 sig_type=std_logic lab=ub4[15:0]}
C {lab_pin.sym} 3580 400 0 0 {name=l188 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3620 430 2 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 400 2 0 {name=l190 sig_type=std_logic lab=vss}
T {half unit, into la while cal is high} 4300 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=MIPh l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4220 -430 2 0 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 -400 0 0 {name=l502 sig_type=std_logic lab=cal}
C {lab_pin.sym} 4220 -370 2 0 {name=l503 sig_type=std_logic lab=calb}
C {lab_pin.sym} 4220 -400 2 0 {name=l504 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -300 0 0 {name=MINh l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4220 -330 2 0 {name=l505 sig_type=std_logic lab=calb}
C {lab_pin.sym} 4180 -300 0 0 {name=l506 sig_type=std_logic lab=cal}
C {lab_pin.sym} 4220 -270 2 0 {name=l507 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -300 2 0 {name=l508 sig_type=std_logic lab=vss}
T {cal buffer, as the bit buffers} 4240 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -400 0 0 {name=MBPh l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4520 -430 2 0 {name=l509 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 -400 0 0 {name=l510 sig_type=std_logic lab=calb}
C {lab_pin.sym} 4520 -370 2 0 {name=l511 sig_type=std_logic lab=calt}
C {lab_pin.sym} 4520 -400 2 0 {name=l512 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -300 0 0 {name=MBNh l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4520 -330 2 0 {name=l513 sig_type=std_logic lab=calt}
C {lab_pin.sym} 4480 -300 0 0 {name=l514 sig_type=std_logic lab=calb}
C {lab_pin.sym} 4520 -270 2 0 {name=l515 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 -300 2 0 {name=l516 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -100 0 0 {name=MSAh l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4220 -130 2 0 {name=l517 sig_type=std_logic lab=la}
C {lab_pin.sym} 4180 -100 0 0 {name=l518 sig_type=std_logic lab=calt}
C {lab_pin.sym} 4220 -70 2 0 {name=l519 sig_type=std_logic lab=steerh}
C {lab_pin.sym} 4220 -100 2 0 {name=l520 sig_type=std_logic lab=vss}
T {steering to la while calibrating} 4240 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -100 0 0 {name=MSBh l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 4520 -130 2 0 {name=l521 sig_type=std_logic lab=lb}
C {lab_pin.sym} 4480 -100 0 0 {name=l522 sig_type=std_logic lab=calb}
C {lab_pin.sym} 4520 -70 2 0 {name=l523 sig_type=std_logic lab=steerh}
C {lab_pin.sym} 4520 -100 2 0 {name=l524 sig_type=std_logic lab=vss}
T {steering to lb in operation} 4540 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 100 0 0 {name=MUH0 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4420 70 2 0 {name=l525 sig_type=std_logic lab=steerh}
C {lab_pin.sym} 4380 100 0 0 {name=l526 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4420 130 2 0 {name=l527 sig_type=std_logic lab=uh0}
C {lab_pin.sym} 4420 100 2 0 {name=l528 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 250 0 0 {name=MUH1 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4420 220 2 0 {name=l529 sig_type=std_logic lab=uh0}
C {lab_pin.sym} 4380 250 0 0 {name=l530 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4420 280 2 0 {name=l531 sig_type=std_logic lab=uh1}
C {lab_pin.sym} 4420 250 2 0 {name=l532 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 400 0 0 {name=MUH2 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4420 370 2 0 {name=l533 sig_type=std_logic lab=uh1}
C {lab_pin.sym} 4380 400 0 0 {name=l534 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4420 430 2 0 {name=l535 sig_type=std_logic lab=uh2}
C {lab_pin.sym} 4420 400 2 0 {name=l536 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 100 0 0 {name=MUH3 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4720 70 2 0 {name=l537 sig_type=std_logic lab=uh2}
C {lab_pin.sym} 4680 100 0 0 {name=l538 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4720 130 2 0 {name=l539 sig_type=std_logic lab=uh3}
C {lab_pin.sym} 4720 100 2 0 {name=l540 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 250 0 0 {name=MUH4 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4720 220 2 0 {name=l541 sig_type=std_logic lab=uh3}
C {lab_pin.sym} 4680 250 0 0 {name=l542 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4720 280 2 0 {name=l543 sig_type=std_logic lab=uh4}
C {lab_pin.sym} 4720 250 2 0 {name=l544 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 400 0 0 {name=MUH5 l=12u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4720 370 2 0 {name=l545 sig_type=std_logic lab=uh4}
C {lab_pin.sym} 4680 400 0 0 {name=l546 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4720 430 2 0 {name=l547 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 400 2 0 {name=l548 sig_type=std_logic lab=vss}
T {half unit sink, the unit's devices, 6 in series} 4440 535 0 0 0.2 0.2 {}
