#!/usr/bin/env python3
"""Write rx_vref.sch: the Vref ladder and its transmission-gate select tree, drawn as a circuit."""
from pathlib import Path

PITCH = 120          # ladder tap to tap
LADDER_X = 0
TREE_X = 240         # first level's nmos, right of the ladder
GATE_GAP = 220       # nmos to pmos within a gate
STAGE = 480          # level to level
TOP = -700           # vdd rail
LEVELS = 6
TAPS = 1 << LEVELS
BOTTOM = (TAPS - 1) * PITCH + 400

NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
RPPD = 'sg13g2_pr/rppd.sym'
SWITCH = 'l=0.13u w=6u ng=2 m=1 model={} spiceprefix=X'
INVERTER = 'l=0.13u w={} ng=1 m=1 model={} spiceprefix=X'


class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.ports = {}
        self.count = 0

    def place(self, symbol, x, y, rot, flip, attributes):
        self.lines.append(f'C {{{symbol}}} {x} {y} {rot} {flip} {{{attributes}}}')

    def port(self, kind, x, y, net, flip=0):
        self.ports[net] = f'C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{len(self.ports)} lab={net}}}'

    def label(self, x, y, net, rot=0, flip=0, symbol='lab_pin.sym'):
        self.count += 1
        self.place(symbol, x, y, rot, flip, f'name=l{self.count} lab={net}')

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f'N {x1} {y1} {x2} {y2} {{}}')

    def text(self, x, y, words):
        self.lines.append(f'T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}')


def tap_y(tap):
    return (TAPS - 1 - tap) * PITCH


def transmission_gate(sheet, x, y, nmos, pmos, nmos_gate, pmos_gate):
    # nmos source and pmos drain take the input on the top bar, the output leaves from the bottom bar
    middle = y + 30
    sheet.place(NMOS, x, middle, 2, 1, f'name={nmos} ' + SWITCH.format('sg13_lv_nmos'))
    sheet.label(x - 20, middle, nmos_gate)
    sheet.label(x + 20, middle, 'vss', flip=1)
    pmos_x = x + GATE_GAP
    sheet.place(PMOS, pmos_x, middle, 2, 0, f'name={pmos} ' + SWITCH.format('sg13_lv_pmos'))
    sheet.label(pmos_x + 20, middle, pmos_gate, flip=1)
    sheet.label(pmos_x - 20, middle, 'vdd')
    sheet.wire((x + 20, y), (pmos_x - 20, y))
    sheet.wire((x + 20, y + 60), (pmos_x - 20, y + 60))
    return pmos_x - 20, y + 60


def inverter(sheet, x, name, net_in, net_out):
    """A static inverter in the code row, gate lead at x - 40 and output label at x + 100."""
    lead = x + 20
    sheet.place(PMOS, x, TOP + 100, 0, 0, f'name={name}p ' + INVERTER.format('2u', 'sg13_lv_pmos'))
    sheet.label(lead, TOP + 100, 'vdd', flip=1)
    sheet.place(NMOS, x, TOP + 220, 0, 0, f'name={name}n ' + INVERTER.format('1u', 'sg13_lv_nmos'))
    sheet.label(lead, TOP + 220, 'vss', flip=1)
    sheet.wire((x - 20, TOP + 100), (x - 40, TOP + 100), (x - 40, TOP + 160), (x - 40, TOP + 220), (x - 20, TOP + 220))
    sheet.label(x - 40, TOP + 160, net_in)
    sheet.wire((lead, TOP + 130), (lead, TOP + 160), (lead, TOP + 190))
    sheet.wire((lead, TOP + 160), (x + 100, TOP + 160))
    sheet.label(x + 100, TOP + 160, net_out, flip=1)
    sheet.wire((lead, TOP), (lead, TOP + 70))
    sheet.wire((lead, TOP + 250), (lead, TOP + 300))
    return lead


def code_inverters(sheet):
    sheet.text(400, TOP - 120, 'code buffers: each code pin sees one inverter, and two drive the gates of its level')
    leads = []
    for bit in range(LEVELS):
        x = 500 + 640 * bit
        sheet.port('ipin', x - 140, TOP + 160, f'code{bit}')
        sheet.wire((x - 140, TOP + 160), (x - 40, TOP + 160))
        leads.append(inverter(sheet, x, f'Mcb{bit}', f'code{bit}', f'codeb{bit}'))
        leads.append(inverter(sheet, x + 300, f'Mct{bit}', f'codeb{bit}', f'codet{bit}'))

    # vdd rail from the ladder, local vss rail below the row
    sheet.wire((LADDER_X, TOP), *[(lead, TOP) for lead in leads])
    sheet.wire((400, TOP + 300), *[(lead, TOP + 300) for lead in leads])
    sheet.label(400, TOP + 300, 'vss')


def ladder(sheet):
    x = LADDER_X
    sheet.text(x - 420, TOP + 300, 'ladder: 31.5 units, 63 units of 9.52 mV, 31.5 units')

    # Rtop from the vdd rail
    top = tap_y(TAPS - 1)
    sheet.place(RPPD, x, top - 60, 0, 0, 'name=Rtop w=2.8e-6 l=39.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1')
    sheet.text(x - 300, top - 70, '0.90 V at code 63, as Rbot')
    sheet.wire((x, TOP), (x, top - 90))
    sheet.wire((x, top - 30), (x, top))

    # units, tap[k + 1] above tap[k]
    for unit in range(TAPS - 2, -1, -1):
        y = tap_y(unit)
        sheet.place(RPPD, x, y - 60, 0, 0, f'name=Runit[{unit}] w=2.8e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1')
        sheet.wire((x, y - PITCH), (x, y - 90))
        sheet.wire((x, y - 30), (x, y))
    sheet.text(x - 300, tap_y(TAPS - 2) - 70, 'unit: 2.8 um wide, about 81 uA in the string at tt and 94 uA at ff, under 100')

    # Rbot to the vss rail
    bottom = tap_y(0)
    sheet.place(RPPD, x, bottom + 60, 0, 0, 'name=Rbot w=2.8e-6 l=39.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1')
    sheet.text(x - 420, bottom + 50, '0.30 V at code 0: 31.5 units including the end resistance')
    sheet.wire((x, bottom), (x, bottom + 30))
    sheet.wire((x, bottom + 90), (x, BOTTOM))


def select_tree(sheet):
    sheet.text(TREE_X - 60, -260, 'select tree, code0 at the taps')
    sheet.text(TREE_X - 60, -220, 'even tap, nmos half: 6 um gates, a one-LSB step within half an LSB in 51 ns at ss, samplers clocked')
    sheet.text(TREE_X - 60, -190, 'even tap, pmos half for taps above 0.6 V')
    sheet.text(TREE_X - 60, -160, 'odd tap, as even')

    # taps into the first level
    inputs = []
    for tap in range(TAPS):
        y = tap_y(tap)
        sheet.wire((LADDER_X, y), (LADDER_X + 100, y), (TREE_X + 20, y))
        sheet.label(LADDER_X + 100, y, f'tap[{tap}]', symbol='lab_wire.sym')
        inputs.append(y)

    for level in range(LEVELS):
        x = TREE_X + STAGE * level
        join = x + GATE_GAP + 100
        outputs = []
        for pair in range(len(inputs) // 2):
            index = '' if level == LEVELS - 1 else f'[{pair}]'
            even, odd = inputs[2 * pair], inputs[2 * pair + 1]
            code, codeb = f'codet{level}', f'codeb{level}'
            low = transmission_gate(sheet, x, even, f'Mne{level}{index}', f'Mpe{level}{index}', codeb, code)
            high = transmission_gate(sheet, x, odd, f'Mno{level}{index}', f'Mpo{level}{index}', code, codeb)

            # the pair meets midway, then runs on to the next level
            node = (low[1] + high[1]) // 2
            sheet.wire(low, (join, low[1]), (join, node))
            sheet.wire(high, (join, high[1]), (join, node))
            if level < LEVELS - 1:
                sheet.wire((join, node), (join + 40, node), (join + 180, node))
                sheet.label(join + 40, node, f'node{level + 1}[{pair}]', symbol='lab_wire.sym')
            outputs.append(node)
        inputs = outputs
    return join, inputs[0]


def decoupling(sheet, x, y):
    sheet.text(x + 160, y - 80, 'decoupling')
    cap = x + 200
    sheet.place('sg13g2_pr/cap_cmim.sym', cap, y + 60, 0, 0, 'name=Cdec model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X')
    sheet.text(cap + 20, y + 110, '2.7 pF against the StrongARMs\' kickback: ripple 1.4 to 2.4 mV p-p at the sampling edges with both samplers on PRBS data')
    wire = cap + 500
    sheet.place('sg13g2_pr/cap_cpara.sym', wire, y + 60, 0, 0, 'name=Cwire model=cparasitic C=10f spiceprefix=X')
    sheet.text(wire + 20, y + 160, 'vref route to both samplers')
    end = wire + 200
    sheet.wire((x, y), (cap, y), (wire, y), (end, y))
    sheet.wire((cap, y), (cap, y + 30))
    sheet.wire((wire, y), (wire, y + 30))
    sheet.wire((cap, y + 90), (cap, BOTTOM))
    sheet.wire((wire, y + 90), (wire, BOTTOM))
    sheet.wire((LADDER_X, BOTTOM), (cap, BOTTOM), (wire, BOTTOM))
    return end


def main(path=None):
    sheet = Sheet()
    sheet.text(-420, TOP + 60, 'Generated by gen_rx_vref.py.\nEdit the script and run it again, not this sheet.')
    code_inverters(sheet)
    ladder(sheet)
    join, vref = select_tree(sheet)
    end = decoupling(sheet, join, vref)
    sheet.port('opin', end, vref, 'vref')
    sheet.port('iopin', -420, TOP, 'vdd', flip=1)
    sheet.port('iopin', -420, BOTTOM, 'vss', flip=1)
    sheet.wire((-420, TOP), (LADDER_X, TOP))
    sheet.wire((-420, BOTTOM), (LADDER_X, BOTTOM))

    # ports first and in the symbol's order, so the netlist keeps its pin list
    order = [f'code{bit}' for bit in range(LEVELS - 1, -1, -1)] + ['vref', 'vdd', 'vss']
    lines = sheet.lines[:6] + [sheet.ports[net] for net in order] + sheet.lines[6:]
    path = Path(path) if path else Path(__file__).with_name('rx_vref.sch')
    path.write_text('\n'.join(lines) + '\n')


if __name__ == '__main__':
    main()
