v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -270 0 0 {name=p2 lab=nb}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 -30 2 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {diode at 100 nA, every mirror copies this size} 40 35 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RF w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 2 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -300 30 2 0 {name=l10 sig_type=std_logic lab=nb}
T {gate filter, about 21 kohm} -260 35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CD model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 2 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 30 2 0 {name=l12 sig_type=std_logic lab=vss}
T {decoupling, about 0.94 pF} 340 35 0 0 0.2 0.2 {}
