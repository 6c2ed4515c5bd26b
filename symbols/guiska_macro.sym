v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 100 -120 100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 120 80 140 80 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vdd dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=din dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pol dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=trim0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=trim1 dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=outp dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=outn dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=lp dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=ln dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=ct dir=inout}
T {vdd} -115 -106 0 0 0.2 0.2 {}
T {vss} -115 94 0 0 0.2 0.2 {}
T {din} -115 -66 0 0 0.2 0.2 {}
T {pol} -115 -26 0 0 0.2 0.2 {}
T {trim0} -115 14 0 0 0.2 0.2 {}
T {trim1} -115 54 0 0 0.2 0.2 {}
T {outp} 115 -86 0 1 0.2 0.2 {}
T {outn} 115 -46 0 1 0.2 0.2 {}
T {lp} 115 -6 0 1 0.2 0.2 {}
T {ln} 115 34 0 1 0.2 0.2 {}
T {ct} 115 74 0 1 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} -40 125 0 0 0.2 0.2 {}
