#!/usr/bin/env python3
"""Write rx_sampler.sch: the complementary-input StrongARM and its output latch, drawn as a circuit."""
import textwrap
from pathlib import Path

NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'

# widths in um, every device at l = 0.13 um unless given
SIZES = {
    'Mckp': 0.5, 'Mckn': 1, 'Mtail': 2, 'Mina': 6, 'Minb': 6, 'Msa': 1.3,
    'Msb': 1.3, 'Mpt': 2, 'Mipa': 8, 'Mipb': 8, 'Mlna': 1.4, 'Mlnb': 1.4,
    'Mlpa': 0.15, 'Mlpb': 0.15, 'Mroa': 0.42, 'Mrob': 0.42, 'Mrpa': 0.5, 'Mrpb': 0.5,
    'Mhoa': 0.25, 'Mhob': 0.25, 'Mdap': 1.02, 'Mdan': 0.24, 'Mdbp': 1.02, 'Mdbn': 0.24,
    'Meap': 0.16, 'Mean': 0.62, 'Mebp': 0.16, 'Mebn': 0.62, 'Mqp': 1.04, 'Mqn': 0.62,
    'Mbp': 1.04, 'Mbn': 0.62, 'Mkqp': 0.25, 'Mkqn': 0.22, 'Mkbp': 0.25, 'Mkbn': 0.22,
}
LENGTHS = {'Mhoa': 0.18, 'Mhob': 0.18}

# the reason for each size, written beside the device
NOTES = {
    'Mtail': 'clocked tail: with the sinks, sets how long the pairs integrate',
    'Mina': 'nmos pair: decides for Vref above about 0.5 V, wide for offset',
    'Mipa': 'pmos pair in its own well: decides for Vref below about 0.7 V',
    'Mpt': 'pmos pair current, under what one sink draws, so an input that swings after the decision cannot lift the losing side. Off in the low phase.',
    'Mckn': 'turns the pmos tail on as clk rises; keeps the operating point of a whole pin solvable',
    'Msa': 'sink: discharges pa where the nmos pair is off',
    'Mrpa': 'pa back at vdd within the low phase at ss. Smaller left the last decision behind.',
    'Mlna': 'regenerates near vdd while the loads hold oa and ob up',
    'Mlpa': 'minimum: restores the winning output late, so the start stays fast',
    'Mroa': 'resets oa within the low phase at ss',
    'Mhoa': 'weak load: keeps the common mode up while the latch decides',
    'Mdap': 'isolates oa from the output latch, trips above mid-rail',
    'Meap': 'drives the pull-up of q',
    'Mqp': 'sets q',
    'Mqn': 'clears q',
    'Mkqp': 'keeper: holds q for a strobe period, weak so the drivers win',
}
FINGER_WIDTH = 2.5   # wider devices are drawn with two fingers

# symbol pins relative to the symbol's origin, unflipped
PINS = {
    NMOS: {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
    PMOS: {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
}


class Sheet:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.ports = {}
        self.count = 0

    def device(self, symbol, name, x, y, flip=0):
        """Place a transistor; return its pins as {'d': (x, y), ...}."""
        width = SIZES[name]
        fingers = 2 if width >= FINGER_WIDTH else 1
        model = 'sg13_lv_nmos' if symbol == NMOS else 'sg13_lv_pmos'
        length = LENGTHS.get(name, 0.13)
        self.lines.append(f'C {{{symbol}}} {x} {y} 0 {flip} {{name={name} l={length:g}u w={width:g}u ng={fingers} m=1 '
                          f'model={model} spiceprefix=X}}')
        sign = -1 if flip else 1
        if name in NOTES:
            self.text(x - 70, y - 100, '\n'.join(textwrap.wrap(NOTES[name], 28)), 0.1)
        return {pin: (x + sign * dx, y + dy) for pin, (dx, dy) in PINS[symbol].items()}

    def port(self, kind, x, y, net, flip=0):
        self.ports[net] = f'C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{len(self.ports)} lab={net}}}'

    def label(self, point, net, flip=0, symbol='lab_pin.sym'):
        self.count += 1
        x, y = point
        self.lines.append(f'C {{{symbol}}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}')

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f'N {x1} {y1} {x2} {y2} {{}}')

    def text(self, x, y, words, size=0.2):
        self.lines.append(f'T {{{words}}} {x} {y} 0 0 {size} {size} {{}}')


VDD_RAIL = -300
PA_LINE = 0
TN_LINE = 140


def half(sheet, side):
    """One side of the StrongARM: the latch, its resets and load, the input devices and the sink.

    side -1 draws the in side (oa, pa) on the left, +1 the ref side (ob, pb) on the right."""
    left = side < 0
    flip = 1 if left else 0
    gate, suffix = ('in', 'a') if left else ('ref', 'b')
    inner, mid, outer, far = 200 * side, 380 * side, 540 * side, 700 * side

    # latch pmos and nmos, gates toward the middle
    latch_p = sheet.device(PMOS, f'Mlp{suffix}', inner, -200, flip)
    latch_n = sheet.device(NMOS, f'Mln{suffix}', inner, -80, flip)
    sheet.label(latch_p['b'], 'vdd', flip=1 - flip)
    sheet.label(latch_n['b'], 'vss', flip=1 - flip)
    x = latch_p['d'][0]
    sheet.wire(latch_p['s'], (x, VDD_RAIL))
    tap = (x, -130) if left else (x, -150)
    sheet.wire(latch_p['d'], (x, -150), (x, -130), latch_n['d'])

    # output reset and load beside it
    reset = sheet.device(PMOS, f'Mro{suffix}', mid, -200, flip)
    load = sheet.device(PMOS, f'Mho{suffix}', outer, -200, flip)
    for device, gate_net in ((reset, 'clk'), (load, 'vss')):
        sheet.label(device['g'], gate_net, flip=flip)
        sheet.label(device['b'], 'vdd', flip=1 - flip)
        sheet.wire(device['s'], (device['s'][0], VDD_RAIL))
    sheet.wire(load['d'], reset['d'], latch_p['d'])
    sheet.wire((load['s'][0], VDD_RAIL), (reset['s'][0], VDD_RAIL), (x, VDD_RAIL))
    sheet.label((load['s'][0], VDD_RAIL), 'vdd', flip=flip)

    # source node: the latch nmos, its reset, the sink, the input nmos and the input pmos
    sheet.wire(latch_n['s'], (x, PA_LINE))
    input_n = sheet.device(NMOS, f'Min{suffix}', inner, 80, flip)
    sheet.label(input_n['g'], gate, flip=1 - flip)
    sheet.label(input_n['b'], 'vss', flip=1 - flip)
    sheet.wire((x, PA_LINE), input_n['d'])
    sheet.wire(input_n['s'], (x, TN_LINE))
    sink = sheet.device(NMOS, f'Ms{suffix}', mid, 80, flip)
    sheet.label(sink['g'], 'clk', flip=flip)
    sheet.label(sink['b'], 'vss', flip=1 - flip)
    sheet.label(sink['s'], 'vss', flip=1 - flip)
    sheet.wire(sink['d'], (sink['d'][0], PA_LINE))
    drain_reset = sheet.device(PMOS, f'Mrp{suffix}', outer, -30, flip)
    sheet.label(drain_reset['g'], 'clk', flip=flip)
    sheet.label(drain_reset['b'], 'vdd', flip=1 - flip)
    sheet.label(drain_reset['s'], 'vdd', flip=1 - flip)
    input_p = sheet.device(PMOS, f'Mip{suffix}', far, -30, flip)
    sheet.label(input_p['g'], gate, flip=flip)
    sheet.label(input_p['b'], 'tp', flip=1 - flip)
    sheet.label(input_p['s'], 'tp', flip=1 - flip)
    sheet.wire(input_p['d'], drain_reset['d'], (sink['d'][0], PA_LINE), (x, PA_LINE))
    sheet.label((x, PA_LINE), 'pa' if left else 'pb', flip=flip, symbol='lab_wire.sym')
    return {'out': tap, 'latch_p_gate': latch_p['g'], 'latch_n_gate': latch_n['g'], 'tail': (x, TN_LINE)}


def cross_couple(sheet, left, right):
    """Each output to the other side's latch gates, through the middle of the sheet."""
    for source, gates, column, row in ((left['out'], right, 100, -130), (right['out'], left, -100, -150)):
        top, bottom = gates['latch_p_gate'], gates['latch_n_gate']
        sheet.wire(top, (column, top[1]), (column, row), (column, bottom[1]), bottom)
        sheet.wire(source, (column, row))


def core(sheet):
    left = half(sheet, -1)
    right = half(sheet, 1)
    cross_couple(sheet, left, right)

    # nmos tail on the middle of the tn line
    tail = sheet.device(NMOS, 'Mtail', -20, TN_LINE + 50)
    sheet.label(tail['g'], 'clk')
    sheet.label(tail['b'], 'vss', flip=1)
    sheet.label(tail['s'], 'vss', flip=1)
    sheet.wire(left['tail'], (0, TN_LINE), right['tail'])
    sheet.wire((0, TN_LINE), tail['d'])
    sheet.label((0, TN_LINE), 'tn', symbol='lab_wire.sym')

    # pmos tail, switched by the inverted clock
    ptail = sheet.device(PMOS, 'Mpt', -880, -120)
    sheet.label(ptail['b'], 'vdd', flip=1)
    sheet.label(ptail['s'], 'vdd', flip=1)
    sheet.label(ptail['d'], 'tp', flip=1)
    up = sheet.device(PMOS, 'Mckp', -1000, -180)
    down = sheet.device(NMOS, 'Mckn', -1000, -60)
    sheet.label(up['s'], 'vdd', flip=1)
    sheet.label(up['b'], 'vdd', flip=1)
    sheet.label(down['s'], 'vss', flip=1)
    sheet.label(down['b'], 'vss', flip=1)
    sheet.wire(up['g'], (-1040, -180), (-1040, -120), (-1040, -60), down['g'])
    sheet.wire((-1040, -120), (-1080, -120))
    sheet.label((-1080, -120), 'clk')
    sheet.wire(up['d'], (-980, -120), down['d'])
    sheet.wire((-980, -120), ptail['g'])
    sheet.label((-980, -120), 'ckb', symbol='lab_wire.sym')

    # labels where the outputs leave for the output stage
    sheet.wire((-220, -130), (-300, -130))
    sheet.label((-300, -130), 'oa')
    sheet.wire((220, -150), (300, -150))
    sheet.label((300, -150), 'ob', flip=1)


def inverter(sheet, names, x, y, source, sink):
    """Static inverter at column x: pmos over nmos, input on the left, output on the right."""
    up = sheet.device(PMOS, names[0], x, y)
    down = sheet.device(NMOS, names[1], x, y + 120)
    sheet.label(up['s'], 'vdd', flip=1)
    sheet.label(up['b'], 'vdd', flip=1)
    sheet.label(down['s'], 'vss', flip=1)
    sheet.label(down['b'], 'vss', flip=1)
    sheet.wire(up['g'], (x - 60, y), (x - 60, y + 60), (x - 60, y + 120), down['g'])
    sheet.wire((x - 60, y + 60), (x - 120, y + 60))
    sheet.label((x - 120, y + 60), source)
    sheet.wire(up['d'], (x + 20, y + 60), down['d'])
    sheet.wire((x + 20, y + 60), (x + 120, y + 60))
    sheet.label((x + 120, y + 60), sink, flip=1)


def output_stage(sheet):
    inverter(sheet, ('Mdap', 'Mdan'), 1100, -300, 'oa', 'set')
    inverter(sheet, ('Mdbp', 'Mdbn'), 1100, 0, 'ob', 'clr')
    inverter(sheet, ('Meap', 'Mean'), 1400, -300, 'set', 'setb')
    inverter(sheet, ('Mebp', 'Mebn'), 1400, 0, 'clr', 'clrb')

    # q: set through setb pulls it up, clr pulls it down, the keeper from qb holds it
    for column, (up, down, keeper), (up_gate, down_gate, held, other) in (
            (1800, ('Mqp', 'Mqn', ('Mkqp', 'Mkqn')), ('setb', 'clr', 'q', 'qb')),
            (2300, ('Mbp', 'Mbn', ('Mkbp', 'Mkbn')), ('clrb', 'set', 'qb', 'q'))):
        driver_up = sheet.device(PMOS, up, column, -200)
        driver_down = sheet.device(NMOS, down, column, -80)
        sheet.label(driver_up['g'], up_gate)
        sheet.label(driver_down['g'], down_gate)
        for device, rail in ((driver_up, 'vdd'), (driver_down, 'vss')):
            sheet.label(device['b'], rail, flip=1)
            sheet.label(device['s'], rail, flip=1)
        node = (column + 20, -140)
        sheet.wire(driver_up['d'], node, driver_down['d'])
        keep_up = sheet.device(PMOS, keeper[0], column + 200, -200)
        keep_down = sheet.device(NMOS, keeper[1], column + 200, -80)
        for device, rail in ((keep_up, 'vdd'), (keep_down, 'vss')):
            sheet.label(device['b'], rail, flip=1)
            sheet.label(device['s'], rail, flip=1)
        sheet.wire(keep_up['g'], (column + 140, -200), (column + 140, -80), keep_down['g'])
        sheet.wire((column + 140, -140), (column + 100, -140))
        sheet.label((column + 100, -140), other)
        sheet.wire(keep_up['d'], (column + 220, -140), keep_down['d'])
        sheet.wire(node, (column + 80, -140), (column + 80, -20), (column + 260, -20), (column + 260, -140),
                   (column + 220, -140))
        sheet.wire((column + 260, -20), (column + 320, -20))
        sheet.label((column + 320, -20), held, flip=1)


def ports(sheet):
    for net, kind, y in (('in', 'ipin', -500), ('ref', 'ipin', -470), ('clk', 'ipin', -440)):
        sheet.port(kind, -1100, y, net)
        sheet.wire((-1100, y), (-1040, y))
        sheet.label((-1040, y), net, flip=1)
    for net, kind, y in (('q', 'opin', -500), ('qb', 'opin', -470)):
        sheet.port(kind, 2800, y, net)
        sheet.wire((2740, y), (2800, y))
        sheet.label((2740, y), net)
    for net, y in (('vdd', -410), ('vss', -380)):
        sheet.port('iopin', -1100, y, net, flip=1)
        sheet.wire((-1100, y), (-1040, y))
        sheet.label((-1040, y), net, flip=1)


def main(path=None):
    sheet = Sheet()
    sheet.text(-1100, -640, 'Generated by gen_rx_sampler.py.\nEdit the script and run it again, not this sheet.')
    ports(sheet)
    core(sheet)
    output_stage(sheet)
    order = ['in', 'ref', 'clk', 'q', 'qb', 'vdd', 'vss']
    lines = sheet.lines[:6] + [sheet.ports[net] for net in order] + sheet.lines[6:]
    path = Path(path) if path else Path(__file__).with_name('rx_sampler.sch')
    path.write_text('\n'.join(lines) + '\n')


if __name__ == '__main__':
    main()
