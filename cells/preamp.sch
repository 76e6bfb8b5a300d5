v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT SWITCHES} 160 -720 0 0 0.3 0.3 {}
T {DIFFERENTIAL PAIR AND LOADS} 660 -720 0 0 0.3 0.3 {}
T {BIAS} 760 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -640 0 0 {name=p1 lab=topp}
C {devices/ipin.sym} 40 -600 0 0 {name=p2 lab=topn}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=sh}
C {devices/ipin.sym} 40 -520 0 0 {name=p4 lab=sh_b}
C {devices/ipin.sym} 40 -480 0 0 {name=p5 lab=cn}
C {devices/ipin.sym} 40 -440 0 0 {name=p6 lab=cn_b}
C {devices/opin.sym} 40 -400 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 40 -360 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} 40 -320 0 0 {name=p9 lab=ibias}
C {devices/opin.sym} 40 -280 0 0 {name=p10 lab=nbias}
C {devices/iopin.sym} 40 -240 0 0 {name=p11 lab=avdd}
C {devices/iopin.sym} 40 -200 0 0 {name=p12 lab=avss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -600 0 0 {name=Mcnp L=0.5 W=4 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 2 1 {name=l1 lab=gp}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 lab=cn}
C {devices/lab_pin.sym} 220 -570 2 1 {name=l3 lab=topp}
C {devices/lab_pin.sym} 220 -600 2 1 {name=l4 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=Mcpp L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 2 1 {name=l5 lab=topp}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l6 lab=cn_b}
C {devices/lab_pin.sym} 420 -570 2 1 {name=l7 lab=gp}
C {devices/lab_pin.sym} 420 -600 2 1 {name=l8 lab=avdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -450 0 0 {name=Mcnn L=0.5 W=4 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 2 1 {name=l9 lab=gn}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l10 lab=cn}
C {devices/lab_pin.sym} 220 -420 2 1 {name=l11 lab=topn}
C {devices/lab_pin.sym} 220 -450 2 1 {name=l12 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=Mcpn L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 2 1 {name=l13 lab=topn}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l14 lab=cn_b}
C {devices/lab_pin.sym} 420 -420 2 1 {name=l15 lab=gn}
C {devices/lab_pin.sym} 420 -450 2 1 {name=l16 lab=avdd}
T {connect, native for 0.9 V at ss_cold} 120 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -300 0 0 {name=Msn L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 2 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l18 lab=sh}
C {devices/lab_pin.sym} 220 -270 2 1 {name=l19 lab=gn}
C {devices/lab_pin.sym} 220 -300 2 1 {name=l20 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=Msp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 2 1 {name=l21 lab=gp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 lab=sh_b}
C {devices/lab_pin.sym} 420 -270 2 1 {name=l23 lab=gn}
C {devices/lab_pin.sym} 420 -300 2 1 {name=l24 lab=avdd}
T {short, small: carries no signal} 120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -600 0 0 {name=R1 W=1.41 L=56.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -630 2 1 {name=l25 lab=avdd}
C {devices/lab_pin.sym} 720 -570 2 1 {name=l26 lab=outn}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l27 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 920 -600 0 0 {name=R2 W=1.41 L=56.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -630 2 1 {name=l28 lab=avdd}
C {devices/lab_pin.sym} 920 -570 2 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l30 lab=avss}
T {13 k, 0.37 V drop; 1.41 um wide for matching} 960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=M1 L=2.25 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 2 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l32 lab=gp}
C {devices/lab_pin.sym} 720 -370 2 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 720 -400 2 1 {name=l34 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=M2 L=2.25 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 2 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l36 lab=gn}
C {devices/lab_pin.sym} 920 -370 2 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 920 -400 2 1 {name=l38 lab=avss}
T {108 um2 each for offset; a wider pair
gains more but misses tau at ss_hot} 960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=Mt L=1 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 2 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l40 lab=nbias}
C {devices/lab_pin.sym} 820 -220 2 1 {name=l41 lab=avss}
C {devices/lab_pin.sym} 820 -250 2 1 {name=l42 lab=avss}
T {6 x diode, 60 uA} 840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=Mb L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 2 1 {name=l43 lab=ibias}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 1020 -220 2 1 {name=l45 lab=avss}
C {devices/lab_pin.sym} 1020 -250 2 1 {name=l46 lab=avss}
T {diode, takes the 10 uA} 1040 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -250 0 0 {name=Rb W=0.69 L=2.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -280 2 1 {name=l47 lab=ibias}
C {devices/lab_pin.sym} 1200 -220 2 1 {name=l48 lab=nbias}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l49 lab=avss}
T {Closes the diode loop without DC current,
so ibias and nbias stay separate ports.} 1240 -270 0 0 0.2 0.2 {}
