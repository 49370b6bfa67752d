#!/usr/bin/env python3
"""Injection pulse generator schematic"""
import xschem
from xschem import four_digits as fmt

# Sizes, um
P = dict(
    diode_w=2.0, diode_l=0.5, diode_units=2,
    starve_units=12,
    decap_w=8.0,
    in_n=1.0, in_p=2.0,
    buf_n=0.4, buf_p=0.9,
    clk_n=0.8, clk_p=1.8,
    csw_p=2.0, cpull_n=1.0,
    cunit_w=5.8, cunit_sw=2.0,
    cthr_n=0.5, cthr_p=1.2,
    fine_n=0.6, fine_p=1.1,
    funit_w=1.14, funit_sw=0.3,
    fn_n=0.5, fn_p=1.2,
    edge_n=1.0, edge_p=2.4,
    width_n=1.0, width_p=2.0,
    late_n=1.6, late_p=3.4,
    arm_n=0.4, arm_p=1.0,
    nand_n=2.0, nand_p=1.6, nand_p_small=0.5,
    drv_n=2.0, drv_p=4.0, drv_ng=2,
    dummy_w=4.4,
    sdly1_n=2.0, sdly1_p=0.8, sdly2_n=0.6, sdly2_p=3.0,
)

PORTS = [
    ("ref", "ipin"), ("inj_en", "ipin"),
    ("trim7", "ipin"), ("trim6", "ipin"), ("trim5", "ipin"), ("trim4", "ipin"),
    ("trim3", "ipin"), ("trim2", "ipin"), ("trim1", "ipin"), ("trim0", "ipin"),
    ("i_bias", "iopin"), ("x0", "ipin"), ("x1", "ipin"),
    ("pulse", "opin"), ("late0", "opin"), ("late1", "opin"),
    ("vdd", "iopin"), ("vss", "iopin"),
]

# Route per net, um (default 5)
ROUTE = {
    "i_bias": 20, "starve": 5, "ref_n": 10, "ref_buf": 15, "arm": 10, "ref_clk": 60,
    "coarse": 60, "fine": 30, "edge": 15, "edge_late_n": 15,
    "pulse_n": 5, "sample_n": 5, "pulse": 5, "sample_edge": 5, "sample_clk": 20,
    "en_q": 30, "vdd": 100,
    **{f"trim{b}_q": (25 if b >= 5 else 20 + 3 * (1 << b)) for b in range(8)},
}

devices = []
sections = []


def section(title, note=None):
    sections.append((title, len(devices), note))


def mos(kind, name, w, l, d, g, s, b, reason=None, ng=1):
    devices.append(dict(kind=kind, name=name, w=w, l=l, ng=ng,
                        pins=dict(D=d, G=g, S=s, B=b), reason=reason))


def nmos(name, w, d, g, s="vss", l=0.13, reason=None, ng=1):
    mos("nmos", name, w, l, d, g, s, "vss", reason, ng)


def pmos(name, w, d, g, s="vdd", l=0.13, reason=None, ng=1):
    mos("pmos", name, w, l, d, g, s, "vdd", reason, ng)


def inv(name, a, y, wn, wp, reason_p, reason_n, l=0.13):
    pmos(f"MP{name}", wp, y, a, l=l, reason=reason_p)
    nmos(f"MN{name}", wn, y, a, l=l, reason=reason_n)


def cmim(name, w, top, bottom, reason=None):
    devices.append(dict(kind="cmim", name=name, w=w, l=w,
                        pins=dict(c0=top, c1=bottom), reason=reason))


def flop(name, clk, d, q, qn):
    devices.append(dict(kind="dff", name=name,
                        pins=dict(CLK=clk, D=d, RESET_B="vdd", Q=q, Q_N=qn)))


section("Bias diode and starving mirror")
for k in range(P["diode_units"]):
    pmos(f"MPB{k}", P["diode_w"], "i_bias", "i_bias", l=P["diode_l"],
         reason=f"{P['diode_w']}u/{P['diode_l']}u unit: two sit near 0.6 V at 20 uA, long L for matching")
for k in range(P["starve_units"]):
    pmos(f"MPS{k}", P["diode_w"], "starve", "i_bias", l=P["diode_l"],
         reason=f"10 uA unit, {P['starve_units']} give the ramp current")
cmim("CB0", P["decap_w"], "i_bias", "vdd",
     reason=f"{P['decap_w']}u square, about 100 fF: holds the mirror gate against kicks")

section("Input buffer and retiming clock")
inv("IN", "ref", "ref_n", P["in_n"], P["in_p"],
    f"{P['in_p']}u: drives the coarse switch, arm and ref_buf",
    f"{P['in_n']}u: the ref rising edge starts the ramp")
inv("RB", "ref_n", "ref_buf", P["buf_n"], P["buf_p"],
    f"{P['buf_p']}u: light load, replica arm and clock inverter",
    f"{P['buf_n']}u: timing of ref_buf is not critical")
inv("RC", "ref_buf", "ref_clk", P["clk_n"], P["clk_p"],
    f"{P['clk_p']}u: drives nine flop clock pins",
    f"{P['clk_n']}u: drives nine flop clock pins")

section("Retiming flops, loaded on the falling edge of ref")
flop("XR8", "ref_clk", "inj_en", "en_q", "en_qn")
for b in range(7, -1, -1):
    flop(f"XR{b}", "ref_clk", f"trim{b}", f"trim{b}_q", f"trim{b}_qn")

section("Coarse delay, PMOS-starved ramp into a binary cap bank")
pmos("MPC", P["csw_p"], "coarse", "ref_n", s="starve",
     reason=f"{P['csw_p']}u: small drop at {10 * P['starve_units']} uA above the ramp")
nmos("MNC", P["cpull_n"], "coarse", "ref_n",
     reason=f"{P['cpull_n']}u: clears the ramp and bank while ref is low")
inv("CT", "coarse", "coarse_n", P["cthr_n"], P["cthr_p"],
    f"{P['cthr_p']}u: trip near vdd/2, small gate load on the ramp",
    f"{P['cthr_n']}u: trip near vdd/2, small gate load on the ramp")
unit = 0
for bit, count in ((5, 1), (6, 2), (7, 4)):
    for k in range(count):
        nmos(f"MNCU{unit}", P["cunit_sw"], f"coarse_bot{unit}", f"trim{bit}_q",
             reason=f"{P['cunit_sw']}u: bottom-plate switch, RC far below the step")
        cmim(f"CCU{unit}", P["cunit_w"], "coarse", f"coarse_bot{unit}",
             reason=f"{P['cunit_w']}u square, 51 fF: 0.25 ns at the ramp current")
        unit += 1

section("Fine delay, plain inverter into a binary cap bank")
inv("FD", "coarse_n", "fine", P["fine_n"], P["fine_p"],
    f"{P['fine_p']}u: about 10 ps per unit cap",
    f"{P['fine_n']}u: clears the fine node while ref is low")
inv("FN", "fine", "fine_n", P["fn_n"], P["fn_p"],
    f"{P['fn_p']}u: restores the fine ramp", f"{P['fn_n']}u: restores the fine ramp")
inv("ED", "fine_n", "edge", P["edge_n"], P["edge_p"],
    f"{P['edge_p']}u: drives both cutters and the width chain",
    f"{P['edge_n']}u: drives both cutters and the width chain")
unit = 0
for bit in range(5):
    for k in range(1 << bit):
        nmos(f"MNFU{unit}", P["funit_sw"], "fine", f"trim{bit}_q", s=f"fine_cap{unit}",
             reason=f"{P['funit_sw']}u: small junction on the fine node when off")
        cmim(f"CFU{unit}", P["funit_w"], f"fine_cap{unit}", "vss",
             reason=f"{P['funit_w']}u square, smallest MIM: 2.1 fF unit")
        unit += 1

section("Pulse width chain")
inv("W1", "edge", "width1", P["width_n"], P["width_p"],
    "three stages set the 115 ps width", "three stages set the 115 ps width")
inv("W2", "width1", "width2", P["width_n"], P["width_p"],
    "three stages set the 115 ps width", "three stages set the 115 ps width")
inv("W3", "width2", "edge_late_n", P["late_n"], P["late_p"],
    f"{P['late_p']}u: drives both cutters", f"{P['late_n']}u: drives both cutters")

section("Arm, ref high and injection enabled",
        "Codes and enable change in the low half of ref. The arm and ref_buf inputs of the cutters "
        "block any glitch of the delay line while the new code settles.")
pmos("MPA0", P["arm_p"], "arm_s", "ref_n", reason=f"{P['arm_p']}u series pair: arm settles long before the edge")
pmos("MPA1", P["arm_p"], "arm", "en_qn", s="arm_s", reason=f"{P['arm_p']}u series pair: arm settles long before the edge")
nmos("MNA0", P["arm_n"], "arm", "ref_n", reason=f"{P['arm_n']}u: disarms when ref falls")
nmos("MNA1", P["arm_n"], "arm", "en_qn", reason=f"{P['arm_n']}u: disarms when injection is off")


def cutter(tag, out, late, arm, drive, drv_out, replica):
    gates = ("edge", late, arm)
    nodes = (out, f"{tag}_s1", f"{tag}_s2", "vss")
    for k, g in enumerate(gates):
        nmos(f"MN{tag.upper()}{k}", P["nand_n"], nodes[k], g, s=nodes[k + 1],
             reason=f"{P['nand_n']}u three-stack: fast fall, edge input on top" if k == 0
             else f"{P['nand_n']}u three-stack" + (", tied on in the replica" if replica and k == 1 else ""))
        width = P["nand_p"] if k == 1 else P["nand_p_small"]
        reason = (f"{width}u: ends the pulse" if not replica else f"{width}u: tied off, load as in the cutter") \
            if k == 1 else f"{width}u: idle pull-up, small to unload the input"
        pmos(f"MP{tag.upper()}{k}", width, out, g, reason=reason)
    pmos(f"MP{drive}", P["drv_p"], drv_out, out, ng=P["drv_ng"],
         reason=f"{P['drv_p']}u in {P['drv_ng']} fingers: fast rise into 4u gate plus 5 fF")
    nmos(f"MN{drive}", P["drv_n"], drv_out, out,
         reason=f"{P['drv_n']}u: fast fall into 4u gate plus 5 fF")


section("Cutter and pulse driver")
cutter("cut", "pulse_n", "edge_late_n", "arm", "DRV", "pulse", False)

section("Sampler clock replica",
        "The replica keeps the rising edge only, because the flops need a longer clock high time "
        "than the pulse. SD1 and SD2 then delay the clock by the flop setup time, so the flops "
        "sample x0 and x1 at the pulse edge.")
cutter("rep", "sample_n", "vdd", "ref_buf", "DRR", "sample_edge", True)
nmos("MND", P["dummy_w"], "vss", "sample_edge",
     reason=f"{P['dummy_w']}u dummy gate: replica load equals the pull-down gate and wire")

inv("SD1", "sample_edge", "sample_delay", P["sdly1_n"], P["sdly1_p"],
    f"{P['sdly1_p']}u: low trip, SD1 and SD2 add the 50 ps flop setup time",
    f"{P['sdly1_n']}u: low trip, SD1 and SD2 add the 50 ps flop setup time")
inv("SD2", "sample_delay", "sample_clk", P["sdly2_n"], P["sdly2_p"],
    f"{P['sdly2_p']}u: high trip, drives two flop clocks",
    f"{P['sdly2_n']}u: high trip, drives two flop clocks")

section("Samplers of the ring nodes")
flop("XS0", "sample_clk", "x0", "late0", "late0_n")
flop("XS1", "sample_clk", "x1", "late1", "late1_n")

# Estimate the wire loads
terms = {}
for dev in devices:
    for pin, net in dev["pins"].items():
        terms[net] = terms.get(net, 0) + 1
wires = []
for net in sorted(terms):
    if net == "vss":
        continue
    c = xschem.wire_capacitance(terms[net], ROUTE.get(net, 5))
    wires.append((net, round(c, 1)))

# Map each pin to its offset from the symbol origin
PIN_XY = {
    "nmos": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "pmos": dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
    "cmim": dict(c0=(0, -30), c1=(0, 30)),
    "cpara": dict(c0=(0, -30), c1=(0, 30)),
    "dff": dict(CLK=(-90, -20), D=(-90, 0), RESET_B=(-90, 20), Q=(90, -20), Q_N=(90, 0)),
}
path = xschem.output_path(__file__)
sheet = xschem.Sheet()
lines = sheet.lines

# Place the ports
for k, (net, kind) in enumerate(PORTS):
    lines.append(xschem.port(kind, k + 1, -400, -600 + 30 * k, net))

# Draw each section, eight devices to a row
cols = 8
row = 0
bounds = [start for _, start, _ in sections[1:]] + [len(devices)]
for (title, start, note), end in zip(sections, bounds):
    sheet.text(0, row * 250 - 150, title, 0.4)
    if note:
        sheet.text(1000, row * 250 - 140, note, 0.25)
    for k, dev in enumerate(devices[start:end]):
        x = (k % cols) * 450
        y = (row + k // cols) * 250
        kind = dev["kind"]
        if kind in ("nmos", "pmos"):
            lines.append(xschem.mos(kind, dev["name"], x, y, dev["w"], dev["l"], dev["ng"], fmt))
        elif kind == "cmim":
            lines.append(xschem.instance("sg13g2_pr/cap_cmim.sym", x, y,
                                         f"name={dev['name']} model=cap_cmim w={fmt(dev['w'])}e-6 "
                                         f"l={fmt(dev['l'])}e-6 m=1 spiceprefix=X"))
        elif kind == "dff":
            x += 100
            lines.append(xschem.instance("sg13g2_stdcells/sg13g2_dfrbp_1.sym", x, y,
                                         f"name={dev['name']} VDD=vdd VSS=vss prefix=sg13g2_"))
        for pin, net in dev["pins"].items():
            px, py = PIN_XY[kind][pin]
            sheet.label(x + px, y + py, net, px >= 0)
        if dev.get("reason"):
            sheet.text(x - 20, y + 45, dev["reason"], 0.15)
    row += (end - start + cols - 1) // cols + 1

# Add the wire loads
base = (row + 1) * 250
sheet.text(0, base - 100, "Estimated wire loads", 0.3)
for k, (net, c) in enumerate(wires):
    x = (k % 12) * 200
    y = base + (k // 12) * 150
    lines.append(xschem.wire_load(f"CW{k}", x, y, c))
    sheet.label(x, y - 30, net, True)
    sheet.label(x, y + 30, "vss", True)

xschem.write(path, lines, -420, -650)
print(f"wrote {path}: {len(devices)} devices, {len(wires)} wire loads")
