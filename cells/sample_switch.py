#!/usr/bin/env python3
import sys
from pathlib import Path

from schematic import fet, write

PORTS = [("vin", "inout"), ("top", "inout"), ("trk", "in"), ("trk_b", "in"), ("avdd", "inout"), ("avss", "inout")]
DEVICES = [
    fet("MN", "nfet_03v3_nvt", "top", "trk", "vin", "avss", 40, 0.5, 4,
        "native, conducts at mid-scale at ss_cold. 10 um fingers match a kit bin, drains on top"),
    fet("MP", "pfet_01v8_lvt", "top", "trk_b", "vin", "avdd", 28, 0.35, 4,
        "lvt, keeps Ron below 100 ohm at 1.2 V at ss_hot. 7 um fingers match a kit bin"),
]

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent
    write(folder, "sample_switch", PORTS, DEVICES)
