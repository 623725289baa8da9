v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -540 0 0 {name=p3 lab=out}
C {iopin.sym} -700 -510 0 0 {name=p4 lab=la}
C {iopin.sym} -700 -480 0 0 {name=p5 lab=lb}
C {ipin.sym} -700 -450 0 0 {name=p6 lab=nb}
C {iopin.sym} -700 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -700 -390 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M3[3:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -180 -330 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l10 sig_type=std_logic lab=la}
C {lab_pin.sym} -180 -270 2 0 {name=l11 sig_type=std_logic lab=la}
C {lab_pin.sym} -180 -300 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirror diode, same density as M6} -160 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M4[3:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -330 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=la}
C {lab_pin.sym} 220 -270 2 0 {name=l15 sig_type=std_logic lab=lb}
C {lab_pin.sym} 220 -300 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {mirror output, as M3} 240 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1[3:0] l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -180 -30 2 0 {name=l17 sig_type=std_logic lab=la}
C {lab_pin.sym} -220 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 30 2 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {input, quad of 4 units of 16 um2, weak inversion} -160 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2[3:0] l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 -30 2 0 {name=l21 sig_type=std_logic lab=lb}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 2 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {input, as M1} 240 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5[1:0] l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 270 2 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 330 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 2 0 {name=l28 sig_type=std_logic lab=vss}
T {tail, 2 copies of the bias diode} 40 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M6 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 720 -330 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l30 sig_type=std_logic lab=lb}
C {lab_pin.sym} 720 -270 2 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 -300 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {second stage, L 2u for gm and small gate} 740 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M8[9:0] l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 720 70 2 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 100 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 130 2 0 {name=l35 sig_type=std_logic lab=sx}
C {lab_pin.sym} 720 100 2 0 {name=l36 sig_type=std_logic lab=vss}
T {sink top, self-cascode for gain} 740 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M7[4:0] l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 720 270 2 0 {name=l37 sig_type=std_logic lab=sx}
C {lab_pin.sym} 680 300 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 330 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 300 2 0 {name=l40 sig_type=std_logic lab=vss}
T {sink bottom, 5 diode copies} 740 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 100 0 0 {name=CC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 70 2 0 {name=l43 sig_type=std_logic lab=cz}
C {lab_pin.sym} 450 130 2 0 {name=l44 sig_type=std_logic lab=out}
T {Cc 0.5 pF, bottom plate on out} 490 135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RZ0 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 2 0 {name=lz0a sig_type=std_logic lab=lb}
C {lab_pin.sym} 400 -70 2 0 {name=lz0b sig_type=std_logic lab=rz1}
C {sg13g2_pr/rppd.sym} 460 -100 0 0 {name=RZ1 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -130 2 0 {name=lz1a sig_type=std_logic lab=rz1}
C {lab_pin.sym} 460 -70 2 0 {name=lz1b sig_type=std_logic lab=rz2}
C {sg13g2_pr/rppd.sym} 520 -100 0 0 {name=RZ2 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -130 2 0 {name=lz2a sig_type=std_logic lab=rz2}
C {lab_pin.sym} 520 -70 2 0 {name=lz2b sig_type=std_logic lab=rz3}
C {sg13g2_pr/rppd.sym} 580 -100 0 0 {name=RZ3 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -130 2 0 {name=lz3a sig_type=std_logic lab=rz3}
C {lab_pin.sym} 580 -70 2 0 {name=lz3b sig_type=std_logic lab=rz4}
C {sg13g2_pr/rppd.sym} 640 -100 0 0 {name=RZ4 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -130 2 0 {name=lz4a sig_type=std_logic lab=rz4}
C {lab_pin.sym} 640 -70 2 0 {name=lz4b sig_type=std_logic lab=rz5}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RZ5 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 2 0 {name=lz5a sig_type=std_logic lab=rz5}
C {lab_pin.sym} 700 -70 2 0 {name=lz5b sig_type=std_logic lab=rz6}
C {sg13g2_pr/rppd.sym} 760 -100 0 0 {name=RZ6 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -130 2 0 {name=lz6a sig_type=std_logic lab=rz6}
C {lab_pin.sym} 760 -70 2 0 {name=lz6b sig_type=std_logic lab=rz7}
C {sg13g2_pr/rppd.sym} 820 -100 0 0 {name=RZ7 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -130 2 0 {name=lz7a sig_type=std_logic lab=rz7}
C {lab_pin.sym} 820 -70 2 0 {name=lz7b sig_type=std_logic lab=rz8}
C {sg13g2_pr/rppd.sym} 880 -100 0 0 {name=RZ8 w=0.5e-6 l=57.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -130 2 0 {name=lz8a sig_type=std_logic lab=rz8}
C {lab_pin.sym} 880 -70 2 0 {name=lz8b sig_type=std_logic lab=cz}
T {nulling resistor, nine straight segments in series, about 268 kohm} 400 -40 0 0 0.2 0.2 {}
