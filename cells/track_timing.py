#!/usr/bin/env python3
import sys
from pathlib import Path

from schematic import fet, write

devices = []


def inv(name, a, y, wn, wp, l=0.15, note="", pnote=""):
    devices.append(fet("MN_" + name, "nfet_01v8", y, a, "avss", "avss", wn, l, 1, note))
    devices.append(fet("MP_" + name, "pfet_01v8", y, a, "avdd", "avdd", wp, l, 1, pnote))


def nand(name, a, b, y, wn, wpa, wpb, note="", pnote=""):
    devices.append(fet("MNA_" + name, "nfet_01v8", y, a, name + "_x", "avss", wn, 0.15, 1, note))
    devices.append(fet("MNB_" + name, "nfet_01v8", name + "_x", b, "avss", "avss", wn, 0.15, 1))
    devices.append(fet("MPA_" + name, "pfet_01v8", y, a, "avdd", "avdd", wpa, 0.15, 1, pnote))
    devices.append(fet("MPB_" + name, "pfet_01v8", y, b, "avdd", "avdd", wpb, 0.15, 1))


# Each stage is sized for the edge it carries at the end of tracking, and its other device is
# small, because that edge only has to keep the order when tracking starts.

# INPUT
inv("in1", "trk_in", "trk_in_b", 1.5, 3, note="input buffer for the connect gate")

# TRACK
nand("trk_b", "trk_in", "cn_s1", "trk_b", 4, 10, 1,
     note="straight from trk_in, a stage ahead of trk, so the PMOS opens first. Tracks only once cn is low",
     pnote="10 um: trk_b and the start of the trk fall follow trk_in closely")
inv("trk", "trk_b", "trk", 1.0, 8, note="weak pull-down: the slow trk fall delays the short behind the switch gates, which follow trk_b")

# SHORT
# The trk to sh gap is four short stages after the trk sense rather than one slow stage, because a
# slow edge's delay spreads more over the corners.
devices.append(fet("MN_sh1", "nfet_01v8", "sh_d1", "trk", "avss", "avss", 6, 0.15, 1,
                   "senses trk: about five times MP_sh1, so sh_d1 rises only near the foot of the trk fall"))
devices.append(fet("MP_sh1", "pfet_01v8", "sh_d1", "trk_in", "avdd", "avdd", 1.1, 0.15, 1,
                   "enabled by trk_in, so it pulls up at full drive. sh_d1 floats high from the start of tracking until trk rises"))
inv("sh2", "sh_d1", "sh_d2", 0.5, 0.42, 0.18, note="long L trims the trk to sh gap")
inv("sh3", "sh_d2", "sh_d3", 0.6, 0.7, pnote="rising edges kept short: PMOS delay spreads most at ss_cold")
inv("sh4", "sh_d3", "sh_d4", 0.5, 0.42)
inv("sh5", "sh_d4", "sh_d5", 0.7, 3, pnote="drives MN_sh")
inv("sh", "sh_d5", "sh", 4.5, 0.84, note="drives the short switch NMOS and MP_sh_b")
inv("sh_b", "sh", "sh_b", 0.42, 12, pnote="drives the short switch PMOS, one fast stage behind sh")

# CONNECT
inv("shs1", "sh_b", "sh_s1", 0.42, 0.5, 0.25, note="senses sh_b, the later of the pair. Long L sets the sh to cn gap")
inv("shs2", "sh_s1", "sh_sense", 0.75, 1, pnote="short rising edge, as MP_sh3")
nand("cn", "sh_sense", "trk_in_b", "cn_pre_b", 1.5, 1.25, 1.25, note="connects only once sh_b is high and tracking has ended")
inv("cn", "cn_pre_b", "cn", 2, 16, pnote="drives both connect switches")
inv("cn_b", "cn", "cn_b", 7, 3, note="one fast stage behind cn")
inv("cns1", "cn", "cn_s1", 0.42, 0.84, 0.5, note="long L holds trk until cn_b is high")
ports = [("trk_in", "in"), ("trk", "out"), ("trk_b", "out"), ("sh", "out"), ("sh_b", "out"),
         ("cn", "out"), ("cn_b", "out"), ("avdd", "inout"), ("avss", "inout")]

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent
    write(folder, "track_timing", ports, devices, columns=8)
