#!/usr/bin/env python3
"""Bias cell schematic"""
from collections import defaultdict

import xschem
from xschem import four_decimals as fmt

RS_L = 28.6      # core degeneration resistor length, um (w=1u)
RC_L = 36.0      # cascode-shift resistor length, um (w=0.5u)
RDIV_L = 62.0    # v_mid divider unit length, um (w=0.5u)

path = xschem.output_path(__file__)
sheet = xschem.Sheet()
lines = sheet.lines
terminals = defaultdict(int)


def label(x, y, net, right=True):
    # Name each label by the line count so far, as the committed schematic does
    lines.append(xschem.label(len(lines), x, y, net, right))


def mos(kind, name, x, y, w, l, ng, d, g, s, reason):
    bulk = "vss" if kind == "nmos" else "vdd"
    lines.append(xschem.mos(kind, name, x, y, w, l, ng, fmt))
    if kind == "nmos":
        label(x + 20, y - 30, d)
        label(x + 20, y + 30, s)
    else:
        label(x + 20, y - 30, s)
        label(x + 20, y + 30, d)
    label(x - 20, y, g, right=False)
    label(x + 20, y, bulk)
    for net in (d, g, s):
        terminals[net] += 1
    sheet.text(x + 60, y - 20, reason)


def rppd(name, x, y, w, l, plus, minus, reason):
    lines.append(xschem.instance("sg13g2_pr/rppd.sym", x, y,
                                 f"name={name} w={fmt(w)}e-6 l={fmt(l)}e-6 model=rppd body=vss spiceprefix=X b=0 m=1"))
    label(x, y - 30, plus)
    label(x, y + 30, minus)
    for net in (plus, minus):
        terminals[net] += 1
    sheet.text(x + 40, y - 20, reason)


def cmim(name, x, y, w, l, top, bottom, reason):
    lines.append(xschem.instance("sg13g2_pr/cap_cmim.sym", x, y,
                                 f"name={name} model=cap_cmim w={fmt(w)}e-6 l={fmt(l)}e-6 m=1 spiceprefix=X"))
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    for net in (top, bottom):
        terminals[net] += 1
    sheet.text(x + 40, y - 20, reason)


# Place ports in subcircuit order
ports = [("ipin", n) for n in ("icp3", "icp2", "icp1", "icp0")]
ports += [("opin", n) for n in ("i_int", "i_prop", "i_ring", "i_inj", "v_mid")]
ports += [("iopin", n) for n in ("vdd", "vss")]
for index, (kind, net) in enumerate(ports):
    lines.append(xschem.port(kind, index + 1, -600, -400 + 30 * index, net))

# Draw the core
X0, Y0 = 0, 0
sheet.text(X0 - 40, Y0 - 140, "constant-gm core, K = 4, 8 uA")
mos("pmos", "M3", X0, Y0, 4, 1, 2, "ncasc", "pgate", "vdd", "W=4u L=1u: 8 uA, matches M4")
mos("pmos", "M4", X0 + 400, Y0, 4, 1, 2, "pgate", "pgate", "vdd", "W=4u L=1u: 8 uA diode")
rppd("RC", X0, Y0 + 140, 0.5, RC_L, "ncasc", "nbias", "18.6k: cascode gate 0.15 V above nbias")
mos("nmos", "MC1", X0, Y0 + 280, 8, 0.5, 8, "nbias", "ncasc", "nfoot", "L=0.5u cascode: low Vgs for headroom")
mos("nmos", "M1", X0, Y0 + 420, 8, 1, 8, "nfoot", "nbias", "vss", "mirror master, 1 uA per 1u x 1u finger")
for index in range(4):
    x = X0 + 400 + 400 * index
    mos("nmos", f"MC2{'ABCD'[index]}", x, Y0 + 280, 8, 0.5, 8, "pgate", "ncasc", "nfoot2",
        "K = 4: unit repeat, matches M2 Vds to M1")
    mos("nmos", f"M2{'ABCD'[index]}", x, Y0 + 420, 8, 1, 8, "nfoot2", "nbias", "nres",
        "K = 4: repeat of M1")
rppd("RS", X0 + 2000, Y0 + 420, 1, RS_L, "nres", "vss", "7.4k: sets 8 uA core current")

# Draw the start-up
XS = X0 + 2300
sheet.text(XS - 40, Y0 - 140, "start-up, idle once nbias is up")
mos("pmos", "MSU", XS, Y0, 0.5, 20, 1, "nstart", "vss", "vdd", "L=20u: weak pull-up, about 1 uA")
mos("nmos", "MSD", XS, Y0 + 280, 8, 1, 8, "nstart", "nbias", "vss", "copy of M1: sinks 8 uA, outruns pull-up")
mos("nmos", "MSI", XS + 400, Y0 + 140, 1, 0.5, 1, "pgate", "nstart", "vss", "pulls pgate down from the zero state")

# Draw the scaled outputs
YO = Y0 + 700
sheet.text(X0 - 40, YO - 140, "i_int legs, 1 uA units")
column = 0
for bit in range(4):
    for unit in range(2 ** bit):
        x = X0 + 400 * column
        mos("nmos", f"MIC{bit}_{unit}", x, YO, 1, 0.5, 1, f"int_top{bit}", "ncasc", f"int_foot{bit}_{unit}",
            "L=0.5u cascode, 1 uA per finger")
        mos("nmos", f"MI{bit}_{unit}", x, YO + 140, 1, 1, 1, f"int_foot{bit}_{unit}", "nbias", "vss",
            "1 uA unit, L=1u: matching")
        column += 1
    width = max(0.5, 0.25 * 2 ** bit)
    mos("nmos", f"MIS{bit}", X0 + 400 * (column - 1), YO - 140, width, 0.13, max(1, 2 ** bit // 4), "i_int",
        f"icp{bit}", f"int_top{bit}", "series switch, below 40 mV at leg current")

YP = YO + 500
sheet.text(X0 - 40, YP - 140, "i_prop legs, 8 uA units")
column = 0
for bit in range(4):
    for unit in range(2 ** bit):
        x = X0 + 400 * column
        mos("nmos", f"MPC{bit}_{unit}", x, YP, 8, 0.5, 8, f"prop_top{bit}", "ncasc", f"prop_foot{bit}_{unit}",
            "cascode, repeat of MC1")
        mos("nmos", f"MP{bit}_{unit}", x, YP + 140, 8, 1, 8, f"prop_foot{bit}_{unit}", "nbias", "vss",
            "8 uA unit, repeat of M1")
        column += 1
    mos("nmos", f"MPS{bit}", X0 + 400 * (column - 1), YP - 140, 2 ** bit, 0.13, 2 ** bit,
        "i_prop", f"icp{bit}", f"prop_top{bit}", "series switch, 1u per 8 uA: below 20 mV")

# Draw the fixed outputs
YF = YP + 500
sheet.text(X0 - 40, YF - 140, "fixed outputs, 20 uA each")
mos("nmos", "MRC", X0, YF, 20, 0.5, 20, "i_ring", "ncasc", "ring_foot", "cascode, 20 fingers like MC1")
mos("nmos", "MR", X0, YF + 140, 20, 1, 20, "ring_foot", "nbias", "vss", "20 uA: 20 unit fingers")
mos("nmos", "MJC", X0 + 600, YF, 20, 0.5, 20, "i_inj", "ncasc", "inj_foot", "cascode, 20 fingers like MC1")
mos("nmos", "MJ", X0 + 600, YF + 140, 20, 1, 20, "inj_foot", "nbias", "vss", "20 uA: 20 unit fingers")

# Draw the mid-supply reference
XM = X0 + 1600
sheet.text(XM - 40, YF - 140, "v_mid divider and decoupling")
rppd("RT", XM, YF, 0.5, RDIV_L, "vdd", "v_mid", "32k: 16k Thevenin, 19 uA")
rppd("RB", XM, YF + 140, 0.5, RDIV_L, "v_mid", "vss", "repeat of RT")
for index in range(4):
    cmim(f"CM{index + 1}", XM + 300 + 200 * index, YF + 70, 32, 32, "v_mid", "vss", "32u x 32u: 1.5 pF unit")

# Estimate the route per net, um
route = defaultdict(lambda: 10)
route.update({"nbias": 200, "ncasc": 150, "pgate": 60, "vdd": 200, "i_int": 60, "i_prop": 80,
              "i_ring": 20, "i_inj": 20, "v_mid": 60, "nfoot2": 40, "nres": 10})
for bit in range(4):
    route[f"icp{bit}"] = 20
    route[f"int_top{bit}"] = 5 * 2 ** bit
    route[f"prop_top{bit}"] = 10 * 2 ** bit

# Add the wire loads
YC = YF + 400
sheet.text(X0 - 40, YC - 140, "wire load")
nets = sorted(n for n in terminals if n != "vss")
for index, net in enumerate(nets):
    value = xschem.wire_capacitance(terminals[net], route[net])
    x = X0 + 200 * (index % 12)
    y = YC + 160 * (index // 12)
    lines.append(xschem.wire_load(f"CW{index + 1}", x, y, fmt(value)))
    label(x, y - 30, net)
    label(x, y + 30, "vss")

xschem.write(path, lines, -620, -450)
print(f"wrote {path}: {sum(1 for l in lines if l.startswith('C {sg13g2_pr/sg13'))} MOS devices")
