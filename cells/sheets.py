import os
import sys

FORMAT = ('format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf '
          'ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"')
RESISTOR_FORMAT = 'format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L"'
CAPACITOR_FORMAT = 'format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"'
SYMBOL = {'nvt': ('sky130_fd_pr/nfet_03v3_nvt.sym', 'nfet_03v3_nvt'),
          'nlvt': ('sky130_fd_pr/nfet_01v8_lvt.sym', 'nfet_01v8_lvt'),
          'plvt': ('sky130_fd_pr/pfet_01v8_lvt.sym', 'pfet_01v8_lvt')}

# W and L in um of the latch devices of each latched cell; 'pair' is the
# input pair's device kind
LATCH = {
    # the thesis's cells at their plain sizes, for the comparison rows
    'toroid_sa_isolated': dict(pair=('nvt', 5, 0.8), iso=(1.5, 0.35), nl=(1, 0.35), pl=(1, 0.35)),
    'toroid_sa_conventional': dict(pair=('nvt', 5, 0.8), tail=(3, 0.35), nl=(1, 0.35), pl=(1, 0.35)),
    # the lane amplifier's latch, behind its preamplifier
    'toroid_sa_latch': dict(pair=('nlvt', 2, 0.5), iso=(1.5, 0.35), nl=(6, 0.35), pl=(6, 0.35),
                            equaliser=(1.68, 0.35)),
}

# the lane amplifier's preamplifier: native pair, lvt tail on NB, poly loads
PREAMP = dict(pair=(25, 0.8), tail=(8.8, 1), load=('res_xhigh_po_0p69', 16))

# W and L in um of one segment of each bias cell device, and the segment count
BIAS = dict(diode=(1, 1, 8), sink=(1, 1, 2), level=(0.5, 0.8, 4), mirror=(2.5, 1, 1), cascode=(2, 1, 1),
            line=(7.5, 5, 8), miller=(22.4, 22.4, 4))
BIAS_AMP = dict(pair=(0.5, 0.9, 2), load=(1.25, 2, 2), tail=(1, 1, 2))


class Sheet:
    def __init__(self):
        self.items = []
    def device(self, kind, name, x, y, flip, w, l, body):
        sym, model = SYMBOL[kind]
        self.items.append(f'C {{{sym}}} {x} {y} 0 {flip} {{name={name}\nW={w}\nL={l}\nnf=1\nmodel={model}\nspiceprefix=X\n{FORMAT}}}')
        bx = x - 20 if flip else x + 20
        self.label(bx, y, body, 0 if flip else 1)
        d = -20 if flip else 20
        g = 20 if flip else -20
        return {'G': (x + g, y), 'top': (x + d, y - 30), 'bottom': (x + d, y + 30)}
    def part(self, kind, name, x, y, flip, size, body):
        w, l, segments = size
        return self.device(kind, name, x, y, flip, f"{w * segments:g}", l, body)
    def resistor(self, name, x, y, model, l, body):
        self.items.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nmodel={model}\nspiceprefix=X\n{RESISTOR_FORMAT}}}')
        self.label(x - 20, y, body, 1)
        return {'top': (x, y - 30), 'bottom': (x, y + 30)}
    def capacitor(self, name, x, y, w, l):
        self.items.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nmodel=cap_mim_m3_1\nspiceprefix=X\n{CAPACITOR_FORMAT}}}')
        return {'top': (x, y - 30), 'bottom': (x, y + 30)}
    def connect(self, terminals, **nets):
        for terminal, net in nets.items():
            x, y = terminals[terminal]
            side = terminals['top'][0] if terminal == 'G' else terminals.get('G', (x - 1, y))[0]
            self.label(x, y, net, 0 if x < side else 1)
    def instance(self, symbol, name, x, y, pins):
        self.items.append(f'C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}')
        for (dx, dy), net in pins:
            self.label(x + dx, y + dy, net, 1 if dx < 0 else 0)
    def label(self, x, y, net, flip):
        self.items.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(self.items)} lab={net}}}')
    def pin(self, kind, x, y, net, flip):
        self.items.append(f'C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{len(self.items)} lab={net}}}')
    def wire(self, points, net):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.items.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')
    def text(self, x, y, body):
        self.items.append(f'T {{{body}}} {x} {y} 0 0 0.3 0.3 {{}}')
    def write(self, path):
        with open(path, 'w') as handle:
            handle.write('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            handle.write('\n'.join(self.items) + '\n')


def latch(cell):
    sizes = LATCH[cell]
    sheet = Sheet()
    isolated = 'iso' in sizes
    for side in ('P', 'N'):
        s = -1 if side == 'P' else 1
        other = 'N' if side == 'P' else 'P'
        f = 0 if side == 'P' else 1
        node, source = 'L' + side, 'S' + side
        def X(x): return s * x
        pl = sheet.device('plvt', 'MPL' + side, X(220), -320, f, *sizes['pl'], 'VDD')
        nl = sheet.device('nlvt', 'MNL' + side, X(220), -200, f, *sizes['nl'], 'VSSA')
        rst = sheet.device('plvt', 'MRST' + side, X(380), -320, 1 - f, 1, 0.35, 'VDD')
        po = sheet.device('plvt', 'MPO' + side, X(560), -320, 1 - f, 1, 0.35, 'VDD')
        # W 1 um, two 0.5 um segments in the drawn pair; 0.5 um cannot be split
        no = sheet.device('nlvt', 'MNO' + side, X(560), -200, 1 - f, 1, 0.35, 'VSSA')
        sheet.label(*pl['G'], 'L' + other, f)
        sheet.label(*nl['G'], 'L' + other, f)
        sheet.label(*rst['G'], 'CLK', 1 - f)

        # latch node, reset drain and output inverter gates
        sheet.wire([pl['bottom'], (X(200), -260), nl['top']], node)
        sheet.wire([rst['bottom'], (X(400), -260)], node)
        sheet.wire([(X(200), -260), (X(400), -260), (X(540), -260)], node)
        sheet.label(X(200), -260, node, 1 - f)
        sheet.wire([po['G'], (X(540), -260), no['G']], node)
        sheet.wire([po['bottom'], (X(580), -260), no['top']], 'OUT' + side)
        sheet.wire([(X(580), -260), (X(640), -260)], 'OUT' + side)
        sheet.pin('opin', X(640), -260, 'OUT' + side, 1 - f)

        for device in (pl, rst, po):
            sheet.wire([device['top'], (device['top'][0], -380)], 'VDD')
        sheet.wire([no['bottom'], (X(580), 60)], 'VSSA')

        kind, w, l = sizes['pair']
        if isolated:
            iso = sheet.device('nlvt', 'MISO' + side, X(220), -100, f, *sizes['iso'], 'VSSA')
            pair = sheet.device(kind, 'MIN' + side, X(220), 0, f, w, l, 'VSSA')
            sheet.wire([nl['bottom'], (X(200), -150), iso['top']], source)
            sheet.label(X(200), -150, source, 1 - f)
            sheet.wire([iso['bottom'], (X(200), -50), pair['top']], 'D' + side)
            sheet.label(X(200), -50, 'D' + side, 1 - f)
            sheet.wire([pair['bottom'], (X(200), 60)], 'VSSA')
            if side == 'P':
                sheet.pin('ipin', *iso['G'], 'CLK', 0)
            else:
                sheet.label(*iso['G'], 'CLK', 1)
        else:
            pair = sheet.device(kind, 'MIN' + side, X(220), -80, f, w, l, 'VSSA')
            sheet.wire([nl['bottom'], (X(200), -140), pair['top']], source)
            sheet.label(X(200), -140, source, 1 - f)
            sheet.wire([pair['bottom'], (X(200), -20), (0, -20)], 'TAIL')
        sheet.pin('ipin', *pair['G'], 'IN' + side, f)

    # SP and SN are still about 4 mV apart at the end of a 5 ns reset, which
    # moves the next trip point against the last decision, so a PMOS on CLK
    # ties them together while CLK is low. W is four 0.42 um segments in the
    # drawn pair, two from SP to SN and two from SN to SP.
    if 'equaliser' in sizes:
        equaliser = sheet.device('plvt', 'MEQ', 0, -150, 0, *sizes['equaliser'], 'VDD')
        sheet.label(*equaliser['G'], 'CLK', 0)
        sheet.label(*equaliser['top'], 'SP', 1)
        sheet.label(*equaliser['bottom'], 'SN', 1)

    # rails
    rail_vdd = [-640, -580, -400, -200, 200, 400, 580]
    sheet.wire([(x, -380) for x in rail_vdd], 'VDD')
    sheet.pin('iopin', -640, -380, 'VDD', 1)
    if isolated:
        rail_vssa = [-640, -580, -200, 200, 580]
    else:
        tail = sheet.device('nlvt', 'MTAIL', -20, 10, 0, *sizes['tail'], 'VSSA')
        sheet.label(0, -20, 'TAIL', 1)
        sheet.pin('ipin', *tail['G'], 'CLK', 0)
        sheet.wire([tail['top'], (0, -20)], 'TAIL')
        sheet.wire([tail['bottom'], (0, 60)], 'VSSA')
        rail_vssa = [-640, -580, 0, 580]
    sheet.wire([(x, 60) for x in rail_vssa], 'VSSA')
    sheet.pin('iopin', -640, 60, 'VSSA', 1)

    if cell == 'toroid_sa_latch':
        sheet.text(-620, 145, 'the latch of the lane amplifier toroid_sa, driven by its preamplifier')
    else:
        sheet.pin('ipin', -640, 160, 'NB', 0)
        sheet.pin('iopin', -640, 260, 'VSUB', 1)
        sheet.text(-620, 145, 'NB is the preamplifier tail bias of the lane amplifier and is left open here')
        sheet.text(-620, 265, 'VSUB is the substrate ring outside the tub and reaches no device')
    sheet.text(-620, 185, 'every device has its own format attribute to keep m= off its netlist line')
    sheet.text(-620, 225, 'generated by cells/sheets.py: edit that script and run it again, not this sheet')
    sheet.write(os.path.join(folder, f'{cell}.sch'))


def amplifier():
    """toroid_sa: the preamplifier, whose outputs drive toroid_sa_latch"""
    sheet = Sheet()
    w, l = PREAMP['pair']
    model, length = PREAMP['load']
    for side in ('P', 'N'):
        s = -1 if side == 'P' else 1
        f = 0 if side == 'P' else 1
        other = 'N' if side == 'P' else 'P'
        # the INP device pulls XN down, so the latch sees the input's sign
        drain = 'X' + other
        load = sheet.resistor('RL' + side, s * 200, -260, model, length, 'VSSA')
        pair = sheet.device('nvt', 'MPA' + side, s * 220, -120, f, w, l, 'VSSA')
        sheet.wire([load['top'], (s * 200, -340)], 'VDD')
        sheet.wire([load['bottom'], (s * 200, -150)], drain)
        sheet.label(s * 200, -190, drain, 1 - f)
        sheet.wire([pair['bottom'], (s * 200, -60), (0, -60)], 'TAIL')
        sheet.pin('ipin', *pair['G'], 'IN' + side, f)
    tail = sheet.device('nlvt', 'MTAIL', -20, -20, 0, *PREAMP['tail'], 'VSSA')
    sheet.wire([tail['top'], (0, -60)], 'TAIL')
    sheet.label(0, -60, 'TAIL', 1)
    sheet.wire([tail['bottom'], (0, 60)], 'VSSA')
    sheet.pin('ipin', *tail['G'], 'NB', 0)
    sheet.wire([(-200, -340), (200, -340)], 'VDD')
    sheet.pin('iopin', -260, -340, 'VDD', 1)
    sheet.wire([(-260, -340), (-200, -340)], 'VDD')
    sheet.wire([(-260, 60), (0, 60)], 'VSSA')
    sheet.pin('iopin', -260, 60, 'VSSA', 1)
    sheet.pin('iopin', -260, 260, 'VSUB', 1)
    sheet.text(-240, 265, 'VSUB is the substrate ring outside the tub and reaches no device')

    sheet.instance('toroid_sa_latch', 'XLATCH', 560, -160,
                   [((-120, -40), 'XP'), ((-120, -20), 'XN'), ((-120, 0), 'CLK'),
                    ((120, -20), 'OUTP'), ((120, 20), 'OUTN'), ((0, -100), 'VDD'), ((0, 100), 'VSSA')])
    sheet.pin('ipin', 380, -60, 'CLK', 0)
    sheet.pin('opin', 760, -180, 'OUTP', 0)
    sheet.pin('opin', 760, -140, 'OUTN', 0)
    sheet.text(-260, 145, 'the preamplifier tail MTAIL mirrors the lane bias line NB')
    sheet.text(-260, 185, 'every device has its own format attribute to keep m= off its netlist line')
    sheet.text(-260, 225, 'generated by cells/sheets.py: edit that script and run it again, not this sheet')
    sheet.write(os.path.join(folder, 'toroid_sa.sch'))


def bias_amplifier():
    """toroid_bias_amp: native pair on a PMOS mirror load, two stacked lvt tail devices on NB"""
    sheet = Sheet()
    load_a = sheet.part('plvt', 'MLA', -200, -300, 0, BIAS_AMP['load'], 'VDD')
    load_b = sheet.part('plvt', 'MLB', 200, -300, 1, BIAS_AMP['load'], 'VDD')
    pair_p = sheet.part('nvt', 'MINP', -200, -160, 0, BIAS_AMP['pair'], 'VSS')
    pair_n = sheet.part('nvt', 'MINN', 200, -160, 1, BIAS_AMP['pair'], 'VSS')
    tail_1 = sheet.part('nlvt', 'MT1', -20, -40, 0, BIAS_AMP['tail'], 'VSS')
    tail_2 = sheet.part('nlvt', 'MT2', -20, 60, 0, BIAS_AMP['tail'], 'VSS')

    # mirror load
    sheet.wire([load_a['bottom'], (-180, -240), pair_p['top']], 'AD')
    sheet.wire([load_a['G'], (-240, -300), (-240, -240), (-180, -240)], 'AD')
    sheet.label(-180, -240, 'AD', 1)
    sheet.label(*load_b['G'], 'AD', 1)
    sheet.wire([load_b['bottom'], (180, -240), pair_n['top']], 'OUT')
    sheet.wire([(180, -240), (300, -240)], 'OUT')
    sheet.pin('opin', 300, -240, 'OUT', 0)

    # input pair and tail
    sheet.pin('ipin', *pair_p['G'], 'INP', 0)
    sheet.pin('ipin', *pair_n['G'], 'INN', 1)
    sheet.wire([pair_p['bottom'], (-180, -100), (0, -100), (180, -100), pair_n['bottom']], 'TAIL')
    sheet.wire([(0, -100), tail_1['top']], 'TAIL')
    sheet.label(0, -100, 'TAIL', 1)
    sheet.wire([tail_1['bottom'], tail_2['top']], 'MID')
    sheet.label(0, 10, 'MID', 1)
    sheet.pin('ipin', *tail_1['G'], 'NB', 0)
    sheet.label(*tail_2['G'], 'NB', 0)

    # rails
    sheet.wire([(-260, -360), (-180, -360), (180, -360)], 'VDD')
    sheet.wire([load_a['top'], (-180, -360)], 'VDD')
    sheet.wire([load_b['top'], (180, -360)], 'VDD')
    sheet.pin('iopin', -260, -360, 'VDD', 1)
    sheet.wire([tail_2['bottom'], (0, 140), (-260, 140)], 'VSS')
    sheet.pin('iopin', -260, 140, 'VSS', 1)
    sheet.text(-260, 205, 'the error amplifier of toroid_bias; its tail copies NB and is not a held bias copy')
    sheet.text(-260, 245, 'every device has its own format attribute to keep m= off its netlist line')
    sheet.text(-260, 285, 'generated by cells/sheets.py: edit that script and run it again, not this sheet')
    sheet.write(os.path.join(folder, 'toroid_bias_amp.sch'))


def bias():
    """toroid_bias: IREF diode under its native level diode, the regulated quarter-unit
    reference and its IRX copy on one PMOS gate line PG"""
    sheet = Sheet()

    # steered stacks, dump cascodes held off
    columns = [(-600, 'MREF', 'MRC', 'MRD', 'RI', 'RD'), (-360, 'MREF', 'MRC', 'MRD', 'RI', 'RD'),
               (120, 'MCP', 'MCC', 'MCD', 'II', 'IRX'), (360, 'MCP', 'MCC', 'MCD', 'II', 'IRX')]
    for index, (x, mirror, output, dump, inner, drain) in enumerate(columns):
        k = str(index % 2 + 1)
        top = sheet.part('plvt', mirror + k, x, -320, 0, BIAS['mirror'], 'VDD')
        cascode = sheet.part('plvt', output + k, x, -200, 0, BIAS['cascode'], 'VDD')
        off = sheet.part('plvt', dump + k, x + 120, -200, 1, BIAS['cascode'], 'VDD')
        sheet.connect(top, G='PG', top='VDD')
        sheet.wire([top['bottom'], (x + 20, -260), cascode['top']], inner + k)
        sheet.wire([(x + 20, -260), (x + 100, -260), off['top']], inner + k)
        sheet.label(x + 20, -260, inner + k, 0)
        sheet.connect(cascode, G='VSS', bottom=drain)
        sheet.connect(off, G='VDD', bottom='VSS')

    # level diode over the IREF diode, quarter copy
    level = sheet.part('nvt', 'MLEVEL', -600, 60, 0, BIAS['level'], 'VSS')
    diode = sheet.device('nlvt', 'MDIODE1', -600, 200, 0, *BIAS['diode'][:2], 'VSS')
    sheet.connect(diode, G='IREF', bottom='VSS')
    sheet.wire([level['G'], (-640, 60), (-640, 0), (-580, 0)], 'IREF')
    sheet.wire([level['top'], (-580, 0)], 'IREF')
    sheet.wire([(-580, 0), (-580, -40), (-760, -40)], 'IREF')
    sheet.pin('ipin', -760, -40, 'IREF', 0)
    sheet.wire([level['bottom'], (-580, 130), diode['top']], 'X')
    sheet.label(-580, 130, 'X', 1)

    # The copies are drawn segment by segment, as they are laid out. The kit
    # scales its corner shift of Vth with a device's own W, so MDIODE as one
    # W 8 device would copy into a W 2 MSINK about 2% off at ss and ff.
    w, l, count = BIAS['diode']
    copies = [('MDIODE', k, 'X') for k in range(2, count + 1)] + \
             [('MSINK', k, 'RD') for k in range(1, BIAS['sink'][2] + 1)]
    for index, (name, k, drain) in enumerate(copies):
        copy = sheet.device('nlvt', f'{name}{k}', -460 + 140 * index, 200, 0, w, l, 'VSS')
        sheet.connect(copy, G='IREF', top=drain, bottom='VSS')

    # error amplifier, line and Miller capacitors
    sheet.instance('toroid_bias_amp', 'XAMP', 200, -20,
                   [((-120, -40), 'RD'), ((-120, -20), 'X'), ((-120, 20), 'IREF'),
                    ((120, -20), 'PG'), ((0, -100), 'VDD'), ((0, 100), 'VSS')])
    line = sheet.part('plvt', 'MLINE', 620, -320, 0, BIAS['line'], 'VDD')
    sheet.connect(line, G='PG', top='VDD', bottom='VDD')
    w, l, count = BIAS['miller']
    for k in range(1, count + 1):
        miller = sheet.capacitor(f'CMILLER{k}', 700 + 100 * k, -300, w, l)
        sheet.connect(miller, top='RD', bottom='PG')

    # ports
    sheet.pin('opin', -760, 340, 'PG', 0)
    sheet.pin('opin', -760, 380, 'IRX', 0)
    sheet.pin('iopin', -760, 420, 'VDD', 1)
    sheet.pin('iopin', -760, 460, 'VSS', 1)
    sheet.pin('iopin', -760, 500, 'VSUB', 1)
    sheet.text(-740, 505, 'VSUB is the substrate ring outside the tub and reaches no device')
    sheet.text(-740, 545, 'the MIM capacitors have their top plates (c0) on RD and their bottom plates (c1, metal3) on PG')
    sheet.text(-740, 585, 'every device has its own format attribute to keep m= off its netlist line')
    sheet.text(-740, 625, 'generated by cells/sheets.py: edit that script and run it again, not this sheet')
    sheet.write(os.path.join(folder, 'toroid_bias.sch'))


# python3 cells/sheets.py FOLDER CELL ...
folder = sys.argv[1]
for cell in sys.argv[2:]:
    if cell == 'toroid_sa':
        amplifier()
    elif cell == 'toroid_bias_amp':
        bias_amplifier()
    elif cell == 'toroid_bias':
        bias()
    elif cell in LATCH:
        latch(cell)
    else:
        sys.exit(f'sheets.py: no sheet for {cell}')
