v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname lref=@lref"
template="name=x1 lref=0.13u"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 260 60 260 {}
L 4 -60 -20 -60 260 {}
L 4 60 -20 60 260 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=w dir=in}
L 4 -80 0 -60 0 {}
T {w} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=acceptb dir=in}
L 4 -80 20 -60 20 {}
T {acceptb} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=hold dir=in}
L 4 -80 40 -60 40 {}
T {hold} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=load dir=in}
L 4 -80 60 -60 60 {}
T {load} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=lock dir=in}
L 4 -80 80 -60 80 {}
T {lock} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=sum dir=inout}
L 4 -80 100 -60 100 {}
T {sum} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vref dir=inout}
L 4 -80 120 -60 120 {}
T {vref} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=va dir=inout}
L 4 -80 140 -60 140 {}
T {va} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vb dir=inout}
L 4 -80 160 -60 160 {}
T {vb} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=top dir=inout}
L 4 -80 180 -60 180 {}
T {top} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=bot dir=inout}
L 4 -80 200 -60 200 {}
T {bot} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=vdd dir=inout}
L 4 -80 220 -60 220 {}
T {vdd} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vss dir=inout}
L 4 -80 240 -60 240 {}
T {vss} -55 234 0 0 0.2 0.2 {}
T {@symname} 0 265 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {lref=@lref} 0 -60 0 0 0.2 0.2 {hcenter=true}
