#!/usr/bin/env python3
"""Integral charge pump schematic"""
import xschem
from xschem import four_decimals as fmt

PORTS = [
    ("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb"),
    ("ipin", "loop_en"), ("iopin", "i_bias"), ("ipin", "v_mid"),
    ("opin", "v_int"), ("iopin", "vdd"), ("iopin", "vss"),
]

# Sizes, um
S = dict(
    wp=32, lp=4, ngp=8,
    wn_lo=4, ln_lo=4, wn_hi=32, ln_hi=1, ng_hi=4,
    wtail_n=4, ltail_n=4, ng_tail_n=1,
    wsw_p=1, wsw_n=1,
    wpin=4, lpin=0.5, wnin=4, lnin=0.5,
    wnload=2, lnload=1, wpload=6, lpload=1,
    whold_n=0.5, whold_p=0.5,
    cunit=28.8, cdump=18,
    up_nand_p=0.5, up_nand_n=0.7, upb_nor_p=1.0, upb_nor_n=0.3,
    dnb_nor_p=1.0, dnb_nor_n=0.3, dn_nand_p=0.5, dn_nand_n=0.5,
)

# name, type, drain, gate, source, bulk, w, l, ng, reason
P = "pmos"
N = "nmos"
GROUPS = [
    ("Bias mirrors", [
        ("Mbias", P, "i_bias", "i_bias", "vdd", "vdd", S["wp"], S["lp"], S["ngp"],
         "W=32u L=4u: 0.5 V Vsg at 8 uA, long for output resistance"),
        ("Mup", P, "up_source", "i_bias", "vdd", "vdd", S["wp"], S["lp"], S["ngp"],
         "UP source, 1:1. W=32u: stays saturated at v_int 0.9 V (ss)"),
        ("Mref", P, "bias_n", "i_bias", "vdd", "vdd", S["wp"], S["lp"], S["ngp"],
         "1:1 copy into the NMOS diode"),
        ("Mtail_p", P, "ota_p_tail", "i_bias", "vdd", "vdd", S["wp"], S["lp"], S["ngp"],
         "1:1 copy, tail of the PMOS-input follower"),
        ("Mdiode_lo", N, "bias_n_mid", "bias_n", "vss", "vss", S["wn_lo"], S["ln_lo"], 1,
         "NMOS diode, lower half. Matches Mdn_lo"),
        ("Mdiode_hi", N, "bias_n", "bias_n", "bias_n_mid", "vss", S["wn_hi"], S["ln_hi"], S["ng_hi"],
         "upper half, 8x the W/L: self-cascode"),
        ("Mdn_lo", N, "dn_mid", "bias_n", "vss", "vss", S["wn_lo"], S["ln_lo"], 1,
         "DN sink, 1:1. A plain NMOS copy drifts 11% over 0.3-0.9 V"),
        ("Mdn_hi", N, "dn_sink", "bias_n", "dn_mid", "vss", S["wn_hi"], S["ln_hi"], S["ng_hi"],
         "self-cascode top: DN within 2.5% of UP over 0.3-0.9 V"),
        ("Mtail_n", N, "ota_n_tail", "bias_n", "vss", "vss", S["wtail_n"], S["ltail_n"], S["ng_tail_n"],
         "single 4u/4u: 1.05 I, needs less Vds than a self-cascode"),
    ]),
    ("Steering switches", [
        ("Mup_int", P, "v_int", "up_to_int_b", "up_source", "vdd", S["wsw_p"], 0.13, 1,
         "W=1u: 0.1 V drop at 9 uA, keeps UP saturated at ss"),
        ("Mup_dump", P, "dump", "up_to_dump_b", "up_source", "vdd", S["wsw_p"], 0.13, 1,
         "matches Mup_int"),
        ("Mdn_int", N, "v_int", "dn_from_int", "dn_sink", "vss", S["wsw_n"], 0.13, 1,
         "W=1u: 70 mV drop at 9 uA, small channel charge"),
        ("Mdn_dump", N, "dump", "dn_from_dump", "dn_sink", "vss", S["wsw_n"], 0.13, 1,
         "matches Mdn_int"),
        ("Men_p", P, "loop_en_b", "loop_en", "vdd", "vdd", 0.5, 0.13, 1, "static enable, minimum size"),
        ("Men_n", N, "loop_en_b", "loop_en", "vss", "vss", 0.3, 0.13, 1, "static enable, minimum size"),
    ]),
    ("Switch drive, up pair", [
        ("Mup_nand_pa", P, "up_to_int_b", "up", "vdd", "vdd", S["up_nand_p"], 0.13, 1,
         "1.2u of gate on up"),
        ("Mup_nand_pb", P, "up_to_int_b", "loop_en", "vdd", "vdd", S["up_nand_p"], 0.13, 1,
         "nand2 pull-up"),
        ("Mup_nand_na", N, "up_to_int_b", "up", "up_stack", "vss", S["up_nand_n"], 0.13, 1,
         "W=0.7u: early turn-on, lock charge near zero"),
        ("Mup_nand_nb", N, "up_stack", "loop_en", "vss", "vss", S["up_nand_n"], 0.13, 1,
         "stacked with Mup_nand_na"),
        ("Mupb_nor_pb", P, "upb_stack", "loop_en_b", "vdd", "vdd", S["upb_nor_p"], 0.13, 1,
         "nor2 pull-up stack"),
        ("Mupb_nor_pa", P, "up_to_dump_b", "upb", "upb_stack", "vdd", S["upb_nor_p"], 0.13, 1,
         "1.3u of gate on upb"),
        ("Mupb_nor_na", N, "up_to_dump_b", "upb", "vss", "vss", S["upb_nor_n"], 0.13, 1,
         "nor2 pull-down"),
        ("Mupb_nor_nb", N, "up_to_dump_b", "loop_en_b", "vss", "vss", S["upb_nor_n"], 0.13, 1,
         "keeps the dump switch on while disabled"),
    ]),
    ("Switch drive, dn pair", [
        ("Mdnb_nor_pb", P, "dnb_stack", "loop_en_b", "vdd", "vdd", S["dnb_nor_p"], 0.13, 1,
         "nor2 pull-up stack"),
        ("Mdnb_nor_pa", P, "dn_from_int", "dnb", "dnb_stack", "vdd", S["dnb_nor_p"], 0.13, 1,
         "1.3u of gate on dnb"),
        ("Mdnb_nor_na", N, "dn_from_int", "dnb", "vss", "vss", S["dnb_nor_n"], 0.13, 1,
         "nor2 pull-down"),
        ("Mdnb_nor_nb", N, "dn_from_int", "loop_en_b", "vss", "vss", S["dnb_nor_n"], 0.13, 1,
         "keeps the v_int switch off while disabled"),
        ("Mdn_nand_pa", P, "dn_from_dump", "dn", "vdd", "vdd", S["dn_nand_p"], 0.13, 1,
         "1.0u of gate on dn"),
        ("Mdn_nand_pb", P, "dn_from_dump", "loop_en", "vdd", "vdd", S["dn_nand_p"], 0.13, 1,
         "nand2 pull-up"),
        ("Mdn_nand_na", N, "dn_from_dump", "dn", "dn_stack", "vss", S["dn_nand_n"], 0.13, 1,
         "nand2 pull-down stack"),
        ("Mdn_nand_nb", N, "dn_stack", "loop_en", "vss", "vss", S["dn_nand_n"], 0.13, 1,
         "stacked with Mdn_nand_na"),
    ]),
    ("Dump follower, two input pairs in parallel", [
        ("Mpin_int", P, "ota_p_mirror", "v_int", "ota_p_tail", "ota_p_tail", S["wpin"], S["lpin"], 1,
         "PMOS pair works below 0.6 V. Bulk on tail for headroom"),
        ("Mpin_dump", P, "dump", "dump", "ota_p_tail", "ota_p_tail", S["wpin"], S["lpin"], 1,
         "matches Mpin_int"),
        ("Mpload_diode", N, "ota_p_mirror", "ota_p_mirror", "vss", "vss", S["wnload"], S["lnload"], 1,
         "L=1u: mirror load"),
        ("Mpload_out", N, "dump", "ota_p_mirror", "vss", "vss", S["wnload"], S["lnload"], 1,
         "matches Mpload_diode"),
        ("Mnin_int", N, "ota_n_mirror", "v_int", "ota_n_tail", "vss", S["wnin"], S["lnin"], 1,
         "NMOS pair works above 0.5 V. W=4u: weak inversion"),
        ("Mnin_dump", N, "dump", "dump", "ota_n_tail", "vss", S["wnin"], S["lnin"], 1,
         "matches Mnin_int"),
        ("Mnload_diode", P, "ota_n_mirror", "ota_n_mirror", "vdd", "vdd", S["wpload"], S["lpload"], 1,
         "W=6u: mirror saturated at dump 0.9 V"),
        ("Mnload_out", P, "dump", "ota_n_mirror", "vdd", "vdd", S["wpload"], S["lpload"], 1,
         "matches Mnload_diode"),
    ]),
    ("Hold to v_mid", [
        ("Mhold_n", N, "v_int", "loop_en_b", "v_mid", "vss", S["whold_n"], 0.13, 1,
         "transmission gate, on while loop_en is low"),
        ("Mhold_p", P, "v_int", "loop_en", "v_mid", "vdd", S["whold_p"], 0.13, 1,
         "transmission gate, on while loop_en is low"),
    ]),
]
DEVICES = [d for _, group in GROUPS for d in group]

# Route per net, um (default 10)
ROUTE = {"v_int": 150, "dump": 30, "vdd": 200, "i_bias": 40, "bias_n": 40,
         "loop_en": 40, "loop_en_b": 40, "up_source": 10, "dn_sink": 10}

path = xschem.output_path(__file__)
sheet = xschem.Sheet()
lines = sheet.lines
terms = {}


def count(net):
    terms[net] = terms.get(net, 0) + 1


# Place the ports
for i, (kind, net) in enumerate(PORTS):
    lines.append(xschem.port(kind, i + 1, -600, -900 + 30 * i, net))

# Draw the transistors, one row per group
DX, DY = 420, 300
row = 0
for title, group in GROUPS:
    y = row * DY
    sheet.text(-80, y - 110, title, 0.4)
    for column, (name, kind, d, g, s, b, w, l, ng, why) in enumerate(group):
        x = column * DX
        lines.append(xschem.mos(kind, name, x, y, w, l, int(ng), fmt))
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        sheet.label(x + 20, y - 30, top, 1)
        sheet.label(x - 20, y, g, 0)
        sheet.label(x + 20, y + 30, bottom, 1)
        sheet.label(x + 20, y, b, 1)
        sheet.text(x - 80, y + 50, why)
        for net in (d, g, s, b):
            count(net)
    row += 1

# Draw the capacitors
base_y = row * DY + 100
for i in range(16):
    x = i * 120
    lines.append(xschem.instance("sg13g2_pr/cap_cmim.sym", x, base_y,
                                 f"name=Cint{i + 1} model=cap_cmim w={fmt(S['cunit'])}u l={fmt(S['cunit'])}u "
                                 "m=1 spiceprefix=X"))
    sheet.label(x, base_y - 30, "v_int", 1)
    sheet.label(x, base_y + 30, "vss", 1)
    count("v_int")
    count("vss")
sheet.text(-80, base_y - 110, "C_i: 16 units of 1.25 pF, 20 pF in all", 0.4)
x = 16 * 120
if S["cdump"] > 0:
    lines.append(xschem.instance("sg13g2_pr/cap_cmim.sym", x, base_y,
                                 f"name=Cdump model=cap_cmim w={fmt(S['cdump'])}u l={fmt(S['cdump'])}u "
                                 "m=1 spiceprefix=X"))
    sheet.label(x, base_y - 30, "dump", 1)
    sheet.label(x, base_y + 30, "vss", 1)
    sheet.text(x - 40, base_y + 50, "0.49 pF: holds dump within 30 mV through a 1 ns pulse, follower compensation")
    count("dump")

# Add a wire load on every net but vss
cap_y = base_y + 2 * DY
sheet.text(-80, cap_y - 110, "Wire load estimates", 0.4)
nets = sorted(n for n in terms if n != "vss")
for i, net in enumerate(nets):
    c = xschem.wire_capacitance(terms[net], ROUTE.get(net, 10))
    x = (i % 12) * 160
    y = cap_y + (i // 12) * 160
    lines.append(xschem.wire_load(f"Cw{i + 1}", x, y, fmt(c)))
    sheet.label(x, y - 30, net, 1)
    sheet.label(x, y + 30, "vss", 1)

xschem.write(path, lines, -620, -950)
print("wrote", path, len(DEVICES), "transistors,", len(nets), "wire loads")
