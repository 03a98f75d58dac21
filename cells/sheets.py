import os
import sys

FORMAT = ('format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf '
          'ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"')
RESISTOR_FORMAT = 'format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L"'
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
    def resistor(self, name, x, y, model, l, body):
        self.items.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nmodel={model}\nspiceprefix=X\n{RESISTOR_FORMAT}}}')
        self.label(x - 20, y, body, 1)
        return {'top': (x, y - 30), 'bottom': (x, y + 30)}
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


# python3 cells/sheets.py FOLDER CELL ...
folder = sys.argv[1]
for cell in sys.argv[2:]:
    if cell == 'toroid_sa':
        amplifier()
    elif cell in LATCH:
        latch(cell)
    else:
        sys.exit(f'sheets.py: no sheet for {cell}')
