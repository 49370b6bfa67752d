#!/usr/bin/env python3
"""Proportional charge pump schematic"""
import sys

import xschem
from xschem import four_digits as num

PORTS = [("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb"),
         ("ipin", "loop_en"), ("iopin", "i_bias"), ("ipin", "v_mid"),
         ("opin", "v_prop"), ("iopin", "vdd"), ("iopin", "vss")]

# name, type, d, g, s, b, w(um), l(um), ng, reason
MOS = [
    # bias mirrors
    ("MPD", "p", "i_bias", "i_bias", "vdd", "vdd", 96, 2, 8, "W=96u L=2u: Vsg 0.52 V at 64 uA, 0.60 V at 120 uA, low Vdsat for v_prop 0.9 V"),
    ("MPU", "p", "up_src", "i_bias", "vdd", "vdd", 96, 2, 8, "copy of MPD: UP source"),
    ("MPR", "p", "dn_gate", "i_bias", "vdd", "vdd", 96, 2, 8, "copy of MPD: feeds the DN diode"),
    ("MND", "n", "dn_gate", "dn_gate", "vss", "vss", 32, 4, 8, "W=32u L=4u: Vgs 0.43 V, L=4u against DIBL"),
    ("MNS", "n", "dn_src", "dn_gate", "vss", "vss", 32, 4, 8, "copy of MND: DN sink"),
    # steering
    ("MPSP", "p", "v_prop", "up_prop_b", "up_src", "vdd", 2, 0.13, 1, "W=2u: 0.1 V drop at v_prop 0.9 V, MPU stays saturated"),
    ("MPSD", "p", "dump", "up_dump_b", "up_src", "vdd", 2, 0.13, 1, "same as MPSP so up_src sees one load"),
    ("MNSP", "n", "v_prop", "dn_prop", "dn_src", "vss", 1, 0.13, 1, "W=1u: 80 mV drop at v_prop 0.3 V, centers the UP/DN match with MPSP"),
    ("MNSD", "n", "dump", "dn_dump", "dn_src", "vss", 1, 0.13, 1, "same as MNSP"),
    # switch gating
    ("MNE", "n", "loop_en_b", "loop_en", "vss", "vss", 0.5, 0.13, 1, "min inverter, static"),
    ("MPE", "p", "loop_en_b", "loop_en", "vdd", "vdd", 1, 0.13, 1, "min inverter, static"),
    ("MNA1", "n", "up_prop_b", "up", "nand_up", "vss", 1.1, 0.13, 1, "W=1.1u: fast fall opens MPSP early, up input 1.6u total"),
    ("MNA2", "n", "nand_up", "loop_en", "vss", "vss", 1.1, 0.13, 1, "stack partner of MNA1"),
    ("MPA1", "p", "up_prop_b", "up", "vdd", "vdd", 0.5, 0.13, 1, "W=0.5u: slow rise, UP charge per pulse equals DN"),
    ("MPA2", "p", "up_prop_b", "loop_en", "vdd", "vdd", 0.5, 0.13, 1, "matches MPA1"),
    ("MNB1", "n", "up_dump_b", "upb", "vss", "vss", 0.3, 0.13, 1, "upb input 1.6u total, same as up"),
    ("MNB2", "n", "up_dump_b", "loop_en_b", "vss", "vss", 0.3, 0.13, 1, "matches MNB1"),
    ("MPB1", "p", "nor_up", "loop_en_b", "vdd", "vdd", 1.3, 0.13, 1, "stack partner of MPB2"),
    ("MPB2", "p", "up_dump_b", "upb", "nor_up", "vdd", 1.3, 0.13, 1, "W=1.3u: series pull-up as fast as the NAND"),
    ("MNC1", "n", "dn_dump", "dn", "nand_dn", "vss", 0.6, 0.13, 1, "dn input 1.6u total"),
    ("MNC2", "n", "nand_dn", "loop_en", "vss", "vss", 0.6, 0.13, 1, "stack partner of MNC1"),
    ("MPC1", "p", "dn_dump", "dn", "vdd", "vdd", 1, 0.13, 1, "dn input 1.6u total"),
    ("MPC2", "p", "dn_dump", "loop_en", "vdd", "vdd", 1, 0.13, 1, "matches MPC1"),
    ("MNF1", "n", "dn_prop", "dnb", "vss", "vss", 0.3, 0.13, 1, "dnb input 1.6u total, same as dn"),
    ("MNF2", "n", "dn_prop", "loop_en_b", "vss", "vss", 0.3, 0.13, 1, "matches MNF1"),
    ("MPF1", "p", "nor_dn", "loop_en_b", "vdd", "vdd", 1.3, 0.13, 1, "stack partner of MPF2"),
    ("MPF2", "p", "dn_prop", "dnb", "nor_dn", "vdd", 1.3, 0.13, 1, "W=1.3u: series pull-up as fast as the NAND"),
    # hold gate
    ("MNH", "n", "v_prop", "loop_en_b", "v_mid", "vss", 0.5, 0.13, 1, "min size: carries only leakage"),
    ("MPH", "p", "v_prop", "loop_en", "v_mid", "vdd", 1, 0.13, 1, "min size: carries only leakage"),
    # dump follower
    ("MNT", "n", "ota_tail", "dn_gate", "vss", "vss", 4, 4, 1, "one finger of MND: 8 uA tail"),
    ("MNI1", "n", "ota_load", "v_mid", "ota_tail", "vss", 4, 1, 1, "W=4u L=1u: Vgs 0.33 V leaves 0.27 V on MNT"),
    ("MNI2", "n", "dump", "dump", "ota_tail", "vss", 4, 1, 1, "copy of MNI1, follower feedback"),
    ("MPL1", "p", "ota_load", "ota_load", "vdd", "vdd", 4, 1, 1, "W=4u L=1u: load mirror"),
    ("MPL2", "p", "dump", "ota_load", "vdd", "vdd", 4, 1, 1, "copy of MPL1"),
]

# name, kind, plus, minus, params, reason
PASSIVE = [
    ("RP", "rppd", "v_prop", "v_mid", "w=1e-6 l=15.2e-6", "W=1u L=15.2u: 4.0 kohm"),
    ("CP", "cmim", "v_prop", "v_mid", "w=44.7e-6 l=44.7e-6", "44.7u square: 3.0 pF, pole 13 MHz"),
    ("CD", "cmim", "dump", "vss", "w=18.2e-6 l=18.2e-6", "0.5 pF: holds dump through single UP or DN pulses"),
]

# Route per net, um
ROUTE = {"up": 15, "upb": 15, "dn": 15, "dnb": 15, "loop_en": 40, "loop_en_b": 40,
         "i_bias": 40, "v_mid": 60, "v_prop": 60, "vdd": 100, "vss": 100,
         "up_prop_b": 8, "up_dump_b": 8, "dn_prop": 8, "dn_dump": 8,
         "nand_up": 1, "nand_dn": 1, "nor_up": 1, "nor_dn": 1,
         "up_src": 15, "dn_src": 15, "dn_gate": 40, "dump": 40,
         "ota_tail": 5, "ota_load": 5}

NOTES = {
    "Switch gating": "The up NAND is skewed (N 1.1u, P 0.5u) because MPSP conducts only while its gate is below about 0.4 V.\nThe dn NAND keeps even sizes. Both give 13.5 fC per 200 ps pulse.",
    "Dump follower": "The dump node follows v_mid, not v_prop. C_p slows v_prop to icp x 8 uA / 3 pF, so at lock it stays within\na fraction of a mV of v_mid, and a single-pair follower could not cover v_prop from 0.3 to 0.9 V.",
}

path = xschem.output_path(__file__)
sheet = xschem.Sheet()
lines = sheet.lines
terminals = {}


def touch(net):
    terminals[net] = terminals.get(net, 0) + 1


# Place the ports and the title
for index, (sym, net) in enumerate(PORTS):
    lines.append(xschem.port(sym, index + 1, -400, -400 + 30 * index, net))
sheet.text(-400, -480, "Proportional charge pump and filter", 0.4)

# Draw the transistors, four to a row
groups = [("Bias mirrors", 0, 5), ("Steering", 5, 9), ("Switch gating", 9, 27),
          ("Hold gate", 27, 29), ("Dump follower", 29, 34)]
y0 = 0
for title, first, last in groups:
    sheet.text(0, y0 - 70, title, 0.3)
    if title in NOTES:
        sheet.text(600, y0 - 80, NOTES[title])
    for k, (name, kind, d, g, s, b, w, l, ng, reason) in enumerate(MOS[first:last]):
        x = (k % 4) * 600
        y = y0 + (k // 4) * 160
        lines.append(xschem.mos("nmos" if kind == "n" else "pmos", name, x, y, w, l, ng, num))
        top, bottom = (d, s) if kind == "n" else (s, d)
        sheet.label(x + 20, y - 30, top, True)
        sheet.label(x - 20, y, g, False)
        sheet.label(x + 20, y + 30, bottom, True)
        sheet.label(x + 20, y, b, True)
        sheet.text(x + 80, y - 10, reason)
        for net in (d, g, s, b):
            touch(net)
    y0 += ((last - first + 3) // 4) * 160 + 140

# Draw the filter
sheet.text(0, y0 - 70, "Filter", 0.3)
for k, (name, kind, plus, minus, params, reason) in enumerate(PASSIVE):
    x = k * 600
    if kind == "rppd":
        lines.append(xschem.instance("sg13g2_pr/rppd.sym", x, y0,
                                     f"name={name} {params} model=rppd body=vss spiceprefix=X b=0 m=1"))
        touch("vss")
    else:
        lines.append(xschem.instance("sg13g2_pr/cap_cmim.sym", x, y0,
                                     f"name={name} model=cap_cmim {params} m=1 spiceprefix=X"))
    sheet.label(x, y0 - 30, plus, True)
    sheet.label(x, y0 + 30, minus, True)
    sheet.text(x + 40, y0 - 10, reason)
    touch(plus)
    touch(minus)
y0 += 200

# Add the wire loads
sheet.text(0, y0 - 70, "Wire load", 0.3)
for k, net in enumerate(net for net in ROUTE if net != "vss"):
    farad = xschem.wire_capacitance(terminals.get(net, 0), ROUTE[net])
    x = (k % 8) * 250
    y = y0 + (k // 8) * 160
    lines.append(xschem.wire_load(f"CW{k + 1}", x, y, f"{farad:.1f}"))
    sheet.label(x, y - 30, net, True)
    sheet.label(x, y + 30, "vss", True)
    touch(net)
    touch("vss")

# Stop on a net without a route estimate
missing = set(terminals) - set(ROUTE)
if missing:
    sys.exit(f"no route estimate for {sorted(missing)}")

xschem.write(path, lines, -420, -90)
print(f"wrote {path}: {len(MOS)} MOS, {len(PASSIVE)} passives")
