#!/usr/bin/env python3
"""Feedback divider schematic"""
import xschem
from xschem import four_digits as fmt

path = xschem.output_path(__file__)

devices = []   # (kind, name, pins dict, params dict, reason)
stdcells = []  # (cell, name, pins dict)
route = {}     # net -> expected route length in um
counter = {"m": 0, "x": 0}


def mos(kind, d, g, s, w, reason, l=0.13):
    counter["m"] += 1
    body = "vss" if kind == "n" else "vdd"
    devices.append((kind, f"M{counter['m']}", dict(d=d, g=g, s=s, b=body), dict(w=w, l=l), reason))


def std(cell, **pins):
    counter["x"] += 1
    stdcells.append((cell, f"x{counter['x']}", pins))


def inverter(a, y, wn, wp, reason_n, reason_p):
    mos("p", y, a, "vdd", wp, reason_p)
    mos("n", y, a, "vss", wn, reason_n)


def size(width, scale):
    return max(0.3, round(width * scale / 0.05) * 0.05)


def stages23(prefix, clock, s1, out, s3n, s3p, why3, s2n=1.0, scale=1.0, why_s2n=None, why_s3n=None):
    # Stage 2 precharges on clock low, stage 3 holds on clock low
    s2 = f"{prefix}_s2"
    w_pre, s2n, s3n, s3p = size(1.0, scale), size(s2n, scale), size(s3n, scale), size(s3p, scale)
    mos("p", s2, clock, "vdd", w_pre, f"W={w_pre:g}u: precharges s2 in half a period")
    why_s2n = why_s2n or f"W={s2n:g}u: s2 falls before stage 3 can sag"
    mos("n", s2, s1, f"{prefix}_x2", s2n, why_s2n)
    mos("n", f"{prefix}_x2", clock, "vss", s2n, why_s2n)
    mos("p", out, s2, "vdd", s3p, f"W={s3p:g}u: {why3}")
    why_s3n = why_s3n or f"W={s3n:g}u: output fall, about half the rise strength"
    mos("n", out, s2, f"{prefix}_x3", s3n, why_s3n)
    mos("n", f"{prefix}_x3", clock, "vss", s3n, why_s3n)


def divide_flop(k, clock, p, scale=1.0):
    # Fo+ = not(Fo or Mo and p), so the low phase is stretched once per cycle
    fo, mo, pre = f"fo{k}", f"mo{k}", f"fo{k}"
    wp, wn = size(1.0, scale), size(0.5, scale)
    stack = f"W={wp:g}u: 3-high pull-up charges s1 in half a period"
    mos("p", f"{pre}_p1", mo, "vdd", wp, stack)
    mos("p", f"{pre}_p1", p, "vdd", wp, stack)
    mos("p", f"{pre}_p2", fo, f"{pre}_p1", wp, stack)
    mos("p", f"{pre}_s1", clock, f"{pre}_p2", wp, stack)
    mos("n", f"{pre}_s1", fo, "vss", wn, f"W={wn:g}u: s1 may fall during the whole cycle")
    mos("n", f"{pre}_s1", mo, f"{pre}_n1", wn, f"W={wn:g}u: swallow pull-down, one cycle to settle")
    mos("n", f"{pre}_n1", p, "vss", wn, f"W={wn:g}u: swallow pull-down, one cycle to settle")
    stages23(pre, clock, f"{pre}_s1", fo, 1.5, 2.0, "clocks the next cell", scale=scale)


def mod_flop(k, clock, fo_n, mi_n, scale=1.0, s2n=1.0, why_s2n=None):
    # Mo+ = Fo and modin, a single-cycle pulse so Mo never holds high across an edge
    pre = f"mo{k}"
    wp, wn = size(1.0, scale), size(0.5, scale)
    stack = f"W={wp:g}u: 3-high NOR pull-up"
    mos("p", f"{pre}_p1", fo_n, "vdd", wp, stack)
    mos("p", f"{pre}_p2", clock, f"{pre}_p1", wp, stack)
    mos("p", f"{pre}_s1", mi_n, f"{pre}_p2", wp, f"W={wp:g}u: late input next to s1")
    mos("n", f"{pre}_s1", fo_n, "vss", wn, f"W={wn:g}u: NOR pull-down, not critical")
    mos("n", f"{pre}_s1", mi_n, "vss", wn, f"W={wn:g}u: NOR pull-down, not critical")
    stages23(pre, clock, f"{pre}_s1", f"mo{k}", 0.75, 1.0, "two gate loads", s2n=s2n, scale=scale,
             why_s2n=why_s2n)


# Buffer the input clock
inverter("clk", "clk_n", 0.5, 1.2, "W=0.5u: fixed, loads x2 like buf loads x1", "W=1.2u: fixed, same as buf first stage")
inverter("clk_n", "clk_int", 1.5, 3.0, "W=1.5u: fanout 3 into 13 um of clock gates", "W=3u: rise equal to fall")

# Chain cells 1 to 3, fastest first
clocks = {1: "clk_int", 2: "fo1", 3: "fo2"}
prog = {1: "n0", 2: "n1", 3: "n2"}
scales = {1: 1.0, 2: 0.6, 3: 0.6}
for k in (1, 2, 3):
    divide_flop(k, clocks[k], prog[k], scales[k])
    std("inv_1", A=f"fo{k}", Y=f"fo{k}_n")

# Cell 1 takes the stage-2 node of Mo2 because it settles one gate earlier and is valid while Fo1 is high
mod_flop(1, "clk_int", "fo1_n", "mo2_s2")
mod_flop(2, "fo1", "fo2_n", "mi2_n", s2n=2.0, why_s2n="W=2u: mo2_s2 also feeds cell 1 and the retimer")
mod_flop(3, "fo2", "fo3_n", "vss", scales[3])
std("inv_1", A="mo2", Y="mo2_n")

# Bypass cell 3 when n3 is low, which extends the range
std("inv_1", A="n3", Y="n3_n")
std("nor2_1", A="mo3", B="n3_n", Y="mi2_n")

# Retime Mo2 on the input clock
# Mo2_s2 sets rt at the first edge and Mo2_n holds it for the rest of the pulse.
mos("p", "rt_p1", "clk_int", "vdd", 1.0, "W=1u: NAND pull-up, 2-high")
mos("p", "rt_s1", "mo2_s2", "rt_p1", 1.0, "W=1u: set path, timing critical")
mos("p", "rt_s1", "mo2_n", "rt_p1", 1.0, "W=1u: hold path")
mos("n", "rt_s1", "mo2_s2", "rt_n1", 0.5, "W=0.5u: NAND pull-down, not critical")
mos("n", "rt_n1", "mo2_n", "vss", 0.5, "W=0.5u: NAND pull-down, not critical")
stages23("rt", "clk_int", "rt_s1", "rt", 0.4, 1.5, "drives the output buffer", s2n=1.5,
         why_s2n="W=1.5u: s2 falls fast, rt sags less while held high",
         why_s3n="W=0.4u: weak pull-down limits the held-high sag")

# Drive the output
inverter("rt", "fb_n", 0.75, 1.5, "W=0.75u: taper of about 3", "W=1.5u: rise equal to fall")
inverter("fb_n", "fb", 2.0, 4.0, "W=2u: two flop clocks and 20 fF of wire", "W=4u: rise equal to fall")

route.update({"clk_int": 15, "fo1": 8, "fo2": 8, "fb": 5, "clk": 2, "vdd": 40,
              "n0": 5, "n1": 5, "n2": 5, "n3": 5})

# Sum the terminals on every net
terminals = {}
for kind, name, pins, par, why in devices:
    for t in ("d", "g", "s"):
        terminals[pins[t]] = terminals.get(pins[t], 0) + 1
for cell, name, pins in stdcells:
    for net in pins.values():
        terminals[net] = terminals.get(net, 0) + 1
    terminals["vdd"] += 1

# Place the ports
sheet = xschem.Sheet()
lines = sheet.lines
ports = [("ipin", "clk"), ("ipin", "n3"), ("ipin", "n2"), ("ipin", "n1"), ("ipin", "n0"),
         ("opin", "fb"), ("iopin", "vdd"), ("iopin", "vss")]
for i, (kind, net) in enumerate(ports):
    lines.append(xschem.port(kind, i + 1, -400, -400 + 30 * i, net))

# Draw the transistors, eight to a row
for i, (kind, name, pins, par, why) in enumerate(devices):
    x, y = 300 * (i % 8), 200 * (i // 8)
    lines.append(xschem.mos("nmos" if kind == "n" else "pmos", name, x, y, par["w"], par["l"], 1, fmt))
    top, bottom = ("d", "s") if kind == "n" else ("s", "d")
    sheet.label(x + 20, y - 30, pins[top], 1)
    sheet.label(x - 20, y, pins["g"], 0)
    sheet.label(x + 20, y + 30, pins[bottom], 1)
    sheet.label(x + 20, y, pins["b"], 1)
    if why:
        sheet.text(x - 20, y + 45, why)

# Draw the standard cells
base = 200 * (len(devices) // 8 + 2)
for i, (cell, name, pins) in enumerate(stdcells):
    x, y = 300 * (i % 6), base + 150 * (i // 6)
    lines.append(xschem.instance(f"sg13g2_stdcells/sg13g2_{cell}.sym", x, y,
                                 f"name={name} VDD=vdd VSS=vss prefix=sg13g2_"))
    if cell == "inv_1":
        sheet.label(x - 40, y, pins["A"], 0)
        sheet.label(x + 40, y, pins["Y"], 1)
    else:
        sheet.label(x - 60, y - 20, pins["A"], 0)
        sheet.label(x - 60, y + 20, pins["B"], 0)
        sheet.label(x + 60, y, pins["Y"], 1)

# Add the wire loads
base += 150 * (len(stdcells) // 6 + 2)
nets = sorted(n for n in terminals if n != "vss")
for i, net in enumerate(nets):
    x, y = 150 * (i % 10), base + 150 * (i // 10)
    cap = xschem.wire_capacitance(terminals[net], route.get(net, 3))
    lines.append(xschem.wire_load(f"C{i + 1}", x, y, fmt(cap)))
    sheet.label(x, y - 30, net, 1)
    sheet.label(x, y + 30, "vss", 1)

xschem.write(path, lines, -420, -450)
print(f"wrote {path}: {len(devices)} MOS, {len(stdcells)} cells, {len(nets)} wire loads")
