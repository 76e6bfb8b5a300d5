v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/sample_switch.py. Edit the script and run it again, never this file.} 0 -150 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=top}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=trk}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=trk_b}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=avdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=avss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MN
L=0.5
W=50
nf=5
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_mn_D sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_mn_G sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_mn_S sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_mn_B sig_type=std_logic lab=avss}
T {native, carries the whole range: Ron 97 ohm at 1.2 V at ss_hot. 10 um fingers match a kit bin} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_mp_D sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_mp_G sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_mp_S sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_mp_B sig_type=std_logic lab=avdd}
T {kept small: per unit of conductance at 1.2 V it moves full scale four times as much as the NMOS. 1 um is a kit bin} 180 50 0 0 0.2 0.2 {}
