v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 300 {}
L 4 80 300 -80 300 {}
L 4 -80 300 -80 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=top dir=inout}
L 4 100 0 80 0 {}
T {top} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vrefp dir=inout}
L 4 100 20 80 20 {}
T {vrefp} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vrefn dir=inout}
L 4 100 40 80 40 {}
T {vrefn} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=avdd dir=inout}
L 4 100 80 80 80 {}
T {avdd} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=avss dir=inout}
L 4 100 100 80 100 {}
T {avss} 75 94 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rp6 dir=in}
L 4 -100 0 -80 0 {}
T {rp6} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rp5 dir=in}
L 4 -100 20 -80 20 {}
T {rp5} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rp4 dir=in}
L 4 -100 40 -80 40 {}
T {rp4} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rp3 dir=in}
L 4 -100 60 -80 60 {}
T {rp3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=rp2 dir=in}
L 4 -100 80 -80 80 {}
T {rp2} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=rp1 dir=in}
L 4 -100 100 -80 100 {}
T {rp1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=rp0 dir=in}
L 4 -100 120 -80 120 {}
T {rp0} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=rn6 dir=in}
L 4 -100 160 -80 160 {}
T {rn6} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=rn5 dir=in}
L 4 -100 180 -80 180 {}
T {rn5} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=rn4 dir=in}
L 4 -100 200 -80 200 {}
T {rn4} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=rn3 dir=in}
L 4 -100 220 -80 220 {}
T {rn3} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=rn2 dir=in}
L 4 -100 240 -80 240 {}
T {rn2} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=rn1 dir=in}
L 4 -100 260 -80 260 {}
T {rn1} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=rn0 dir=in}
L 4 -100 280 -80 280 {}
T {rn0} -75 274 0 0 0.2 0.2 {}
T {@symname} 0 310 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {Written by cells/cdac.py. Edit the script and run it again, never this file.} -80 330 0 0 0.1 0.1 {layer=13}
