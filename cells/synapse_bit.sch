v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -1200 0 0 {name=p1 lab=w}
C {ipin.sym} -300 -1160 0 0 {name=p2 lab=acceptb}
C {ipin.sym} -300 -1120 0 0 {name=p3 lab=hold}
C {ipin.sym} -300 -1080 0 0 {name=p4 lab=load}
C {ipin.sym} -300 -1040 0 0 {name=p5 lab=lock}
C {iopin.sym} -300 -1000 0 0 {name=p6 lab=sum}
C {iopin.sym} -300 -960 0 0 {name=p7 lab=vref}
C {iopin.sym} -300 -920 0 0 {name=p8 lab=va}
C {iopin.sym} -300 -880 0 0 {name=p9 lab=vb}
C {iopin.sym} -300 -840 0 0 {name=p10 lab=top}
C {iopin.sym} -300 -800 0 0 {name=p11 lab=bot}
C {iopin.sym} -300 -760 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -720 0 0 {name=p13 lab=vss}
T {weight and accept} 260 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1200 0 0 {name=MPwb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -1230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1170 0 0 {name=l2 sig_type=std_logic lab=wb}
C {lab_pin.sym} 180 -1200 0 0 {name=l3 sig_type=std_logic lab=w}
C {lab_pin.sym} 220 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1040 0 0 {name=MNwb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -1070 0 0 {name=l5 sig_type=std_logic lab=wb}
C {lab_pin.sym} 220 -1010 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -1040 0 0 {name=l7 sig_type=std_logic lab=w}
C {lab_pin.sym} 220 -1040 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -880 0 0 {name=MP1data l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -910 0 0 {name=l9 sig_type=std_logic lab=data_stack}
C {lab_pin.sym} 220 -850 0 0 {name=l10 sig_type=std_logic lab=data}
C {lab_pin.sym} 180 -880 0 0 {name=l11 sig_type=std_logic lab=wb}
C {lab_pin.sym} 220 -880 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -720 0 0 {name=MP2data l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -750 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -690 0 0 {name=l14 sig_type=std_logic lab=data_stack}
C {lab_pin.sym} 180 -720 0 0 {name=l15 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 220 -720 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=MN1data l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -590 0 0 {name=l17 sig_type=std_logic lab=data}
C {lab_pin.sym} 220 -530 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -560 0 0 {name=l19 sig_type=std_logic lab=wb}
C {lab_pin.sym} 220 -560 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MN2data l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -430 0 0 {name=l21 sig_type=std_logic lab=data}
C {lab_pin.sym} 220 -370 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -400 0 0 {name=l23 sig_type=std_logic lab=acceptb}
C {lab_pin.sym} 220 -400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {weight latch} 680 -1260 0 0 0.2 0.2 {}
T {transparent while load is high and lock low} 680 -1300 0 0 0.2 0.2 {}
T {weak keeper, always on, so that the stored weight never depends on the latch clocks; the input gate overrides it} 680 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -1200 0 0 {name=MNin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 640 -1230 0 0 {name=l25 sig_type=std_logic lab=data}
C {lab_pin.sym} 640 -1170 0 0 {name=l26 sig_type=std_logic lab=latch}
C {lab_pin.sym} 600 -1200 0 0 {name=l27 sig_type=std_logic lab=load}
C {lab_pin.sym} 640 -1200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -1040 0 0 {name=MPin l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -1070 0 0 {name=l29 sig_type=std_logic lab=latch}
C {lab_pin.sym} 640 -1010 0 0 {name=l30 sig_type=std_logic lab=data}
C {lab_pin.sym} 600 -1040 0 0 {name=l31 sig_type=std_logic lab=lock}
C {lab_pin.sym} 640 -1040 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -880 0 0 {name=MPselb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -910 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -850 0 0 {name=l34 sig_type=std_logic lab=selb}
C {lab_pin.sym} 600 -880 0 0 {name=l35 sig_type=std_logic lab=latch}
C {lab_pin.sym} 640 -880 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -720 0 0 {name=MNselb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 640 -750 0 0 {name=l37 sig_type=std_logic lab=selb}
C {lab_pin.sym} 640 -690 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -720 0 0 {name=l39 sig_type=std_logic lab=latch}
C {lab_pin.sym} 640 -720 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 0 {name=MPsel l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -590 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -530 0 0 {name=l42 sig_type=std_logic lab=sel}
C {lab_pin.sym} 600 -560 0 0 {name=l43 sig_type=std_logic lab=selb}
C {lab_pin.sym} 640 -560 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -400 0 0 {name=MNsel l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 640 -430 0 0 {name=l45 sig_type=std_logic lab=sel}
C {lab_pin.sym} 640 -370 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -400 0 0 {name=l47 sig_type=std_logic lab=selb}
C {lab_pin.sym} 640 -400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -240 0 0 {name=MNfb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 640 -270 0 0 {name=l49 sig_type=std_logic lab=sel}
C {lab_pin.sym} 640 -210 0 0 {name=l50 sig_type=std_logic lab=latch}
C {lab_pin.sym} 600 -240 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -240 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -80 0 0 {name=MPfb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 640 -110 0 0 {name=l53 sig_type=std_logic lab=latch}
C {lab_pin.sym} 640 -50 0 0 {name=l54 sig_type=std_logic lab=sel}
C {lab_pin.sym} 600 -80 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {enable, hold passed to the sequence} 1100 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -1200 0 0 {name=MNactive l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 -1230 0 0 {name=l57 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 -1170 0 0 {name=l58 sig_type=std_logic lab=active}
C {lab_pin.sym} 1020 -1200 0 0 {name=l59 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1060 -1200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -1040 0 0 {name=MPactive l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 -1070 0 0 {name=l61 sig_type=std_logic lab=active}
C {lab_pin.sym} 1060 -1010 0 0 {name=l62 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 -1040 0 0 {name=l63 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1060 -1040 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -880 0 0 {name=MNidle l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 -910 0 0 {name=l65 sig_type=std_logic lab=active}
C {lab_pin.sym} 1060 -850 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -880 0 0 {name=l67 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1060 -880 0 0 {name=l68 sig_type=std_logic lab=vss}
T {top plate phases} 1520 -1260 0 0 0.2 0.2 {}
T {each switch starts to turn on only once the gates of the switch it replaces have passed mid-supply, so the order holds whatever the gate delays} 1520 -1300 0 0 0.2 0.2 {}
T {in every nand and nor the input that turns off last sits next to the rail, so that the inner node rests at the rail between events} 1520 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -1200 0 0 {name=MP1vrefon l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1480 -1230 0 0 {name=l69 sig_type=std_logic lab=vrefon_stack}
C {lab_pin.sym} 1480 -1170 0 0 {name=l70 sig_type=std_logic lab=vrefon}
C {lab_pin.sym} 1440 -1200 0 0 {name=l71 sig_type=std_logic lab=active}
C {lab_pin.sym} 1480 -1200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -1040 0 0 {name=MP2vrefon l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1480 -1070 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -1010 0 0 {name=l74 sig_type=std_logic lab=vrefon_stack}
C {lab_pin.sym} 1440 -1040 0 0 {name=l75 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1480 -1040 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -880 0 0 {name=MN1vrefon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1480 -910 0 0 {name=l77 sig_type=std_logic lab=vrefon}
C {lab_pin.sym} 1480 -850 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -880 0 0 {name=l79 sig_type=std_logic lab=active}
C {lab_pin.sym} 1480 -880 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -720 0 0 {name=MN2vrefon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1480 -750 0 0 {name=l81 sig_type=std_logic lab=vrefon}
C {lab_pin.sym} 1480 -690 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -720 0 0 {name=l83 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1480 -720 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -560 0 0 {name=MPvrefoff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1480 -590 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -530 0 0 {name=l86 sig_type=std_logic lab=vrefoff}
C {lab_pin.sym} 1440 -560 0 0 {name=l87 sig_type=std_logic lab=vrefon}
C {lab_pin.sym} 1480 -560 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -400 0 0 {name=MNvrefoff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1480 -430 0 0 {name=l89 sig_type=std_logic lab=vrefoff}
C {lab_pin.sym} 1480 -370 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -400 0 0 {name=l91 sig_type=std_logic lab=vrefon}
C {lab_pin.sym} 1480 -400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -1200 0 0 {name=MP1sumoff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1900 -1230 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -1170 0 0 {name=l94 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1860 -1200 0 0 {name=l95 sig_type=std_logic lab=active}
C {lab_pin.sym} 1900 -1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -1040 0 0 {name=MP2sumoff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1900 -1070 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -1010 0 0 {name=l98 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1860 -1040 0 0 {name=l99 sig_type=std_logic lab=vrefoff}
C {lab_pin.sym} 1900 -1040 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -880 0 0 {name=MN1sumoff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1900 -910 0 0 {name=l101 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1900 -850 0 0 {name=l102 sig_type=std_logic lab=sumoff_stack}
C {lab_pin.sym} 1860 -880 0 0 {name=l103 sig_type=std_logic lab=active}
C {lab_pin.sym} 1900 -880 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -720 0 0 {name=MN2sumoff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1900 -750 0 0 {name=l105 sig_type=std_logic lab=sumoff_stack}
C {lab_pin.sym} 1900 -690 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -720 0 0 {name=l107 sig_type=std_logic lab=vrefoff}
C {lab_pin.sym} 1900 -720 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -560 0 0 {name=MPsumon l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1900 -590 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -530 0 0 {name=l110 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1860 -560 0 0 {name=l111 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1900 -560 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -400 0 0 {name=MNsumon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1900 -430 0 0 {name=l113 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1900 -370 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -400 0 0 {name=l115 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1900 -400 0 0 {name=l116 sig_type=std_logic lab=vss}
T {bottom plate phases} 2360 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -1200 0 0 {name=MP1vboff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2320 -1230 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -1170 0 0 {name=l118 sig_type=std_logic lab=vboff}
C {lab_pin.sym} 2280 -1200 0 0 {name=l119 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 2320 -1200 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -1040 0 0 {name=MP2vboff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2320 -1070 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -1010 0 0 {name=l122 sig_type=std_logic lab=vboff}
C {lab_pin.sym} 2280 -1040 0 0 {name=l123 sig_type=std_logic lab=vaoff}
C {lab_pin.sym} 2320 -1040 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -880 0 0 {name=MN1vboff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2320 -910 0 0 {name=l125 sig_type=std_logic lab=vboff}
C {lab_pin.sym} 2320 -850 0 0 {name=l126 sig_type=std_logic lab=vboff_stack}
C {lab_pin.sym} 2280 -880 0 0 {name=l127 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 2320 -880 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -720 0 0 {name=MN2vboff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2320 -750 0 0 {name=l129 sig_type=std_logic lab=vboff_stack}
C {lab_pin.sym} 2320 -690 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -720 0 0 {name=l131 sig_type=std_logic lab=vaoff}
C {lab_pin.sym} 2320 -720 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MPvbon l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2320 -590 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -530 0 0 {name=l134 sig_type=std_logic lab=vbon}
C {lab_pin.sym} 2280 -560 0 0 {name=l135 sig_type=std_logic lab=vboff}
C {lab_pin.sym} 2320 -560 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MNvbon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2320 -430 0 0 {name=l137 sig_type=std_logic lab=vbon}
C {lab_pin.sym} 2320 -370 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -400 0 0 {name=l139 sig_type=std_logic lab=vboff}
C {lab_pin.sym} 2320 -400 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -1200 0 0 {name=MP1vaon l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2740 -1230 0 0 {name=l141 sig_type=std_logic lab=vaon_stack}
C {lab_pin.sym} 2740 -1170 0 0 {name=l142 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 2700 -1200 0 0 {name=l143 sig_type=std_logic lab=vrefoff}
C {lab_pin.sym} 2740 -1200 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -1040 0 0 {name=MP2vaon l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2740 -1070 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 -1010 0 0 {name=l146 sig_type=std_logic lab=vaon_stack}
C {lab_pin.sym} 2700 -1040 0 0 {name=l147 sig_type=std_logic lab=vbon}
C {lab_pin.sym} 2740 -1040 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -880 0 0 {name=MN1vaon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2740 -910 0 0 {name=l149 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 2740 -850 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 -880 0 0 {name=l151 sig_type=std_logic lab=vrefoff}
C {lab_pin.sym} 2740 -880 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -720 0 0 {name=MN2vaon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2740 -750 0 0 {name=l153 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 2740 -690 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 -720 0 0 {name=l155 sig_type=std_logic lab=vbon}
C {lab_pin.sym} 2740 -720 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -560 0 0 {name=MPvaoff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2740 -590 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 -530 0 0 {name=l158 sig_type=std_logic lab=vaoff}
C {lab_pin.sym} 2700 -560 0 0 {name=l159 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 2740 -560 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -400 0 0 {name=MNvaoff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2740 -430 0 0 {name=l161 sig_type=std_logic lab=vaoff}
C {lab_pin.sym} 2740 -370 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 -400 0 0 {name=l163 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 2740 -400 0 0 {name=l164 sig_type=std_logic lab=vss}
T {top plate switches, minimum size and equal, so that injection mostly cancels over an event} 3200 -1260 0 0 0.2 0.2 {}
T {lref, the length of the reference NMOS, is longer in bits 0 and 1 so that it takes back the charge that the sum switch leaves on sum} 3200 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -1200 0 0 {name=MNtopref l=\{lref\} w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3160 -1230 0 0 {name=l165 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3160 -1170 0 0 {name=l166 sig_type=std_logic lab=top}
C {lab_pin.sym} 3120 -1200 0 0 {name=l167 sig_type=std_logic lab=vrefon}
C {lab_pin.sym} 3160 -1200 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -1040 0 0 {name=MPtopref l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3160 -1070 0 0 {name=l169 sig_type=std_logic lab=top}
C {lab_pin.sym} 3160 -1010 0 0 {name=l170 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3120 -1040 0 0 {name=l171 sig_type=std_logic lab=vrefoff}
C {lab_pin.sym} 3160 -1040 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -880 0 0 {name=MNtopsum l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3160 -910 0 0 {name=l173 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3160 -850 0 0 {name=l174 sig_type=std_logic lab=top}
C {lab_pin.sym} 3120 -880 0 0 {name=l175 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 3160 -880 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -720 0 0 {name=MPtopsum l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 3160 -750 0 0 {name=l177 sig_type=std_logic lab=top}
C {lab_pin.sym} 3160 -690 0 0 {name=l178 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3120 -720 0 0 {name=l179 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 3160 -720 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {bottom plate switches, wider since their injection never reaches sum} 3620 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -1200 0 0 {name=MNbota l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3580 -1230 0 0 {name=l181 sig_type=std_logic lab=va}
C {lab_pin.sym} 3580 -1170 0 0 {name=l182 sig_type=std_logic lab=bot}
C {lab_pin.sym} 3540 -1200 0 0 {name=l183 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 3580 -1200 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -1040 0 0 {name=MPbota l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3580 -1070 0 0 {name=l185 sig_type=std_logic lab=bot}
C {lab_pin.sym} 3580 -1010 0 0 {name=l186 sig_type=std_logic lab=va}
C {lab_pin.sym} 3540 -1040 0 0 {name=l187 sig_type=std_logic lab=vaoff}
C {lab_pin.sym} 3580 -1040 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -880 0 0 {name=MNbotb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3580 -910 0 0 {name=l189 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3580 -850 0 0 {name=l190 sig_type=std_logic lab=bot}
C {lab_pin.sym} 3540 -880 0 0 {name=l191 sig_type=std_logic lab=vbon}
C {lab_pin.sym} 3580 -880 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -720 0 0 {name=MPbotb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3580 -750 0 0 {name=l193 sig_type=std_logic lab=bot}
C {lab_pin.sym} 3580 -690 0 0 {name=l194 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3540 -720 0 0 {name=l195 sig_type=std_logic lab=vboff}
C {lab_pin.sym} 3580 -720 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {switch gate lines to the array} 4040 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3980 -1200 0 0 {name=CWvrefon model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3980 -1230 0 0 {name=l197 sig_type=std_logic lab=vrefon}
C {lab_pin.sym} 3980 -1170 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3980 -1040 0 0 {name=CWvrefoff model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3980 -1070 0 0 {name=l199 sig_type=std_logic lab=vrefoff}
C {lab_pin.sym} 3980 -1010 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3980 -880 0 0 {name=CWsumon model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3980 -910 0 0 {name=l201 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 3980 -850 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3980 -720 0 0 {name=CWsumoff model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3980 -750 0 0 {name=l203 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 3980 -690 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3980 -560 0 0 {name=CWvaon model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3980 -590 0 0 {name=l205 sig_type=std_logic lab=vaon}
C {lab_pin.sym} 3980 -530 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3980 -400 0 0 {name=CWvaoff model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3980 -430 0 0 {name=l207 sig_type=std_logic lab=vaoff}
C {lab_pin.sym} 3980 -370 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3980 -240 0 0 {name=CWvbon model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3980 -270 0 0 {name=l209 sig_type=std_logic lab=vbon}
C {lab_pin.sym} 3980 -210 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3980 -80 0 0 {name=CWvboff model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3980 -110 0 0 {name=l211 sig_type=std_logic lab=vboff}
C {lab_pin.sym} 3980 -50 0 0 {name=l212 sig_type=std_logic lab=vss}
