v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK BUFFER} 40 -760 0 0 0.3 0.3 {}
T {STRONGARM} 420 -760 0 0 0.3 0.3 {}
T {OUTPUT LATCH} 1000 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -160 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 40 -120 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 40 -80 0 0 {name=p3 lab=inn}
C {devices/opin.sym} 40 -40 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 40 0 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} 40 40 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} 40 80 0 0 {name=p7 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -660 0 0 {name=Mck1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -690 2 1 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 80 -660 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 120 -630 2 1 {name=l3 lab=clk_b}
C {devices/lab_pin.sym} 120 -660 2 1 {name=l4 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -560 0 0 {name=Mck1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 2 1 {name=l5 lab=clk_b}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 120 -530 2 1 {name=l7 lab=avss}
C {devices/lab_pin.sym} 120 -560 2 1 {name=l8 lab=avss}
T {minimum: small load on the clk line} 40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -660 0 0 {name=Mck2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -690 2 1 {name=l9 lab=avdd}
C {devices/lab_pin.sym} 240 -660 0 0 {name=l10 lab=clk_b}
C {devices/lab_pin.sym} 280 -630 2 1 {name=l11 lab=clk_i}
C {devices/lab_pin.sym} 280 -660 2 1 {name=l12 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 -560 0 0 {name=Mck2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -590 2 1 {name=l13 lab=clk_i}
C {devices/lab_pin.sym} 240 -560 0 0 {name=l14 lab=clk_b}
C {devices/lab_pin.sym} 280 -530 2 1 {name=l15 lab=avss}
C {devices/lab_pin.sym} 280 -560 2 1 {name=l16 lab=avss}
T {drives tail and reset gates} 200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -660 0 0 {name=Mr1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -690 2 1 {name=l17 lab=avdd}
C {devices/lab_pin.sym} 420 -660 0 0 {name=l18 lab=clk_i}
C {devices/lab_pin.sym} 460 -630 2 1 {name=l19 lab=xp}
C {devices/lab_pin.sym} 460 -660 2 1 {name=l20 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 -660 0 0 {name=Mxp1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -690 2 1 {name=l21 lab=avdd}
C {devices/lab_pin.sym} 520 -660 0 0 {name=l22 lab=xn}
C {devices/lab_pin.sym} 560 -630 2 1 {name=l23 lab=xp}
C {devices/lab_pin.sym} 560 -660 2 1 {name=l24 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -660 0 0 {name=Mxp2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -690 2 1 {name=l25 lab=avdd}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l26 lab=xp}
C {devices/lab_pin.sym} 720 -630 2 1 {name=l27 lab=xn}
C {devices/lab_pin.sym} 720 -660 2 1 {name=l28 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -660 0 0 {name=Mr2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -690 2 1 {name=l29 lab=avdd}
C {devices/lab_pin.sym} 780 -660 0 0 {name=l30 lab=clk_i}
C {devices/lab_pin.sym} 820 -630 2 1 {name=l31 lab=xn}
C {devices/lab_pin.sym} 820 -660 2 1 {name=l32 lab=avdd}
T {2 um for offset and speed} 560 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -540 0 0 {name=Mxn1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -570 2 1 {name=l33 lab=xp}
C {devices/lab_pin.sym} 520 -540 0 0 {name=l34 lab=xn}
C {devices/lab_pin.sym} 560 -510 2 1 {name=l35 lab=dp}
C {devices/lab_pin.sym} 560 -540 2 1 {name=l36 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -540 0 0 {name=Mxn2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 2 1 {name=l37 lab=xn}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l38 lab=xp}
C {devices/lab_pin.sym} 720 -510 2 1 {name=l39 lab=dn}
C {devices/lab_pin.sym} 720 -540 2 1 {name=l40 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -440 0 0 {name=Mr3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -470 2 1 {name=l41 lab=avdd}
C {devices/lab_pin.sym} 420 -440 0 0 {name=l42 lab=clk_i}
C {devices/lab_pin.sym} 460 -410 2 1 {name=l43 lab=dp}
C {devices/lab_pin.sym} 460 -440 2 1 {name=l44 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -440 0 0 {name=Mr4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 2 1 {name=l45 lab=avdd}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l46 lab=clk_i}
C {devices/lab_pin.sym} 820 -410 2 1 {name=l47 lab=dn}
C {devices/lab_pin.sym} 820 -440 2 1 {name=l48 lab=avdd}
T {reset, minimum} 420 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -380 0 0 {name=Min1 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -410 2 1 {name=l49 lab=dp}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l50 lab=inp}
C {devices/lab_pin.sym} 560 -350 2 1 {name=l51 lab=ts}
C {devices/lab_pin.sym} 560 -380 2 1 {name=l52 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=Min2 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -410 2 1 {name=l53 lab=dn}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l54 lab=inn}
C {devices/lab_pin.sym} 720 -350 2 1 {name=l55 lab=ts}
C {devices/lab_pin.sym} 720 -380 2 1 {name=l56 lab=avss}
T {1.2 um2 each for offset} 740 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -260 0 0 {name=Mtail L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -290 2 1 {name=l57 lab=ts}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l58 lab=clk_i}
C {devices/lab_pin.sym} 640 -230 2 1 {name=l59 lab=avss}
C {devices/lab_pin.sym} 640 -260 2 1 {name=l60 lab=avss}
T {0.8 ns decisions at ss} 660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -660 0 0 {name=Mpsp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -690 2 1 {name=l61 lab=avdd}
C {devices/lab_pin.sym} 940 -660 0 0 {name=l62 lab=xp}
C {devices/lab_pin.sym} 980 -630 2 1 {name=l63 lab=setp}
C {devices/lab_pin.sym} 980 -660 2 1 {name=l64 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -560 0 0 {name=Mnsp L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -590 2 1 {name=l65 lab=setp}
C {devices/lab_pin.sym} 940 -560 0 0 {name=l66 lab=xp}
C {devices/lab_pin.sym} 980 -530 2 1 {name=l67 lab=avss}
C {devices/lab_pin.sym} 980 -560 2 1 {name=l68 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -660 0 0 {name=Mpsn L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -690 2 1 {name=l69 lab=avdd}
C {devices/lab_pin.sym} 1080 -660 0 0 {name=l70 lab=xn}
C {devices/lab_pin.sym} 1120 -630 2 1 {name=l71 lab=setn}
C {devices/lab_pin.sym} 1120 -660 2 1 {name=l72 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -560 0 0 {name=Mnsn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -590 2 1 {name=l73 lab=setn}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l74 lab=xn}
C {devices/lab_pin.sym} 1120 -530 2 1 {name=l75 lab=avss}
C {devices/lab_pin.sym} 1120 -560 2 1 {name=l76 lab=avss}
T {Inverters give xp and xn the same load in either
held state. A NAND latch on them directly loads
the two sides unequally and shifts the threshold
toward the previous decision.} 940 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -380 0 0 {name=Mna1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -410 2 1 {name=l77 lab=avdd}
C {devices/lab_pin.sym} 940 -380 0 0 {name=l78 lab=setn}
C {devices/lab_pin.sym} 980 -350 2 1 {name=l79 lab=pa}
C {devices/lab_pin.sym} 980 -380 2 1 {name=l80 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=Mna2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 2 1 {name=l81 lab=pa}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l82 lab=outn}
C {devices/lab_pin.sym} 980 -270 2 1 {name=l83 lab=outp}
C {devices/lab_pin.sym} 980 -300 2 1 {name=l84 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=Mna3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -230 2 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l86 lab=setn}
C {devices/lab_pin.sym} 980 -170 2 1 {name=l87 lab=avss}
C {devices/lab_pin.sym} 980 -200 2 1 {name=l88 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -120 0 0 {name=Mna4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 2 1 {name=l89 lab=outp}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l90 lab=outn}
C {devices/lab_pin.sym} 980 -90 2 1 {name=l91 lab=avss}
C {devices/lab_pin.sym} 980 -120 2 1 {name=l92 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -380 0 0 {name=Mnb1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -410 2 1 {name=l93 lab=avdd}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l94 lab=setp}
C {devices/lab_pin.sym} 1120 -350 2 1 {name=l95 lab=pb}
C {devices/lab_pin.sym} 1120 -380 2 1 {name=l96 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=Mnb2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 2 1 {name=l97 lab=pb}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l98 lab=outp}
C {devices/lab_pin.sym} 1120 -270 2 1 {name=l99 lab=outn}
C {devices/lab_pin.sym} 1120 -300 2 1 {name=l100 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=Mnb3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 2 1 {name=l101 lab=outn}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l102 lab=setp}
C {devices/lab_pin.sym} 1120 -170 2 1 {name=l103 lab=avss}
C {devices/lab_pin.sym} 1120 -200 2 1 {name=l104 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 0 {name=Mnb4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 2 1 {name=l105 lab=outn}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l106 lab=outp}
C {devices/lab_pin.sym} 1120 -90 2 1 {name=l107 lab=avss}
C {devices/lab_pin.sym} 1120 -120 2 1 {name=l108 lab=avss}
T {NOR latch, minimum} 1160 -300 0 0 0.2 0.2 {}
