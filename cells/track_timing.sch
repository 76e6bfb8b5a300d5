v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/track_timing.py. Edit the script and run it again, never this file.} 0 -150 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=trk_in}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=trk}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=trk_b}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=sh}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=sh_b}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=cn}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=cn_b}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=avdd}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_in1
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_mn_in1_D sig_type=std_logic lab=trk_in_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_mn_in1_G sig_type=std_logic lab=trk_in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_mn_in1_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_mn_in1_B sig_type=std_logic lab=avss}
T {input buffer for the connect gate} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP_in1
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_mp_in1_D sig_type=std_logic lab=trk_in_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_mp_in1_G sig_type=std_logic lab=trk_in}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_mp_in1_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_mp_in1_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNA_trk_b
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_mna_trk_b_D sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_mna_trk_b_G sig_type=std_logic lab=trk_in}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_mna_trk_b_S sig_type=std_logic lab=trk_b_x}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_mna_trk_b_B sig_type=std_logic lab=avss}
T {straight from trk_in, a stage ahead of trk, so the PMOS opens first. Tracks only once cn is low} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB_trk_b
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_mnb_trk_b_D sig_type=std_logic lab=trk_b_x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_mnb_trk_b_G sig_type=std_logic lab=cn_s1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_mnb_trk_b_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_mnb_trk_b_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPA_trk_b
L=0.15
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_mpa_trk_b_D sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_mpa_trk_b_G sig_type=std_logic lab=trk_in}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_mpa_trk_b_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_mpa_trk_b_B sig_type=std_logic lab=avdd}
T {10 um: trk_b and the start of the trk fall follow trk_in closely} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPB_trk_b
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_mpb_trk_b_D sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_mpb_trk_b_G sig_type=std_logic lab=cn_s1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_mpb_trk_b_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_mpb_trk_b_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN_trk
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_mn_trk_D sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_mn_trk_G sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_mn_trk_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_mn_trk_B sig_type=std_logic lab=avss}
T {weak pull-down: the slow trk fall delays the short behind the switch gates, which follow trk_b} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP_trk
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l_mp_trk_D sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_mp_trk_G sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l_mp_trk_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l_mp_trk_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_sh1
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_mn_sh1_D sig_type=std_logic lab=sh_d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_mn_sh1_G sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_mn_sh1_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_mn_sh1_B sig_type=std_logic lab=avss}
T {senses trk: about five times MP_sh1, so sh_d1 rises only near the foot of the trk fall} -20 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP_sh1
L=0.15
W=1.1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_mp_sh1_D sig_type=std_logic lab=sh_d1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_mp_sh1_G sig_type=std_logic lab=trk_in}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_mp_sh1_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_mp_sh1_B sig_type=std_logic lab=avdd}
T {enabled by trk_in, so it pulls up at full drive. sh_d1 floats high from the start of tracking until trk rises} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN_sh2
L=0.18
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_mn_sh2_D sig_type=std_logic lab=sh_d2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_mn_sh2_G sig_type=std_logic lab=sh_d1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_mn_sh2_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_mn_sh2_B sig_type=std_logic lab=avss}
T {long L trims the trk to sh gap} 380 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP_sh2
L=0.18
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_mp_sh2_D sig_type=std_logic lab=sh_d2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_mp_sh2_G sig_type=std_logic lab=sh_d1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_mp_sh2_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_mp_sh2_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN_sh3
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_mn_sh3_D sig_type=std_logic lab=sh_d3}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_mn_sh3_G sig_type=std_logic lab=sh_d2}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_mn_sh3_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_mn_sh3_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP_sh3
L=0.15
W=0.7
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l_mp_sh3_D sig_type=std_logic lab=sh_d3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l_mp_sh3_G sig_type=std_logic lab=sh_d2}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l_mp_sh3_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l_mp_sh3_B sig_type=std_logic lab=avdd}
T {rising edges kept short: PMOS delay spreads most at ss_cold} 980 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN_sh4
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l_mn_sh4_D sig_type=std_logic lab=sh_d4}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l_mn_sh4_G sig_type=std_logic lab=sh_d3}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l_mn_sh4_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l_mn_sh4_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP_sh4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l_mp_sh4_D sig_type=std_logic lab=sh_d4}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l_mp_sh4_G sig_type=std_logic lab=sh_d3}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l_mp_sh4_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l_mp_sh4_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN_sh5
L=0.15
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_mn_sh5_D sig_type=std_logic lab=sh_d5}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_mn_sh5_G sig_type=std_logic lab=sh_d4}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_mn_sh5_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_mn_sh5_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP_sh5
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 1 {name=l_mp_sh5_D sig_type=std_logic lab=sh_d5}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_mp_sh5_G sig_type=std_logic lab=sh_d4}
C {devices/lab_pin.sym} 220 370 0 1 {name=l_mp_sh5_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l_mp_sh5_B sig_type=std_logic lab=avdd}
T {drives MN_sh} 180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN_sh
L=0.15
W=4.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_mn_sh_D sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_mn_sh_G sig_type=std_logic lab=sh_d5}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_mn_sh_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_mn_sh_B sig_type=std_logic lab=avss}
T {drives the short switch NMOS and MP_sh_b} 380 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP_sh
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_mp_sh_D sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_mp_sh_G sig_type=std_logic lab=sh_d5}
C {devices/lab_pin.sym} 620 370 0 1 {name=l_mp_sh_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l_mp_sh_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN_sh_b
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_mn_sh_b_D sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_mn_sh_b_G sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_mn_sh_b_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_mn_sh_b_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP_sh_b
L=0.15
W=12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_mp_sh_b_D sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_mp_sh_b_G sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l_mp_sh_b_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l_mp_sh_b_B sig_type=std_logic lab=avdd}
T {drives the short switch PMOS, one fast stage behind sh} 980 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN_shs1
L=0.25
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_mn_shs1_D sig_type=std_logic lab=sh_s1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_mn_shs1_G sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_mn_shs1_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_mn_shs1_B sig_type=std_logic lab=avss}
T {senses sh_b, the later of the pair. Long L sets the sh to cn gap} 1180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MP_shs1
L=0.25
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l_mp_shs1_D sig_type=std_logic lab=sh_s1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l_mp_shs1_G sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l_mp_shs1_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l_mp_shs1_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN_shs2
L=0.15
W=0.75
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_mn_shs2_D sig_type=std_logic lab=sh_sense}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_mn_shs2_G sig_type=std_logic lab=sh_s1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_mn_shs2_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_mn_shs2_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP_shs2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 630 0 1 {name=l_mp_shs2_D sig_type=std_logic lab=sh_sense}
C {devices/lab_pin.sym} 180 600 0 0 {name=l_mp_shs2_G sig_type=std_logic lab=sh_s1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l_mp_shs2_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l_mp_shs2_B sig_type=std_logic lab=avdd}
T {short rising edge, as MP_sh3} 180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNA_cn
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 1 {name=l_mna_cn_D sig_type=std_logic lab=cn_pre_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l_mna_cn_G sig_type=std_logic lab=sh_sense}
C {devices/lab_pin.sym} 420 630 0 1 {name=l_mna_cn_S sig_type=std_logic lab=cn_x}
C {devices/lab_pin.sym} 420 600 0 1 {name=l_mna_cn_B sig_type=std_logic lab=avss}
T {connects only once sh_b is high and tracking has ended} 380 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNB_cn
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l_mnb_cn_D sig_type=std_logic lab=cn_x}
C {devices/lab_pin.sym} 580 600 0 0 {name=l_mnb_cn_G sig_type=std_logic lab=trk_in_b}
C {devices/lab_pin.sym} 620 630 0 1 {name=l_mnb_cn_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l_mnb_cn_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPA_cn
L=0.15
W=1.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l_mpa_cn_D sig_type=std_logic lab=cn_pre_b}
C {devices/lab_pin.sym} 780 600 0 0 {name=l_mpa_cn_G sig_type=std_logic lab=sh_sense}
C {devices/lab_pin.sym} 820 570 0 1 {name=l_mpa_cn_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=l_mpa_cn_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPB_cn
L=0.15
W=1.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l_mpb_cn_D sig_type=std_logic lab=cn_pre_b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l_mpb_cn_G sig_type=std_logic lab=trk_in_b}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l_mpb_cn_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_mpb_cn_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN_cn
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l_mn_cn_D sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l_mn_cn_G sig_type=std_logic lab=cn_pre_b}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l_mn_cn_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l_mn_cn_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MP_cn
L=0.15
W=16
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l_mp_cn_D sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l_mp_cn_G sig_type=std_logic lab=cn_pre_b}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l_mp_cn_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l_mp_cn_B sig_type=std_logic lab=avdd}
T {drives both connect switches} 1380 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN_cn_b
L=0.15
W=7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_mn_cn_b_D sig_type=std_logic lab=cn_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_mn_cn_b_G sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_mn_cn_b_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_mn_cn_b_B sig_type=std_logic lab=avss}
T {one fast stage behind cn} -20 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP_cn_b
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 830 0 1 {name=l_mp_cn_b_D sig_type=std_logic lab=cn_b}
C {devices/lab_pin.sym} 180 800 0 0 {name=l_mp_cn_b_G sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 220 770 0 1 {name=l_mp_cn_b_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 800 0 1 {name=l_mp_cn_b_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN_cns1
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_mn_cns1_D sig_type=std_logic lab=cn_s1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_mn_cns1_G sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_mn_cns1_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_mn_cns1_B sig_type=std_logic lab=avss}
T {long L holds trk until cn_b is high} 380 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MP_cns1
L=0.5
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 830 0 1 {name=l_mp_cns1_D sig_type=std_logic lab=cn_s1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l_mp_cns1_G sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 620 770 0 1 {name=l_mp_cns1_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 800 0 1 {name=l_mp_cns1_B sig_type=std_logic lab=avdd}
