v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=trim4 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=trim3 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=trim2 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=trim1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=trim0 dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=la dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=lb dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=nb dir=in}
B 5 77.5 27.5 82.5 32.5 {name=cal dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 4 -80 -50 -60 -50 {}
T {trim4} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {trim3} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {trim2} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {trim1} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {trim0} -55 24 0 0 0.2 0.2 {}
L 4 60 -50 80 -50 {}
T {la} 55 -56 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {lb} 55 -36 0 1 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {nb} -55 44 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {vdd} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {vss} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {cal} 55 24 0 1 0.2 0.2 {}
T {@symname} -30 -90 0 0 0.25 0.25 {}
T {@name} -30 75 0 0 0.2 0.2 {}
