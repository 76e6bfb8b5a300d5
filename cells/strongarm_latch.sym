v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=avdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=avss dir=inout}
T {@symname} -60 -60 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {clk} -75 -47 0 0 0.15 0.15 {}
T {inp} -75 -7 0 0 0.15 0.15 {}
T {inn} -75 13 0 0 0.15 0.15 {}
T {outp} 75 -27 0 1 0.15 0.15 {}
T {outn} 75 13 0 1 0.15 0.15 {}
T {avdd} 5 -75 0 0 0.15 0.15 {}
T {avss} 5 60 0 0 0.15 0.15 {}
