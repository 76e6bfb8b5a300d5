v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=topp dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=topn dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sh dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sh_b dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=cn_b dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=in}
B 5 97.5 57.5 102.5 62.5 {name=nbias dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=avdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=avss dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
T {topp} -75 -127 0 0 0.15 0.15 {}
T {topn} -75 -107 0 0 0.15 0.15 {}
T {sh} -75 -67 0 0 0.15 0.15 {}
T {sh_b} -75 -47 0 0 0.15 0.15 {}
T {cn} -75 -27 0 0 0.15 0.15 {}
T {cn_b} -75 -7 0 0 0.15 0.15 {}
T {outp} 75 -47 0 1 0.15 0.15 {}
T {outn} 75 -27 0 1 0.15 0.15 {}
T {ibias} -75 53 0 0 0.15 0.15 {}
T {nbias} 75 53 0 1 0.15 0.15 {}
T {avdd} 5 -135 0 0 0.15 0.15 {}
T {avss} 5 120 0 0 0.15 0.15 {}
