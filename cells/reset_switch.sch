v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -1200 0 0 {name=p1 lab=rst}
C {iopin.sym} -300 -1160 0 0 {name=p2 lab=a}
C {iopin.sym} -300 -1120 0 0 {name=p3 lab=b}
C {iopin.sym} -300 -1080 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -1040 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1200 0 0 {name=MPr1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -1230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1170 0 0 {name=l2 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 -1200 0 0 {name=l3 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {rst buffer} 260 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1040 0 0 {name=MNr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -1070 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 -1010 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -1040 0 0 {name=l7 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 -1040 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -880 0 0 {name=MPr2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -910 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -850 0 0 {name=l10 sig_type=std_logic lab=rstp}
C {lab_pin.sym} 180 -880 0 0 {name=l11 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 -880 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -720 0 0 {name=MNr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 -750 0 0 {name=l13 sig_type=std_logic lab=rstp}
C {lab_pin.sym} 220 -690 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -720 0 0 {name=l15 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 -720 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=MNsw l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 220 -590 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -530 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 -560 0 0 {name=l19 sig_type=std_logic lab=rstp}
C {lab_pin.sym} 220 -560 0 0 {name=l20 sig_type=std_logic lab=vss}
T {switch, NMOS 0.8 of the PMOS so their injection cancels} 260 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPsw l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -430 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 -370 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 -400 0 0 {name=l23 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 200 -240 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 -210 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire load} 260 -200 0 0 0.2 0.2 {}
