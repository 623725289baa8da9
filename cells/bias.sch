v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -270 0 0 {name=p2 lab=nb}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vreset}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 -30 2 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {diode at 100 nA, every mirror copies this size} 40 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MC[3:0] l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -230 2 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 20 -170 2 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -200 2 0 {name=l12 sig_type=std_logic lab=vss}
T {cascode, the op-amp's input device at the same current density, so x sits at the level of its tail} 40 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -230 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -170 2 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 -200 2 0 {name=l16 sig_type=std_logic lab=vss}
T {follower from ibias down to nb} 440 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 -30 2 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 30 2 0 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {level shift, gate on vss, so its drop grows where y is low (fast and hot)} 440 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MS l=2u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76p ad=4.76p ps=28.68u pd=28.68u}
C {lab_pin.sym} 420 170 2 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 230 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 2 0 {name=l24 sig_type=std_logic lab=vss}
T {sink of the follower, a diode of 1.4 units (about 140 nA), wide enough for the phase margin of the loop} 440 235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 2 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 30 2 0 {name=l26 sig_type=std_logic lab=vss}
T {dominant pole of the loop through nb, about 1.4 pF against the 5 pF on nb} 840 35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 170 2 0 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 800 230 2 0 {name=l28 sig_type=std_logic lab=vss}
T {wire loads} 840 235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 170 2 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 1000 230 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 170 2 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1200 230 2 0 {name=l32 sig_type=std_logic lab=vss}
C {code_shown.sym} 0 400 0 0 {name=s1 only_toplevel=false value=".nodeset v(nb)=0.15"}
T {start guess for nb, without which the column's operating point at ss, 0 C and 1.32 V failed in gmin and source stepping} 0 460 0 0 0.2 0.2 {}
