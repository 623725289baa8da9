v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -1200 0 0 {name=p1 lab=leak}
C {iopin.sym} -300 -1160 0 0 {name=p2 lab=sum}
C {iopin.sym} -300 -1120 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -1080 0 0 {name=p4 lab=vreset}
C {iopin.sym} -300 -1040 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -1000 0 0 {name=p6 lab=vss}
T {input buffer} 260 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1200 0 0 {name=MPleakb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -1230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1170 0 0 {name=l2 sig_type=std_logic lab=leakb}
C {lab_pin.sym} 180 -1200 0 0 {name=l3 sig_type=std_logic lab=leak}
C {lab_pin.sym} 220 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1040 0 0 {name=MNleakb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -1070 0 0 {name=l5 sig_type=std_logic lab=leakb}
C {lab_pin.sym} 220 -1010 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -1040 0 0 {name=l7 sig_type=std_logic lab=leak}
C {lab_pin.sym} 220 -1040 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -880 0 0 {name=MPactive l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -910 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -850 0 0 {name=l10 sig_type=std_logic lab=active}
C {lab_pin.sym} 180 -880 0 0 {name=l11 sig_type=std_logic lab=leakb}
C {lab_pin.sym} 220 -880 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -720 0 0 {name=MNactive l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -750 0 0 {name=l13 sig_type=std_logic lab=active}
C {lab_pin.sym} 220 -690 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -720 0 0 {name=l15 sig_type=std_logic lab=leakb}
C {lab_pin.sym} 220 -720 0 0 {name=l16 sig_type=std_logic lab=vss}
T {S3 and S4 close only after active falls and S2 has opened} 680 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -1200 0 0 {name=MP1rest l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -1230 0 0 {name=l17 sig_type=std_logic lab=rest_stack}
C {lab_pin.sym} 640 -1170 0 0 {name=l18 sig_type=std_logic lab=rest}
C {lab_pin.sym} 600 -1200 0 0 {name=l19 sig_type=std_logic lab=active}
C {lab_pin.sym} 640 -1200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -1040 0 0 {name=MP2rest l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -1070 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -1010 0 0 {name=l22 sig_type=std_logic lab=rest_stack}
C {lab_pin.sym} 600 -1040 0 0 {name=l23 sig_type=std_logic lab=outon}
C {lab_pin.sym} 640 -1040 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -880 0 0 {name=MN1rest l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 640 -910 0 0 {name=l25 sig_type=std_logic lab=rest}
C {lab_pin.sym} 640 -850 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -880 0 0 {name=l27 sig_type=std_logic lab=active}
C {lab_pin.sym} 640 -880 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -720 0 0 {name=MN2rest l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 640 -750 0 0 {name=l29 sig_type=std_logic lab=rest}
C {lab_pin.sym} 640 -690 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -720 0 0 {name=l31 sig_type=std_logic lab=outon}
C {lab_pin.sym} 640 -720 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 0 {name=MPrestb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -590 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -530 0 0 {name=l34 sig_type=std_logic lab=restb}
C {lab_pin.sym} 600 -560 0 0 {name=l35 sig_type=std_logic lab=rest}
C {lab_pin.sym} 640 -560 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -400 0 0 {name=MNrestb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 640 -430 0 0 {name=l37 sig_type=std_logic lab=restb}
C {lab_pin.sym} 640 -370 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -400 0 0 {name=l39 sig_type=std_logic lab=rest}
C {lab_pin.sym} 640 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {S1 closes after S3 and S4 open, and opens before S2 so that its injection sees sum alone and not out} 1100 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -1200 0 0 {name=MP1sumoff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 -1230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -1170 0 0 {name=l42 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1020 -1200 0 0 {name=l43 sig_type=std_logic lab=active}
C {lab_pin.sym} 1060 -1200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -1040 0 0 {name=MP2sumoff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 -1070 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -1010 0 0 {name=l46 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1020 -1040 0 0 {name=l47 sig_type=std_logic lab=restb}
C {lab_pin.sym} 1060 -1040 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -880 0 0 {name=MN1sumoff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 -910 0 0 {name=l49 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1060 -850 0 0 {name=l50 sig_type=std_logic lab=sumoff_stack}
C {lab_pin.sym} 1020 -880 0 0 {name=l51 sig_type=std_logic lab=active}
C {lab_pin.sym} 1060 -880 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -720 0 0 {name=MN2sumoff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 -750 0 0 {name=l53 sig_type=std_logic lab=sumoff_stack}
C {lab_pin.sym} 1060 -690 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -720 0 0 {name=l55 sig_type=std_logic lab=restb}
C {lab_pin.sym} 1060 -720 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -560 0 0 {name=MPsumon l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 -590 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -530 0 0 {name=l58 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1020 -560 0 0 {name=l59 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1060 -560 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MNsumon l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 -430 0 0 {name=l61 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1060 -370 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=l63 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1060 -400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {S2 follows S1 both ways} 1100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -240 0 0 {name=MPoutoff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 -270 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -210 0 0 {name=l66 sig_type=std_logic lab=outoff}
C {lab_pin.sym} 1020 -240 0 0 {name=l67 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1060 -240 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -80 0 0 {name=MNoutoff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 -110 0 0 {name=l69 sig_type=std_logic lab=outoff}
C {lab_pin.sym} 1060 -50 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -80 0 0 {name=l71 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1060 -80 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 80 0 0 {name=MPouton l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 50 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 110 0 0 {name=l74 sig_type=std_logic lab=outon}
C {lab_pin.sym} 1020 80 0 0 {name=l75 sig_type=std_logic lab=outoff}
C {lab_pin.sym} 1060 80 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=MNouton l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 210 0 0 {name=l77 sig_type=std_logic lab=outon}
C {lab_pin.sym} 1060 270 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 0 {name=l79 sig_type=std_logic lab=outoff}
C {lab_pin.sym} 1060 240 0 0 {name=l80 sig_type=std_logic lab=vss}
T {plate switches, minimum size} 1520 -1260 0 0 0.2 0.2 {}
T {S1 and S3 are single NMOS devices, which conduct near 0.6 V at every corner, because a PMOS would add the leakage of its well junction to sum} 1520 -1320 0 0 0.2 0.2 {}
T {S3 equals S1, so that the charge it leaves on the top plate as it opens takes back what S1 leaves on sum} 1520 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -1200 0 0 {name=MNtopsum l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1480 -1230 0 0 {name=l81 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1480 -1170 0 0 {name=l82 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 -1200 0 0 {name=l83 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1480 -1200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -880 0 0 {name=MNtopref l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1480 -910 0 0 {name=l89 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 1480 -850 0 0 {name=l90 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 -880 0 0 {name=l91 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1480 -880 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -560 0 0 {name=MNbotout l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1480 -590 0 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 -530 0 0 {name=l98 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1440 -560 0 0 {name=l99 sig_type=std_logic lab=outon}
C {lab_pin.sym} 1480 -560 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -400 0 0 {name=MPbotout l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1480 -430 0 0 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 -370 0 0 {name=l102 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1440 -400 0 0 {name=l103 sig_type=std_logic lab=outoff}
C {lab_pin.sym} 1480 -400 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -240 0 0 {name=MNbotref l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1480 -270 0 0 {name=l105 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 1480 -210 0 0 {name=l106 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1440 -240 0 0 {name=l107 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1480 -240 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -80 0 0 {name=MPbotref l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1480 -110 0 0 {name=l109 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 1480 -50 0 0 {name=l110 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1440 -80 0 0 {name=l111 sig_type=std_logic lab=restb}
C {lab_pin.sym} 1480 -80 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {Cl, one unit of Cint} 1940 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 -1200 0 0 {name=Cl model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -1230 2 0 {name=l113 sig_type=std_logic lab=top}
C {lab_pin.sym} 1880 -1170 2 0 {name=l114 sig_type=std_logic lab=bot}
T {wire loads} 1940 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 -1040 0 0 {name=CWtop model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1880 -1070 2 0 {name=l115 sig_type=std_logic lab=top}
C {lab_pin.sym} 1880 -1010 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 -880 0 0 {name=CWbot model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1880 -910 2 0 {name=l117 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1880 -850 2 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 -720 0 0 {name=CWsum model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1880 -750 2 0 {name=l119 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1880 -690 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 -560 0 0 {name=CWsumon model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 -590 2 0 {name=l121 sig_type=std_logic lab=sumon}
C {lab_pin.sym} 1880 -530 2 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 -400 0 0 {name=CWsumoff model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 -430 2 0 {name=l123 sig_type=std_logic lab=sumoff}
C {lab_pin.sym} 1880 -370 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 -240 0 0 {name=CWrest model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1880 -270 2 0 {name=l125 sig_type=std_logic lab=rest}
C {lab_pin.sym} 1880 -210 2 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 -80 0 0 {name=CWrestb model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1880 -110 2 0 {name=l127 sig_type=std_logic lab=restb}
C {lab_pin.sym} 1880 -50 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 80 0 0 {name=CWouton model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 50 2 0 {name=l129 sig_type=std_logic lab=outon}
C {lab_pin.sym} 1880 110 2 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 240 0 0 {name=CWoutoff model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 210 2 0 {name=l131 sig_type=std_logic lab=outoff}
C {lab_pin.sym} 1880 270 2 0 {name=l132 sig_type=std_logic lab=vss}
