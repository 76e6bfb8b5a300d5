#!/usr/bin/env python3
import sys
from pathlib import Path

from schematic import fet, write

PORTS = [("vin", "inout"), ("top", "inout"), ("trk", "in"), ("trk_b", "in"), ("avdd", "inout"), ("avss", "inout")]
DEVICES = [
    fet("MN", "nfet_03v3_nvt", "top", "trk", "vin", "avss", 50, 0.5, 5,
        "native, carries the whole range: Ron 97 ohm at 1.2 V at ss_hot. 10 um fingers match a kit bin"),
    fet("MP", "pfet_01v8_lvt", "top", "trk_b", "vin", "avdd", 1, 0.35, 1,
        "kept small: per unit of conductance at 1.2 V it moves full scale four times as much as the NMOS. 1 um is a kit bin"),
]

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent
    write(folder, "sample_switch", PORTS, DEVICES)
