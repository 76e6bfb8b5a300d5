v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-SOURCE PAIR AND LOADS} 260 -560 0 0 0.3 0.3 {}
T {TAIL} 360 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -440 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 40 -400 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 -360 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 40 -320 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} 40 -280 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} 40 -240 0 0 {name=p7 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 320 -460 0 0 {name=R1 W=0.69 L=54.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -490 2 1 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 320 -430 2 1 {name=l2 lab=outn}
C {devices/lab_pin.sym} 300 -460 0 0 {name=l3 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 520 -460 0 0 {name=R2 W=0.69 L=54.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -490 2 1 {name=l4 lab=avdd}
C {devices/lab_pin.sym} 520 -430 2 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l6 lab=avss}
T {25.8 k, sets latch common mode
from this stage's own tail; 0.69 um wide
keeps the latch input node light} 560 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M1 L=0.75 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 2 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 320 -270 2 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 320 -300 2 1 {name=l10 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M2 L=0.75 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 2 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 520 -270 2 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 520 -300 2 1 {name=l14 lab=avss}
T {regular Vt matches better than lvt;
3 um2 each, small load on the preamp} 560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=Mt L=1 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 2 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 420 -150 2 1 {name=l17 lab=avss}
C {devices/lab_pin.sym} 420 -180 2 1 {name=l18 lab=avss}
T {3 x bias diode, 30 uA} 440 -200 0 0 0.2 0.2 {}
