v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/sample_switch.py. Edit the script and run it again, never this file.} 0 -180 0 0 0.3 0.3 {}
T {With boot high, MN's gate is bootstrapped from CB while tracking; with boot low the cell is a transmission gate.} 0 -150 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=top}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=trk}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=trk_b}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=boot}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=avss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MN
L=0.5
W=50
nf=5
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_mn_D sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_mn_G sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_mn_S sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_mn_B sig_type=std_logic lab=avss}
T {native, carries the whole range: Ron 97 ohm at 1.2 V at ss_hot in TG mode. 10 um fingers match a kit bin. Its gate reaches 3.05 V at ff_cold in boot mode, inside the 3.63 V rating (3.3 V + 10%)} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_mp_D sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_mp_G sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_mp_S sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_mp_B sig_type=std_logic lab=avdd}
T {kept small: per unit of conductance at 1.2 V it moves full scale four times as much as the NMOS. 1 um is a kit bin} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CB model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l_cb_c0 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 400 30 0 1 {name=l_cb_c1 sig_type=std_logic lab=bottom}
T {1.07 pF against about 120 fF on gate and boost as drawn, so Vgs is near 0.9 avdd. capm on boost, the plate with less stray} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MC
L=0.5
W=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_mc_D sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_mc_G sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_mc_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_mc_B sig_type=std_logic lab=boost}
T {charges CB while holding: an empty CB reaches 99% of avdd in well under the 160 ns hold at ss_cold} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MG
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_mg_D sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_mg_G sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_mg_S sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_mg_B sig_type=std_logic lab=boost}
T {puts boost on MN's gate while tracking. Sized for the gate's rise, a few ns of the 40 ns track} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MCP
L=0.5
W=0.42
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_mcp_D sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_mcp_G sig_type=std_logic lab=boot_b}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_mcp_S sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_mcp_B sig_type=std_logic lab=boost}
T {copies the boosted gate onto charge in boot mode, which turns MC off and MBI on. Minimum width, to keep its kick on boot_b small} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MGDA
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_mgda_D sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_mgda_G sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_mgda_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_mgda_B sig_type=std_logic lab=avss}
T {MGDA and MGDB open MN: 8 um in all, so its gate falls about as fast as the old trk did and the injection stays near the old} -20 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MGDB
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_mgdb_D sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_mgdb_G sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_mgdb_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_mgdb_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MCE
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_mce_D sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_mce_G sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_mce_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_mce_B sig_type=std_logic lab=avss}
T {turns MBI off as tracking ends, ahead of MN, so that CB's discharge is never drawn from vin} 380 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MCD
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_mcd_D sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 580 200 0 0 {name=l_mcd_G sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_mcd_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l_mcd_B sig_type=std_logic lab=avss}
T {holds charge at avss in TG mode and while holding} 580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MBI
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_mbi_D sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_mbi_G sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_mbi_S sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_mbi_B sig_type=std_logic lab=avss}
T {puts CB's lower plate on the input while tracking. Its stray loads vin, never top} 780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MBD
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l_mbd_D sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 980 200 0 0 {name=l_mbd_G sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l_mbd_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l_mbd_B sig_type=std_logic lab=avss}
T {1.8 V device: bottom stays between a few hundred mV below avss and vin. Empties the lower plate while holding and in TG mode} 980 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MIN_boot
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_min_boot_D sig_type=std_logic lab=boot_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_min_boot_G sig_type=std_logic lab=boot}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_min_boot_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_min_boot_B sig_type=std_logic lab=avss}
T {boot_b for MCP and the MP gate. MCP's overlap kicks boot_b as charge swings 3 V} -20 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MIP_boot
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 430 0 1 {name=l_mip_boot_D sig_type=std_logic lab=boot_b}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_mip_boot_G sig_type=std_logic lab=boot}
C {devices/lab_pin.sym} 220 370 0 1 {name=l_mip_boot_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l_mip_boot_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNA_clamp
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_mna_clamp_D sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_mna_clamp_G sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_mna_clamp_S sig_type=std_logic lab=clamp_x}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_mna_clamp_B sig_type=std_logic lab=avss}
T {clamp = NAND(trk, boot). A stiff pull-down, so the fall of charge through MCD does not drag clamp below avss} 380 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNB_clamp
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l_mnb_clamp_D sig_type=std_logic lab=clamp_x}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_mnb_clamp_G sig_type=std_logic lab=boot}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_mnb_clamp_S sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l_mnb_clamp_B sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPA_clamp
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_mpa_clamp_D sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_mpa_clamp_G sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_mpa_clamp_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_mpa_clamp_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPB_clamp
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_mpb_clamp_D sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_mpb_clamp_G sig_type=std_logic lab=boot}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l_mpb_clamp_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l_mpb_clamp_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTN_pgate
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_mtn_pgate_D sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_mtn_pgate_G sig_type=std_logic lab=boot_b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_mtn_pgate_S sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_mtn_pgate_B sig_type=std_logic lab=avss}
T {MTN and MTP pass trk_b to MP's gate in TG mode, so MP still opens a stage ahead of trk} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MTP_pgate
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 630 0 1 {name=l_mtp_pgate_D sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 180 600 0 0 {name=l_mtp_pgate_G sig_type=std_logic lab=boot}
C {devices/lab_pin.sym} 220 570 0 1 {name=l_mtp_pgate_S sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 220 600 0 1 {name=l_mtp_pgate_B sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPU_pgate
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l_mpu_pgate_D sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 600 0 0 {name=l_mpu_pgate_G sig_type=std_logic lab=boot_b}
C {devices/lab_pin.sym} 420 570 0 1 {name=l_mpu_pgate_S sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l_mpu_pgate_B sig_type=std_logic lab=avdd}
T {holds MP off in boot mode, against trk_b's edges through the open pass gate's overlap} 380 650 0 0 0.2 0.2 {}
