#!/usr/bin/env python3
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "Written by cells/cdac.py. Edit the script and run it again, never this file."

UNIT = 2.3  # um a side, 12.0 fF
BITS = 7
CORE = 16  # units a side of the active array
PORTS = (["top", "vrefp", "vrefn", "avdd", "avss"]
         + ["rp%d" % bit for bit in reversed(range(BITS))]
         + ["rn%d" % bit for bit in reversed(range(BITS))])

# Driver widths for the 64-unit half, in um. Smaller halves scale with weight down to the minimum.
DRIVER_N = 16.0
DRIVER_P = 40.0
MIN_N = 0.42
MIN_P = 0.84
FINGER = 4.0  # widest finger, um


def pin_direction(port):
    return "in" if port[:2] in ("rp", "rn") else "inout"


# ARRAY PLAN

def core_sites():
    """Sites of the active array, from the centre outwards, so that every group fills a ring about the centre."""
    centre = (CORE - 1) / 2
    sites = [(row, column) for row in range(CORE) for column in range(CORE)]
    return sorted(sites, key=lambda site: ((site[0] - centre) ** 2 + (site[1] - centre) ** 2, site))


def ring_sites():
    size = CORE + 2
    return [(row, column) for row in range(size) for column in range(size)
            if row in (0, size - 1) or column in (0, size - 1)]


def plan():
    """Each unit as (instance, bottom-plate net, row, column) on the ringed grid."""
    halves = [("static_p", "vrefp", 1), ("static_n", "vrefn", 1)]
    for bit in range(BITS):
        halves += [("rp%d" % bit, "bot_rp%d" % bit, 2 ** bit), ("rn%d" % bit, "bot_rn%d" % bit, 2 ** bit)]
    sites = iter(core_sites())
    units = []

    # Halves of a group take sites in turn, so both share the group's centroid.
    for first, second in zip(halves[0::2], halves[1::2]):
        for index in range(first[2]):
            for name, net, _ in (first, second):
                row, column = next(sites)
                units.append(("C_%s_%02d" % (name.upper(), index), net, row + 1, column + 1))
    for index, (row, column) in enumerate(ring_sites()):
        units.append(("D_%02d" % index, "avss", row, column))
    return units


# SCHEMATIC

def label(x, y, name, net, flip=0):
    return "C {devices/lab_pin.sym} %d %d 0 %d {name=%s sig_type=std_logic lab=%s}" % (x, y, flip, name, net)


def capacitor(name, top, bottom, x, y):
    return ["C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
            % (x, y, name, UNIT, UNIT),
            label(x, y - 30, "l%s_t" % name.lower(), top, 1),
            label(x, y + 30, "l%s_b" % name.lower(), bottom, 1)]


def transistor(name, model, drain, gate, source, body, width, x, y, note=None):
    fingers = max(1, math.ceil(width / FINGER))
    lines = ["C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=0.15\nW=%g\nnf=%d\nmult=1\nmodel=%s\nspiceprefix=X\n}"
             % (model, x, y, name, width, fingers, model)]
    top, bottom = (drain, source) if model.startswith("n") else (source, drain)
    lines += [label(x + 20, y - 30, "l%s_u" % name.lower(), top, 1),
              label(x - 20, y, "l%s_g" % name.lower(), gate),
              label(x + 20, y + 30, "l%s_d" % name.lower(), bottom, 1),
              label(x + 20, y, "l%s_b" % name.lower(), body, 1)]
    if note:
        lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x - 20, y + 50))
    return lines


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {%s} 0 -400 0 0 0.4 0.4 {}" % NOTE,
             "T {Active units: 256 of 2.3 x 2.3 um. Dummies: the outer ring of 68, both plates on avss.} 0 -350 0 0 0.3 0.3 {}",
             "T {cap_mim_m3_1 c0 is the capm plate, with the least parasitic to substrate, so it is the top plate.} 0 -310 0 0 0.3 0.3 {}"]

    # PINS
    for index, port in enumerate(PORTS):
        symbol = "ipin" if pin_direction(port) == "in" else "iopin"
        lines.append("C {devices/%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (symbol, 40 * index, index + 1, port))

    # DRIVERS
    for column, bit in enumerate(reversed(range(BITS))):
        scale = 2 ** bit / 2 ** (BITS - 1)
        width_n = round(max(MIN_N, DRIVER_N * scale), 2)
        width_p = round(max(MIN_P, DRIVER_P * scale), 2)
        note = "weight %d: %g / %g um" % (2 ** bit, width_n, width_p)
        for row, side in enumerate(("rp", "rn")):
            name = "%s%d" % (side, bit)
            x, y = 200 * column, 300 * row
            lines += transistor("MN_" + name.upper(), "nfet_01v8", "bot_" + name, name, "vrefn", "avss",
                                width_n, x, y, note if row == 0 else None)
            lines += transistor("MP_" + name.upper(), "pfet_01v8", "bot_" + name, name, "vrefp", "avdd",
                                width_p, x + 100, y)
    lines.append("T {Drivers: input high puts the half at vrefn. Sized so that the 64-unit step settles with tau below 0.8 ns at ss_cold through the 100 ohm reference.} 0 550 0 0 0.3 0.3 {}")

    # ARRAY
    for name, bottom, row, column in plan():
        top = "avss" if name.startswith("D_") else "top"
        lines += capacitor(name, top, bottom, 100 * column, 700 + 100 * row)
    return "\n".join(lines) + "\n"


def symbol():
    height = 20 * (2 * BITS + 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             "L 4 -80 -20 80 -20 {}", "L 4 80 -20 80 %d {}" % height,
             "L 4 80 %d -80 %d {}" % (height, height), "L 4 -80 %d -80 -20 {}" % height]
    places = {"top": (100, 0), "vrefp": (100, 20), "vrefn": (100, 40), "avdd": (100, 80), "avss": (100, 100)}
    for index, bit in enumerate(reversed(range(BITS))):
        places["rp%d" % bit] = (-100, 20 * index)
        places["rn%d" % bit] = (-100, 20 * index + 20 * BITS + 20)
    for port in PORTS:
        x, y = places[port]
        edge = 80 if x > 0 else -80
        lines.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, port, pin_direction(port)))
        lines.append("L 4 %d %d %d %d {}" % (x, y, edge, y))
        lines.append("T {%s} %d %d 0 %d 0.2 0.2 {}" % (port, edge - 5 if x > 0 else edge + 5, y - 6, 1 if x > 0 else 0))
    lines.append("T {@symname} 0 %d 0 0 0.2 0.2 {hcenter=true}" % (height + 10))
    lines.append("T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}")
    lines.append("T {%s} -80 %d 0 0 0.1 0.1 {layer=13}" % (NOTE, height + 30))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    # site map, read by layout/cdac.tcl
    if sys.argv[1:] == ["--sites"]:
        for unit in plan():
            print("%s %s %d %d" % unit)
        sys.exit(0)
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    (folder / "cdac.sch").write_text(schematic())
    (folder / "cdac.sym").write_text(symbol())
