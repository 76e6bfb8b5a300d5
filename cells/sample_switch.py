#!/usr/bin/env python3
import sys
from pathlib import Path

from schematic import cap, fet, write

PORTS = [("vin", "inout"), ("top", "inout"), ("trk", "in"), ("trk_b", "in"), ("boot", "in"),
         ("avdd", "inout"), ("avss", "inout")]

# SWITCH
# top carries MN and MP alone: the top plate's load is budgeted to the femtofarad.
DEVICES = [
    fet("MN", "nfet_03v3_nvt", "top", "gate", "vin", "avss", 50, 0.5, 5,
        "native, carries the whole range: Ron 97 ohm at 1.2 V at ss_hot in TG mode. 10 um fingers match a kit bin. "
        "Its gate reaches 3.05 V at ff_cold in boot mode, inside the 3.63 V rating (3.3 V + 10%)"),
    fet("MP", "pfet_01v8_lvt", "top", "pgate", "vin", "avdd", 1, 0.35, 1,
        "kept small: per unit of conductance at 1.2 V it moves full scale four times as much as the NMOS. 1 um is a kit bin"),
]

# BOOTSTRAP
# Every device that can see the boosted gate is thick oxide (5 V rating), its n-well on boost.
DEVICES += [
    cap("CB", "cap_mim_m3_1", "boost", "bottom", 23, 23,
        "1.07 pF against about 120 fF on gate and boost as drawn, so Vgs is near 0.9 avdd. capm on boost, the plate with less stray"),
    fet("MC", "pfet_g5v0d10v5", "boost", "charge", "avdd", "boost", 2, 0.5, 1,
        "charges CB while holding: an empty CB reaches 99% of avdd in well under the 160 ns hold at ss_cold"),
    fet("MG", "pfet_g5v0d10v5", "gate", "trk_b", "boost", "boost", 4, 0.5, 1,
        "puts boost on MN's gate while tracking. Sized for the gate's rise, a few ns of the 40 ns track"),
    fet("MCP", "pfet_g5v0d10v5", "charge", "boot_b", "gate", "boost", 0.42, 0.5, 1,
        "copies the boosted gate onto charge in boot mode, which turns MC off and MBI on. Minimum width, to keep its kick on boot_b small"),
    fet("MGDA", "nfet_g5v0d10v5", "gate", "trk_b", "avss", "avss", 4, 0.5, 1,
        "MGDA and MGDB open MN: 8 um in all, so its gate falls about as fast as the old trk did and the injection stays near the old"),
    fet("MGDB", "nfet_g5v0d10v5", "gate", "trk_b", "avss", "avss", 4, 0.5, 1),
    fet("MCE", "nfet_g5v0d10v5", "charge", "trk_b", "avss", "avss", 2, 0.5, 1,
        "turns MBI off as tracking ends, ahead of MN, so that CB's discharge is never drawn from vin"),
    fet("MCD", "nfet_g5v0d10v5", "charge", "clamp", "avss", "avss", 1, 0.5, 1,
        "holds charge at avss in TG mode and while holding"),
    fet("MBI", "nfet_g5v0d10v5", "bottom", "charge", "vin", "avss", 4, 0.5, 1,
        "puts CB's lower plate on the input while tracking. Its stray loads vin, never top"),
    fet("MBD", "nfet_01v8", "bottom", "clamp", "avss", "avss", 1, 0.15, 1,
        "1.8 V device: bottom stays between a few hundred mV below avss and vin. Empties the lower plate while holding and in TG mode"),
]

# MODE LOGIC
DEVICES += [
    fet("MIN_boot", "nfet_01v8", "boot_b", "boot", "avss", "avss", 0.84, 0.15, 1,
        "boot_b for MCP and the MP gate. MCP's overlap kicks boot_b as charge swings 3 V"),
    fet("MIP_boot", "pfet_01v8", "boot_b", "boot", "avdd", "avdd", 0.84, 0.15, 1),
    fet("MNA_clamp", "nfet_01v8", "clamp", "trk", "clamp_x", "avss", 1.5, 0.15, 1,
        "clamp = NAND(trk, boot). A stiff pull-down, so the fall of charge through MCD does not drag clamp below avss"),
    fet("MNB_clamp", "nfet_01v8", "clamp_x", "boot", "avss", "avss", 1.5, 0.15, 1),
    fet("MPA_clamp", "pfet_01v8", "clamp", "trk", "avdd", "avdd", 0.84, 0.15, 1),
    fet("MPB_clamp", "pfet_01v8", "clamp", "boot", "avdd", "avdd", 0.84, 0.15, 1),
    fet("MTN_pgate", "nfet_01v8", "pgate", "boot_b", "trk_b", "avss", 0.84, 0.15, 1,
        "MTN and MTP pass trk_b to MP's gate in TG mode, so MP still opens a stage ahead of trk"),
    fet("MTP_pgate", "pfet_01v8", "pgate", "boot", "trk_b", "avdd", 0.84, 0.15, 1),
    fet("MPU_pgate", "pfet_01v8", "pgate", "boot_b", "avdd", "avdd", 0.84, 0.15, 1,
        "holds MP off in boot mode, against trk_b's edges through the open pass gate's overlap"),
]

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent
    write(folder, "sample_switch", PORTS, DEVICES, texts=(
        "With boot high, MN's gate is bootstrapped from CB while tracking; with boot low the cell is a transmission gate.",))
