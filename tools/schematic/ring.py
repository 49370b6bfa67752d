#!/usr/bin/env python3
"""Ring oscillator schematic"""
import xschem
from xschem import four_decimals as fmt

# Sizes, um
P = dict(
    min_w=4.0, min_l=0.5, nmin_w=1.0, nmin_l=0.5, nmin_s_w=1.0,
    int_w=1.0, int_l=0.5, rint_l=10.0, rint_w=0.5,
    prop_w=0.5, prop_l=0.5, rprop_l=28.0, rprop_w=0.5,
    pd_w=2.0, pd_l=0.26, ps_w=20.0, ps_ng=10,
    pn_w=2.0, nd_w=1.0, nd_l=0.26, ns_w=10.0, ns_ng=10,
    pi_w=6.0, pi_ng=2, ni_w=3.0, ni_ng=2,
    sw_w=0.22, sw_l=0.13,
    cap_w=2.1, cap_l=2.1, bank_w=0.5,
)


class Sheet(xschem.Sheet):
    def __init__(self):
        super().__init__()
        self.terms = {}

    def label(self, x, y, net, right=True):
        super().label(x, y, net, right)
        self.terms[net] = self.terms.get(net, 0) + 1

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1, why=''):
        self.lines.append(xschem.mos(kind, name, x, y, w, l, ng, fmt))
        top, bot = (d, s) if kind == 'nmos' else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y + 30, bot)
        self.label(x + 20, y, b)
        if why:
            self.text(x - 60, y + 50, why)

    def cap(self, name, x, y, top, bot, w, l, why=''):
        self.lines.append(xschem.instance('sg13g2_pr/cap_cmim.sym', x, y,
                                          'name=%s model=cap_cmim w=%se-6 l=%se-6 m=1 spiceprefix=X'
                                          % (name, fmt(w), fmt(l))))
        self.label(x, y - 30, top)
        self.label(x, y + 30, bot)
        if why:
            self.text(x - 60, y + 80, why)

    def res(self, name, x, y, p, m, w, l, why=''):
        self.lines.append(xschem.instance('sg13g2_pr/rppd.sym', x, y,
                                          'name=%s w=%se-6 l=%se-6 model=rppd body=vss spiceprefix=X b=0 m=1'
                                          % (name, fmt(w), fmt(l))))
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        if why:
            self.text(x - 60, y + 50, why)

    def wire(self, name, x, y, net, c):
        self.lines.append(xschem.wire_load(name, x, y, fmt(c)))
        self.label(x, y - 30, net)
        self.label(x, y + 30, 'vss')


def build(p):
    sh = Sheet()

    # Place the ports in subcircuit order
    ports = [('ipin', 'v_int'), ('ipin', 'v_prop'), ('iopin', 'i_min'),
             ('ipin', 'band3'), ('ipin', 'band2'), ('ipin', 'band1'), ('ipin', 'band0'),
             ('ipin', 'pulse'), ('opin', 'x0'), ('opin', 'x1'), ('opin', 'x2'),
             ('iopin', 'vdd'), ('iopin', 'vss')]
    for k, (kind, net) in enumerate(ports):
        sh.lines.append(xschem.port(kind, k + 1, -400, -600 + 30 * k, net))
    sh.text(-400, -800, 'Current-starved three-stage ring', 0.5)

    x0, y0, dx = 0, -600, 420
    sh.text(x0 - 60, y0 - 140, 'Replica V-to-I', 0.3)
    # Set the minimum current
    sh.mos('pmos', 'MPMIN', x0, y0, 'i_min', 'i_min', 'vdd', 'vdd', p['min_w'], p['min_l'], 1,
           'L=%su: 20 uA at about 0.6 V Vsg' % fmt(p['min_l']))
    sh.mos('pmos', 'MPMINM', x0 + dx, y0, 'min_n', 'i_min', 'vdd', 'vdd', p['min_w'], p['min_l'], 1,
           '1:1 copy of i_min')
    sh.mos('nmos', 'MNMIND', x0 + 2 * dx, y0, 'min_n', 'min_n', 'vss', 'vss', p['nmin_w'], p['nmin_l'], 1,
           'turns the floor into a sink')
    sh.mos('nmos', 'MNMIN', x0 + 3 * dx, y0, 'pg', 'min_n', 'vss', 'vss', p['nmin_s_w'], p['nmin_l'], 1,
           'W=%su: floor current into pg' % fmt(p['nmin_s_w']))

    # Convert the control voltages to current
    sh.mos('nmos', 'MNINT', x0 + 4 * dx, y0, 'pg', 'v_int', 's_int', 'vss', p['int_w'], p['int_l'], 1,
           'W/L=%su/%su: sets K_int' % (fmt(p['int_w']), fmt(p['int_l'])))
    sh.res('RINT', x0 + 4 * dx + 20, y0 + 160, 's_int', 'vss', p['rint_w'], p['rint_l'],
           '%s sq: linearizes K_int' % fmt(p['rint_l'] / p['rint_w']))
    sh.mos('nmos', 'MNPROP', x0 + 5 * dx, y0, 'pg', 'v_prop', 's_prop', 'vss', p['prop_w'], p['prop_l'], 1,
           'W/L=%su/%su: K_prop about 0.4 K_int' % (fmt(p['prop_w']), fmt(p['prop_l'])))
    sh.res('RPROP', x0 + 5 * dx + 20, y0 + 160, 's_prop', 'vss', p['rprop_w'], p['rprop_l'],
           '%s sq: linearizes K_prop' % fmt(p['rprop_l'] / p['rprop_w']))

    # Sum the currents and copy them to the NMOS reference
    sh.mos('pmos', 'MPD', x0 + 6 * dx, y0, 'pg', 'pg', 'vdd', 'vdd', p['pd_w'], p['pd_l'], 1,
           'L=%su: flicker, sums the control current' % fmt(p['pd_l']))
    sh.mos('pmos', 'MPN', x0 + 7 * dx, y0, 'ng', 'pg', 'vdd', 'vdd', p['pn_w'], p['pd_l'], 1,
           '1:1 copy to the NMOS reference')
    sh.mos('nmos', 'MND', x0 + 8 * dx, y0, 'ng', 'ng', 'vss', 'vss', p['nd_w'], p['nd_l'], 1,
           'L=%su: flicker, bottom reference' % fmt(p['nd_l']))

    # Draw the starved stages
    y1 = y0 + 400
    sh.text(x0 - 60, y1 - 140, 'Starved inverters', 0.3)
    nodes = ['x0', 'x1', 'x2']
    for k in range(3):
        inp, out = nodes[k], nodes[(k + 1) % 3]
        sp, sn = 'sp%d' % (k + 1), 'sn%d' % (k + 1)
        xs = x0 + k * 4 * dx
        m = p['ps_w'] / p['pd_w']
        sh.mos('pmos', 'MPS%d' % (k + 1), xs, y1, sp, 'pg', 'vdd', 'vdd', p['ps_w'], p['pd_l'], p['ps_ng'],
               '%g x MPD, L=%su for flicker' % (m, fmt(p['pd_l'])))
        sh.mos('pmos', 'MPI%d' % (k + 1), xs + dx, y1, out, inp, sp, 'vdd', p['pi_w'], 0.13, p['pi_ng'],
               'W=%su: stronger than MPS so the current sets the delay' % fmt(p['pi_w']))
        sh.mos('nmos', 'MNI%d' % (k + 1), xs + 2 * dx, y1, out, inp, sn, 'vss', p['ni_w'], 0.13, p['ni_ng'],
               'W=%su: stronger than MNS so the current sets the delay' % fmt(p['ni_w']))
        sh.mos('nmos', 'MNS%d' % (k + 1), xs + 3 * dx, y1, sn, 'ng', 'vss', 'vss', p['ns_w'], p['nd_l'], p['ns_ng'],
               '%g x MND, L=%su for flicker' % (p['ns_w'] / p['nd_w'], fmt(p['nd_l'])))

    # Draw the band capacitor banks
    y2 = y1 + 400
    sh.text(x0 - 60, y2 - 140, 'Band capacitors, code 0 is the fastest', 0.3)
    bits = ['band0', 'band1', 'band2', 'band3']
    cunit = p['cap_w'] * p['cap_l'] * 1.5 + 2 * (p['cap_w'] + p['cap_l']) * 0.04
    count = 0
    for k, node in enumerate(nodes):
        yb = y2 + k * 420
        xc = x0
        for bit in range(4):
            bottom = '%s_b%d' % (node, bit)
            for u in range(1 << bit):
                count += 1
                sh.cap('CB%d' % count, xc, yb, node, bottom, p['cap_w'], p['cap_l'],
                       'unit %.1f fF: code 0 to 1 step near 10%%' % cunit if u == 0 and bit == 0 else '')
                xc += 120
            w = p['bank_w'] * (1 << bit)
            ng = max(1, (1 << bit) // 2)
            sh.mos('nmos', 'MNB%d%d' % (k, bit), xc + 40, yb, bottom, bits[bit], 'vss', 'vss', w, 0.13, ng,
                   'W=%su: R_on*C well below a stage delay' % fmt(w))
            xc += 260

    # Draw the injection switch and the dummy loads
    y3 = y2 + 3 * 420 + 200
    sh.text(x0 - 60, y3 - 140, 'Injection switch and load balance', 0.3)
    sh.mos('nmos', 'MNSW', x0, y3, 'x0', 'pulse', 'vss', 'vss', p['sw_w'], p['sw_l'], 1,
           'W=%su: beta 0.2 to 0.5 at 800 MHz' % fmt(p['sw_w']))
    sh.mos('nmos', 'MNSWD1', x0 + dx, y3, 'x1', 'vss', 'vss', 'vss', p['sw_w'], p['sw_l'], 1,
           'dummy of MNSW drain on x1')
    sh.mos('nmos', 'MNSWD2', x0 + 2 * dx, y3, 'x2', 'vss', 'vss', 'vss', p['sw_w'], p['sw_l'], 1,
           'dummy of MNSW drain on x2')
    # Dummy inverter on x0 matches the buf and div inputs
    sh.mos('pmos', 'MPLD0', x0 + 3 * dx, y3, 'dum0', 'x0', 'vdd', 'vdd', 1.2, 0.13, 1, 'dummy of the buf input')
    sh.mos('nmos', 'MNLD0', x0 + 4 * dx, y3, 'dum0', 'x0', 'vss', 'vss', 0.5, 0.13, 1, 'dummy of the buf input')
    # Load x2 like a flip-flop D input
    sh.mos('pmos', 'MPLD2', x0 + 5 * dx, y3, 'dum2', 'x2', 'vdd', 'vdd', 0.42, 0.13, 1, 'dummy of a dfrbp_1 D input')
    sh.mos('nmos', 'MNLD2', x0 + 6 * dx, y3, 'dum2', 'x2', 'vss', 'vss', 0.42, 0.13, 1, 'dummy of a dfrbp_1 D input')

    # Add the wire loads
    y4 = y3 + 300
    sh.text(x0 - 60, y4 - 140, 'Estimated wire loads', 0.3)
    loads = wire_loads(p, sh.terms)
    for k, (net, c) in enumerate(loads):
        sh.wire('CW%d' % (k + 1), x0 + k * 160, y4, net, c)
    return sh.lines


def wire_loads(p, terms):
    route = {'x0': 45, 'x1': 45, 'x2': 45, 'pg': 60, 'ng': 40, 'i_min': 20, 'min_n': 10,
             's_int': 5, 's_prop': 5, 'v_int': 20, 'v_prop': 20, 'pulse': 10,
             'dum0': 2, 'dum2': 2}
    out = []
    for net in sorted(terms):
        if net in ('vdd', 'vss') or net.startswith('band'):
            continue
        n = terms[net]
        r = route.get(net, 5)
        if '_b' in net:
            r = 3 + 1.5 * n
        c = xschem.wire_capacitance(n, r)
        out.append((net, round(c, 1)))
    # Give the ring nodes one value because their outside loads are balanced too
    ring = max(c for net, c in out if net in ('x0', 'x1', 'x2'))
    return [(net, ring if net in ('x0', 'x1', 'x2') else c) for net, c in out]


if __name__ == '__main__':
    path = xschem.output_path(__file__)
    xschem.write(path, build(P), -420, -650)
    print('wrote %s' % path)
