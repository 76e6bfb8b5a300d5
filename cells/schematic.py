HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {"nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
        "pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
        "cap": [("c0", 0, -30), ("c1", 0, 30)]}
MODEL = {"nfet_03v3_nvt": "nmos", "nfet_01v8": "nmos", "pfet_01v8": "pmos", "pfet_01v8_lvt": "pmos",
         "nfet_01v8_lvt": "nmos", "nfet_g5v0d10v5": "nmos", "pfet_g5v0d10v5": "pmos", "cap_mim_m3_1": "cap"}

def fet(name, model, d, g, s, b, w, l, nf=1, note=""):
    return dict(kind=MODEL[model], name=name, model=model, nets=[d, g, s, b], w=w, l=l, nf=nf, note=note)

def cap(name, model, top, bottom, w, l, note=""):
    return dict(kind=MODEL[model], name=name, model=model, nets=[top, bottom], w=w, l=l, note=note)


def write(folder, name, ports, devices, texts=(), columns=6):
    """Schematic and symbol of one cell, its devices joined by net labels.

    ports: (name, "in" | "out" | "inout"); devices: from fet() and cap()."""
    texts = (f"Written by cells/{name}.py. Edit the script and run it again, never this file.", *texts)
    path = f"{folder}/{name}"
    out = [HEAD.rstrip("\n")]
    for i, t in enumerate(texts):
        out.append("T {%s} 0 %d 0 0 0.3 0.3 {}" % (t, -120 - 30 * (len(texts) - i)))
    for i, (port, direction) in enumerate(ports):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        out.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (sym, -200, 40 * i, i + 1, port))
    for i, dev in enumerate(devices):
        x, y = 200 * (i % columns), 200 * (i // columns)
        if dev["kind"] == "cap":
            out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s model=%s W=%s L=%s MF=1 spiceprefix=X}"
                       % (dev["model"], x, y, dev["name"], dev["model"], dev["w"], dev["l"]))
        else:
            out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=%s\nW=%s\nnf=%d\nmult=1\nmodel=%s\nspiceprefix=X\n}"
                       % (dev["model"], x, y, dev["name"], dev["l"], dev["w"], dev["nf"], dev["model"]))
        for (pin, px, py), net in zip(PINS[dev["kind"]], dev["nets"]):
            out.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l_%s_%s sig_type=std_logic lab=%s}"
                       % (x + px, y + py, 0 if pin == "G" else 1, dev["name"].lower(), pin, net))
        if dev["note"]:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (dev["note"], x - 20, y + 50))
    open(path + ".sch", "w").write("\n".join(out) + "\n")
    sym = [HEAD.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}').rstrip("\n")]
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    height = 20 * max(len(left), len(right)) + 20
    sym.append("L 4 -60 -20 60 -20 {}\nL 4 60 -20 60 %d {}\nL 4 60 %d -60 %d {}\nL 4 -60 %d -60 -20 {}" % (height, height, height, height))
    rows = {}
    for p in left:
        rows[p[0]] = (-80, 20 * (len([q for q in rows if q in dict(left)])), "in")
    for p in right:
        rows[p[0]] = (80, 20 * (len([q for q in rows if q in dict(right)])), p[1])
    for port, direction in ports:
        x, y, _ = rows[port]
        sym.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, port, direction))
        sym.append("L 4 %d %d %d %d {}" % (x, y, -60 if x < 0 else 60, y))
        sym.append("T {%s} %d %d 0 %d 0.2 0.2 {}" % (port, -55 if x < 0 else 55, y - 6, 0 if x < 0 else 1))
    sym.append("T {@symname} 0 %d 0 0 0.2 0.2 {hcenter=true}" % (height + 5))
    sym.append("T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}")
    open(path + ".sym", "w").write("\n".join(sym) + "\n")
