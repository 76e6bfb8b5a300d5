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
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trk_in dir=in}
L 4 -80 0 -60 0 {}
T {trk_in} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=trk dir=out}
L 4 80 0 60 0 {}
T {trk} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=trk_b dir=out}
L 4 80 20 60 20 {}
T {trk_b} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=sh dir=out}
L 4 80 40 60 40 {}
T {sh} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=sh_b dir=out}
L 4 80 60 60 60 {}
T {sh_b} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=cn dir=out}
L 4 80 80 60 80 {}
T {cn} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=cn_b dir=out}
L 4 80 100 60 100 {}
T {cn_b} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=avdd dir=inout}
L 4 80 120 60 120 {}
T {avdd} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=avss dir=inout}
L 4 80 140 60 140 {}
T {avss} 55 134 0 1 0.2 0.2 {}
T {@symname} 0 185 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
