# Typing aid: writes an xschem schematic from a device table.
import os
import sys

MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PINS = {
    'nfet': [('D', 20, -30, 1), ('G', -20, 0, 0), ('S', 20, 30, 1), ('B', 20, 0, 1)],
    'pfet': [('S', 20, -30, 1), ('G', -20, 0, 0), ('D', 20, 30, 1), ('B', 20, 0, 1)],
    'res':  [('P', 0, -30, 1), ('M', 0, 30, 1), ('B', -20, 0, 0)],
    'cap':  [('c0', 0, -30, 1), ('c1', 0, 30, 1)],
}

def m(name, model, d, g, s, b, W, L, nf=1, note=''):
    nets = [s, g, d, b] if model.startswith('p') else [d, g, s, b]
    return (name, 'mos', model, nets, dict(W=W, L=L, nf=nf), note)


def r(name, p, mm, W, L, note=''):
    return (name, 'res', 'res', [p, mm, 'VSS'], dict(W=W, L=L), note)


def c(name, top, bot, W, L, note=''):
    return (name, 'cap', 'cap', [top, bot], dict(W=W, L=L), note)


def write(path, ports, sections, columns=4, dx=520, dy=230):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    y = -40 * len(ports) - 200
    script = os.path.relpath(os.path.abspath(sys.argv[0]), os.path.dirname(os.path.abspath(__file__)) + '/../..')
    out.append('T {Typed out by %s from its device table} -400 %d 0 0 0.3 0.3 {}' % (script, y - 60))
    for i, (kind, net) in enumerate(ports):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}[kind]
        out.append('C {%s} -400 %d 0 0 {name=p%d lab=%s}' % (sym, y + 20 * i, i + 1, net))
    label = 0
    row0 = 0
    for title, devices in sections:
        out.append('T {%s} -120 %d 0 0 0.5 0.5 {}' % (title, row0 * dy - 110))
        for k, dev in enumerate(devices):
            name, kind, model, nets, params, note = dev
            x = (k % columns) * dx
            yy = (row0 + k // columns) * dy
            family = 'nfet' if model.startswith('nfet') else 'pfet' if model.startswith('pfet') else kind
            sym = {'nfet': 'sky130_fd_pr/%s.sym' % model, 'pfet': 'sky130_fd_pr/%s.sym' % model,
                   'res': 'sky130_fd_pr/res_high_po.sym', 'cap': 'sky130_fd_pr/cap_mim_m3_1.sym'}[family]
            if family in ('nfet', 'pfet'):
                attrs = 'name=%s L=%s W=%s nf=%s mult=1\n%s model=%s spiceprefix=X' % (
                    name, params['L'], params['W'], params.get('nf', 1), MOS_EXTRA, model)
            elif family == 'res':
                attrs = 'name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1' % (name, params['W'], params['L'])
            else:
                attrs = 'name=%s W=%s L=%s MF=1 model=cap_mim_m3_1 spiceprefix=X' % (name, params['W'], params['L'])
            out.append('C {%s} %d %d 0 0 {%s}' % (sym, x, yy, attrs))
            for (pin, px, py, flip), net in zip(PINS[family], nets):
                label += 1
                out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x + px, yy + py, flip, label, net))
            if note:
                out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 90, yy - 20))
        row0 += (len(devices) + columns - 1) // columns + 1
    open(path, 'w').write('\n'.join(out) + '\n')
