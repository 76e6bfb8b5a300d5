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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=nbias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=avdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=avss dir=inout}
T {@symname} -55 -45 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {inp} -75 -27 0 0 0.15 0.15 {}
T {inn} -75 13 0 0 0.15 0.15 {}
T {outp} 75 -27 0 1 0.15 0.15 {}
T {outn} 75 13 0 1 0.15 0.15 {}
T {nbias} -75 53 0 0 0.15 0.15 {}
T {avdd} 5 -75 0 0 0.15 0.15 {}
T {avss} 5 60 0 0 0.15 0.15 {}
