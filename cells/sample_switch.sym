v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=vin dir=inout}
L 4 80 0 60 0 {}
T {vin} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=top dir=inout}
L 4 80 20 60 20 {}
T {top} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trk dir=in}
L 4 -80 0 -60 0 {}
T {trk} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trk_b dir=in}
L 4 -80 20 -60 20 {}
T {trk_b} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=boot dir=in}
L 4 -80 40 -60 40 {}
T {boot} -55 34 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=avdd dir=inout}
L 4 80 40 60 40 {}
T {avdd} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=avss dir=inout}
L 4 80 60 60 60 {}
T {avss} 55 54 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
