v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=leak dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=sum dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=out dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vreset dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
T {leak} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {sum} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {out} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {vreset} -55 34 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {vdd} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
T {@symname} -30 -60 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
