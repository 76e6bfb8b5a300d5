#!/usr/bin/env python3
import sys
from pathlib import Path

from schematic import fet, write

devices = []


def inv(name, a, y, wn, wp, l=0.15, note=""):
    devices.append(fet("MN_" + name, "nfet_01v8", y, a, "avss", "avss", wn, l, 1, note))
    devices.append(fet("MP_" + name, "pfet_01v8", y, a, "avdd", "avdd", wp, l, 1))


def nor(name, a, b, y, wn, wp, note=""):
    devices.append(fet("MNA_" + name, "nfet_01v8", y, a, "avss", "avss", wn, 0.15, 1, note))
    devices.append(fet("MNB_" + name, "nfet_01v8", y, b, "avss", "avss", wn, 0.15, 1))
    devices.append(fet("MPA_" + name, "pfet_01v8", name + "_x", a, "avdd", "avdd", wp, 0.15, 1))
    devices.append(fet("MPB_" + name, "pfet_01v8", y, b, name + "_x", "avdd", wp, 0.15, 1))


def nand(name, a, b, y, wn, wp, note=""):
    devices.append(fet("MNA_" + name, "nfet_01v8", y, a, name + "_x", "avss", wn, 0.15, 1, note))
    devices.append(fet("MNB_" + name, "nfet_01v8", name + "_x", b, "avss", "avss", wn, 0.15, 1))
    devices.append(fet("MPA_" + name, "pfet_01v8", y, a, "avdd", "avdd", wp, 0.15, 1))
    devices.append(fet("MPB_" + name, "pfet_01v8", y, b, "avdd", "avdd", wp, 0.15, 1))


def tg(name, a, y, wn, wp, note=""):
    devices.append(fet("MN_" + name, "nfet_01v8", y, "avdd", a, "avss", wn, 0.15, 1, note))
    devices.append(fet("MP_" + name, "pfet_01v8", y, "avss", a, "avdd", wp, 0.15, 1))


# INPUT
inv("in1", "trk_in", "trk_in_b", 1.5, 3, note="input buffer")
inv("in2", "trk_in_b", "trk_in_buf", 0.5, 1)

# TRACK
nand("trk_b", "trk_in", "cn_s1", "trk_b", 4, 6, note="straight from trk_in, a stage ahead of trk, so the PMOS opens first. Tracks only once cn is low")
inv("trk", "trk_b", "trk", 2.5, 8, note="weak pull-down: a 230 ps fall leaves less channel charge on the plate")

# SHORT
inv("sh1", "trk", "sh_d1", 0.42, 0.84, 0.31, note="starts from trk, the later edge. Long L sets the trk to sh gap")
inv("sh2", "sh_d1", "sh_d2", 0.42, 0.84, 0.31)
inv("sh3", "sh_d2", "sh_d3", 1, 2)
inv("sh", "sh_d3", "sh", 2, 4, note="drives the short switch")
tg("shm", "sh_d2", "sh_d2m", 1, 1, note="matches the sh delay")
inv("sh_b", "sh_d2m", "sh_b", 2, 4)

# CONNECT
inv("shs1", "sh", "sh_s1", 0.42, 0.84, 0.2, note="long L sets the sh to cn gap")
inv("shs2", "sh_s1", "sh_sense", 0.42, 0.84, 0.2)
nor("cn", "trk_in_buf", "sh_sense", "cn_pre", 2, 4, note="connect only once sh is low")
inv("cn1", "cn_pre", "cn_pre_b", 1, 2)
inv("cn", "cn_pre_b", "cn", 2, 4, note="drives both connect switches, 120 ps edge at ss_cold")
tg("cnm", "cn_pre", "cn_pre_d", 1, 1, note="matches the cn delay")
inv("cn_b", "cn_pre_d", "cn_b", 2, 4)
inv("cns1", "cn", "cn_s1", 0.42, 0.84, 0.5, note="long L holds trk until cn is off")
ports = [("trk_in", "in"), ("trk", "out"), ("trk_b", "out"), ("sh", "out"), ("sh_b", "out"),
         ("cn", "out"), ("cn_b", "out"), ("avdd", "inout"), ("avss", "inout")]

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent
    write(folder, "track_timing", ports, devices, columns=8)
