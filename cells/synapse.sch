v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -1200 0 0 {name=p1 lab=ev}
C {ipin.sym} -300 -1160 0 0 {name=p2 lab=accept}
C {ipin.sym} -300 -1120 0 0 {name=p3 lab=w3}
C {ipin.sym} -300 -1080 0 0 {name=p4 lab=w2}
C {ipin.sym} -300 -1040 0 0 {name=p5 lab=w1}
C {ipin.sym} -300 -1000 0 0 {name=p6 lab=w0}
C {iopin.sym} -300 -960 0 0 {name=p7 lab=sum}
C {iopin.sym} -300 -920 0 0 {name=p8 lab=vref}
C {iopin.sym} -300 -880 0 0 {name=p9 lab=va}
C {iopin.sym} -300 -840 0 0 {name=p10 lab=vb}
C {iopin.sym} -300 -800 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -760 0 0 {name=p12 lab=vss}
T {strobe and accept inputs, latch clocks} 260 -1260 0 0 0.2 0.2 {}
T {the latch is open only while ev and its delayed copy are both low, and hold is ev and the copy, so the latch closes before hold enables a sequence and opens only after hold has ended it} 260 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1200 0 0 {name=MPevb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -1230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1170 0 0 {name=l2 sig_type=std_logic lab=evb}
C {lab_pin.sym} 180 -1200 0 0 {name=l3 sig_type=std_logic lab=ev}
C {lab_pin.sym} 220 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1040 0 0 {name=MNevb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -1070 0 0 {name=l5 sig_type=std_logic lab=evb}
C {lab_pin.sym} 220 -1010 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -1040 0 0 {name=l7 sig_type=std_logic lab=ev}
C {lab_pin.sym} 220 -1040 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -880 0 0 {name=MPdelay l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -910 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -850 0 0 {name=l10 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 180 -880 0 0 {name=l11 sig_type=std_logic lab=evb}
C {lab_pin.sym} 220 -880 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {half-width stage for the delayed copy} 260 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -720 0 0 {name=MNdelay l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 220 -750 0 0 {name=l13 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 220 -690 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -720 0 0 {name=l15 sig_type=std_logic lab=evb}
C {lab_pin.sym} 220 -720 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MP1holdn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -590 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -530 0 0 {name=l18 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 180 -560 0 0 {name=l19 sig_type=std_logic lab=ev}
C {lab_pin.sym} 220 -560 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP2holdn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -370 0 0 {name=l22 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 180 -400 0 0 {name=l23 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 220 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MN1holdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -270 0 0 {name=l25 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 220 -210 0 0 {name=l26 sig_type=std_logic lab=holdn_stack}
C {lab_pin.sym} 180 -240 0 0 {name=l27 sig_type=std_logic lab=ev}
C {lab_pin.sym} 220 -240 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MN2holdn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -110 0 0 {name=l29 sig_type=std_logic lab=holdn_stack}
C {lab_pin.sym} 220 -50 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -80 0 0 {name=l31 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 220 -80 0 0 {name=l32 sig_type=std_logic lab=vss}
T {the delayed input of each nand and nor sits next to the rail, since it turns off last} 260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MPacceptb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 50 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 110 0 0 {name=l34 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 180 80 0 0 {name=l35 sig_type=std_logic lab=accept}
C {lab_pin.sym} 220 80 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MNacceptb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 210 0 0 {name=l37 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 220 270 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 240 0 0 {name=l39 sig_type=std_logic lab=accept}
C {lab_pin.sym} 220 240 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -1200 0 0 {name=MPhold l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 640 -1230 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -1170 0 0 {name=l128 sig_type=std_logic lab=hold}
C {lab_pin.sym} 600 -1200 0 0 {name=l129 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 640 -1200 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {hold drives the enables of all four bits} 680 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -1040 0 0 {name=MNhold l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -1070 0 0 {name=l131 sig_type=std_logic lab=hold}
C {lab_pin.sym} 640 -1010 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -1040 0 0 {name=l133 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 640 -1040 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -880 0 0 {name=MP1load l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -910 0 0 {name=l135 sig_type=std_logic lab=load_stack}
C {lab_pin.sym} 640 -850 0 0 {name=l136 sig_type=std_logic lab=load}
C {lab_pin.sym} 600 -880 0 0 {name=l137 sig_type=std_logic lab=ev}
C {lab_pin.sym} 640 -880 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -720 0 0 {name=MP2load l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -750 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -690 0 0 {name=l140 sig_type=std_logic lab=load_stack}
C {lab_pin.sym} 600 -720 0 0 {name=l141 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 640 -720 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -560 0 0 {name=MN1load l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -590 0 0 {name=l143 sig_type=std_logic lab=load}
C {lab_pin.sym} 640 -530 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -560 0 0 {name=l145 sig_type=std_logic lab=ev}
C {lab_pin.sym} 640 -560 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -400 0 0 {name=MN2load l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 640 -430 0 0 {name=l147 sig_type=std_logic lab=load}
C {lab_pin.sym} 640 -370 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -400 0 0 {name=l149 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 640 -400 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -240 0 0 {name=MPlock l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 640 -270 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -210 0 0 {name=l152 sig_type=std_logic lab=lock}
C {lab_pin.sym} 600 -240 0 0 {name=l153 sig_type=std_logic lab=load}
C {lab_pin.sym} 640 -240 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -80 0 0 {name=MNlock l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -110 0 0 {name=l155 sig_type=std_logic lab=lock}
C {lab_pin.sym} 640 -50 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -80 0 0 {name=l157 sig_type=std_logic lab=load}
C {lab_pin.sym} 640 -80 0 0 {name=l158 sig_type=std_logic lab=vss}
T {bit slices} 1160 -1260 0 0 0.2 0.2 {}
C {synapse_bit.sym} 1200 -1200 0 0 {name=xbit0 lref=0.2u}
C {lab_pin.sym} 1120 -1200 0 0 {name=l41 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1120 -1180 0 0 {name=l42 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 1120 -1160 0 0 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 -1140 0 0 {name=l44 sig_type=std_logic lab=load}
C {lab_pin.sym} 1120 -1120 0 0 {name=l45 sig_type=std_logic lab=lock}
C {lab_pin.sym} 1120 -1100 0 0 {name=l46 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1120 -1080 0 0 {name=l47 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 -1060 0 0 {name=l48 sig_type=std_logic lab=va}
C {lab_pin.sym} 1120 -1040 0 0 {name=l49 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1120 -1020 0 0 {name=l50 sig_type=std_logic lab=top0}
C {lab_pin.sym} 1120 -1000 0 0 {name=l51 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 1120 -980 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -960 0 0 {name=l53 sig_type=std_logic lab=vss}
C {synapse_bit.sym} 1200 -880 0 0 {name=xbit1 lref=0.2u}
C {lab_pin.sym} 1120 -880 0 0 {name=l54 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1120 -860 0 0 {name=l55 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 1120 -840 0 0 {name=l56 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 -820 0 0 {name=l57 sig_type=std_logic lab=load}
C {lab_pin.sym} 1120 -800 0 0 {name=l58 sig_type=std_logic lab=lock}
C {lab_pin.sym} 1120 -780 0 0 {name=l59 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1120 -760 0 0 {name=l60 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 -740 0 0 {name=l61 sig_type=std_logic lab=va}
C {lab_pin.sym} 1120 -720 0 0 {name=l62 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1120 -700 0 0 {name=l63 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1120 -680 0 0 {name=l64 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 1120 -660 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -640 0 0 {name=l66 sig_type=std_logic lab=vss}
C {synapse_bit.sym} 1200 -560 0 0 {name=xbit2 lref=0.13u}
C {lab_pin.sym} 1120 -560 0 0 {name=l67 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1120 -540 0 0 {name=l68 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 1120 -520 0 0 {name=l69 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 -500 0 0 {name=l70 sig_type=std_logic lab=load}
C {lab_pin.sym} 1120 -480 0 0 {name=l71 sig_type=std_logic lab=lock}
C {lab_pin.sym} 1120 -460 0 0 {name=l72 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1120 -440 0 0 {name=l73 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 -420 0 0 {name=l74 sig_type=std_logic lab=va}
C {lab_pin.sym} 1120 -400 0 0 {name=l75 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1120 -380 0 0 {name=l76 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1120 -360 0 0 {name=l77 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1120 -340 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -320 0 0 {name=l79 sig_type=std_logic lab=vss}
C {synapse_bit.sym} 1200 -240 0 0 {name=xbit3 lref=0.13u}
C {lab_pin.sym} 1120 -240 0 0 {name=l80 sig_type=std_logic lab=w3}
C {lab_pin.sym} 1120 -220 0 0 {name=l81 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 1120 -200 0 0 {name=l82 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 -180 0 0 {name=l83 sig_type=std_logic lab=load}
C {lab_pin.sym} 1120 -160 0 0 {name=l84 sig_type=std_logic lab=lock}
C {lab_pin.sym} 1120 -140 0 0 {name=l85 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1120 -120 0 0 {name=l86 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1120 -100 0 0 {name=l87 sig_type=std_logic lab=va}
C {lab_pin.sym} 1120 -80 0 0 {name=l88 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1120 -60 0 0 {name=l89 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1120 -40 0 0 {name=l90 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1120 -20 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l92 sig_type=std_logic lab=vss}
T {unit arrays, 10.0 fF a unit} 1660 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -1200 0 0 {name=C0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -1230 0 0 {name=l93 sig_type=std_logic lab=top0}
C {lab_pin.sym} 1600 -1170 0 0 {name=l94 sig_type=std_logic lab=bot0}
T {bit 0, 1 unit} 1640 -1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -880 0 0 {name=C1[1:0] model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -910 0 0 {name=l95 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1600 -850 0 0 {name=l96 sig_type=std_logic lab=bot1}
T {bit 1, 2 units} 1640 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -560 0 0 {name=C2[3:0] model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -590 0 0 {name=l97 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1600 -530 0 0 {name=l98 sig_type=std_logic lab=bot2}
T {bit 2, 4 units} 1640 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -240 0 0 {name=C3[7:0] model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -270 0 0 {name=l99 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1600 -210 0 0 {name=l100 sig_type=std_logic lab=bot3}
T {bit 3, 8 units} 1640 -240 0 0 0.2 0.2 {}
T {plate wire loads} 2080 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 -1200 0 0 {name=CT0 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2020 -1230 0 0 {name=l101 sig_type=std_logic lab=top0}
C {lab_pin.sym} 2020 -1170 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -1040 0 0 {name=CB0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 -1070 0 0 {name=l103 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 2020 -1010 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -880 0 0 {name=CT1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 -910 0 0 {name=l105 sig_type=std_logic lab=top1}
C {lab_pin.sym} 2020 -850 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -720 0 0 {name=CB1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2020 -750 0 0 {name=l107 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 2020 -690 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -560 0 0 {name=CT2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2020 -590 0 0 {name=l109 sig_type=std_logic lab=top2}
C {lab_pin.sym} 2020 -530 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -400 0 0 {name=CB2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l111 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 2020 -370 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -240 0 0 {name=CT3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l113 sig_type=std_logic lab=top3}
C {lab_pin.sym} 2020 -210 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -80 0 0 {name=CB3 model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 0 {name=l115 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 2020 -50 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire loads of the lines shared by the bits} 2500 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2440 -1200 0 0 {name=CWhold model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -1230 0 0 {name=l117 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2440 -1170 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2440 -1040 0 0 {name=CWload model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -1070 0 0 {name=l119 sig_type=std_logic lab=load}
C {lab_pin.sym} 2440 -1010 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2440 -880 0 0 {name=CWlock model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -910 0 0 {name=l121 sig_type=std_logic lab=lock}
C {lab_pin.sym} 2440 -850 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2440 -720 0 0 {name=CWacceptb model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2440 -750 0 0 {name=l123 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 2440 -690 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2440 -560 0 0 {name=CS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2440 -590 0 0 {name=l125 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2440 -530 0 0 {name=l126 sig_type=std_logic lab=vss}
