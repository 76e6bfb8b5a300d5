#!/usr/bin/env python3

import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT = "sar_control"
PORTS = (["clk", "rst_n", "cmp", "test_mode"]
         + [f"tc{bit}" for bit in range(7, -1, -1)]
         + ["boot", "cal_we"]
         + [f"ca{bit}" for bit in range(3, -1, -1)]
         + [f"cw{bit}" for bit in range(11, -1, -1)]
         + ["trk", "sample_boot"]
         + [f"{short}{bit}" for short in ("pr", "pn", "nr", "nn") for bit in range(6, -1, -1)]
         + [f"d{bit}" for bit in range(7, -1, -1)]
         + ["valid", "decision", "decision_valid"]
         + [f"cc{bit}" for bit in range(11, -1, -1)]
         + ["cal_valid", "dvdd", "dvss"])
VECTORS = {"test_code": "tc", "cal_addr": "ca", "cal_wdata": "cw", "dac_p_rp": "pr", "dac_p_rn": "pn",
           "dac_n_rp": "nr", "dac_n_rn": "nn", "data": "d", "cal_code": "cc"}
SUPPLIES = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "dvss", "VNB": "dvss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def fail(message):
    sys.exit(f"gates_to_spice: {message}")


# KIT CELLS
def kit_cells(path):
    """{cell: (ports, text)} of every subcircuit in the kit's netlist."""
    lines, joined = path.read_text().split("\n"), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    cells, name = {}, None
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, ports, body = words[1], words[2:], [line]
        elif name:
            body.append(line)
            if words and words[0].lower() == ".ends":
                cells[name] = (ports, "\n".join(body))
                name = None
    return cells


def transistors(text):
    return sum(1 for line in text.split("\n") if re.match(r"(?i)^[xm]\S*\s.*\bsky130_fd_pr__\w*fet\w*", line))


# VERILOG NETLIST
def read_netlist(path):
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", path.read_text(), flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        fail(f"{path}: no module found")
    body = module[3]

    widths = {}
    for direction, msb, lsb, names in re.findall(r"\b(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body):
        for name in names.replace(",", " ").split():
            widths[name] = (direction, int(msb) if msb else None, int(lsb) if lsb else None)

    aliases = []
    for left, right in re.findall(r"\bassign\s+(\S+)\s*=\s*([^;]+?)\s*;", body):
        if re.match(r"\d+'", right):
            fail(f"{path}: constant assignment to {left}; map constants to tie cells")
        aliases.append((left, right))

    instances = []
    pattern = r"(?<![\w$\\])(\\?[\w$]+)\s+(\\\S+|[\w$]+)\s*\((\s*\..*?)\)\s*;"
    for cell, name, pins in re.findall(pattern, body, re.S):
        if cell in ("input", "output", "wire", "assign", "module"):
            continue
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins):
            if net.startswith("{") or re.match(r"\d+'", net):
                fail(f"{path}: {name}.{pin} is connected to {net}")
            connections[pin] = net
        instances.append((cell, name, connections))
    return module[1], widths, aliases, instances


def bit_name(net):
    """Canonical Verilog bit name, with escapes and spaces removed."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    return re.sub(r"\s+", "", net)


def spice_node(net):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if match and match[1] in VECTORS:
        return f"{VECTORS[match[1]]}{match[2]}"
    node = re.sub(r"[^\w]", "_", net).strip("_")
    return node if node and not node[0].isdigit() else f"n{node}"


# CONVERSION
def convert(netlist, kit, out, cell_file):
    module, widths, aliases, instances = read_netlist(netlist)
    if module != "sar_control":
        fail(f"{netlist}: top module is {module}, not sar_control")
    cells = kit_cells(kit)

    # Port bits, MSB first, must give the subcircuit's port list.
    port_bits = []
    for name, (direction, msb, lsb) in widths.items():
        bits = [name] if msb is None else [f"{name}[{index}]" for index in range(msb, lsb - 1, -1)]
        port_bits += bits
    expected = [port for port in PORTS if port not in ("dvdd", "dvss")]
    if [spice_node(bit) for bit in port_bits] != expected:
        fail(f"{netlist}: ports {[spice_node(bit) for bit in port_bits]} differ from {expected}")

    # Merge assigned nets, keeping a port name where there is one.
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = set(port_bits)
    for left, right in aliases:
        a, b = root(bit_name(left)), root(bit_name(right))
        if a == b:
            continue
        if a in ports and b in ports:
            fail(f"{netlist}: ports {a} and {b} are joined; buffer one of them")
        parent[b if a in ports else a] = a if a in ports else b

    lines = [f".include {cell_file.name}", "", f".subckt {SUBCKT} {' '.join(PORTS[:4])}"]
    for start in range(4, len(PORTS), 15):
        lines.append("+ " + " ".join(PORTS[start:start + 15]))

    used, count, devices, driven = {}, 0, 0, set()
    for cell, name, connections in instances:
        if cell not in cells:
            fail(f"{netlist}: {cell} is not a cell of the kit")
        kit_ports, text = cells[cell]
        nodes = []
        for pin in kit_ports:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(spice_node(root(bit_name(connections[pin]))))
                driven.add(root(bit_name(connections[pin])))
            else:
                nodes.append(f"open_{spice_node(bit_name(name))}_{pin.lower()}")
        unknown = set(connections) - set(kit_ports)
        if unknown:
            fail(f"{netlist}: {name} has pins {sorted(unknown)} that {cell} lacks")
        lines.append(f"x{spice_node(bit_name(name))} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1
        count += 1
        devices += transistors(text)
    lines += [f".ends {SUBCKT}", ""]

    # An output must come from a cell. The top bits of cal_wdata are wider than any register and
    # reach nothing, as an open input pin of the block.
    missing = [bit for bit in port_bits if root(bit) not in driven]
    outputs = [bit for bit in missing if widths[bit.split("[")[0]][0] == "output"]
    if outputs:
        fail(f"{netlist}: outputs {outputs} reach no cell")

    out.write_text("\n".join(lines))
    cell_file.write_text("\n\n".join(cells[cell][1] for cell in sorted(used)) + "\n")
    return count, devices, used, [bit for bit in missing if bit not in outputs]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys gate netlist (Verilog)")
    parser.add_argument("output", type=Path, help="SPICE subcircuit to write")
    parser.add_argument("--kit", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE)
    args = parser.parse_args()

    cell_file = args.output.with_name(args.output.stem + "_cells.spice")
    count, devices, used, unused = convert(args.netlist, args.kit, args.output, cell_file)
    print(f"cells = {count}")
    print(f"unused inputs = {' '.join(unused) or 'none'}")
    print(f"transistors = {devices}")
    for cell in sorted(used):
        print(f"  {cell} {used[cell]}")


if __name__ == "__main__":
    main()
