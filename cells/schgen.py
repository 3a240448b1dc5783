"""Schematic typing helpers for the generated leaf cells"""
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {'n': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
        'p': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)}}

# pin offsets of the kit's standard-cell symbols (sky130_stdcells)
CELL_PINS = {1: {'A': (-40, 0), 'X': (40, 0), 'Y': (40, 0)},
             2: {'A': (-60, -20), 'B': (-60, 20), 'X': (60, 0), 'Y': (60, 0)}}
CELL_SUPPLIES = 'VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__'

def fmt(v):
    return ('%g' % v)

def schematic(path, title, ports, groups, columns=4):
    """ports: list of (name, kind); groups: list of (label, [devices]);
    device: (name, model, W, L, d, g, s, b, note). A resistor takes its two ends
    in d and g and its body in s; a capacitor its two plates in d and g. A kit
    standard cell is (name, cell, {pin: net}, note), with cell such as or2_1,
    powered from vdd and vss."""
    out = [HEAD.rstrip('\n')]
    out.append('T {%s} 0 -520 0 0 0.4 0.4 {}' % title)
    generator = path.rsplit('/', 1)[-1].replace('.sch', '_gen.py')
    out.append('T {Typed out by cells/%s. Edit that script, not this file.} 0 -480 0 0 0.2 0.2 {}' % generator)
    label = [0]
    def lab(x, y, net, right):
        label[0] += 1
        out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, label[0], net))
    for i, (name, kind) in enumerate(ports):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}[kind]
        out.append('C {%s} %d %d 0 0 {name=p%d lab=%s}' % (sym, -300, -440 + 30 * i, i + 1, name))
    y0 = 0
    for glabel, devices in groups:
        out.append('T {%s} 0 %d 0 0 0.3 0.3 {}' % (glabel, y0 - 90))
        for k, device in enumerate(devices):
            x = 100 + (k % columns) * 420
            y = y0 + (k // columns) * 170
            if len(device) == 4:
                name, cell, pins, note = device
                out.append('C {sky130_stdcells/%s.sym} %d %d 0 0 {name=%s %s}' % (cell, x, y, name, CELL_SUPPLIES))
                offsets = CELL_PINS[len([pin for pin in pins if pin in 'AB'])]
                for pin, net in pins.items():
                    dx, dy = offsets[pin]
                    lab(x + dx, y + dy, net, dx > 0)
                if note:
                    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 90, y - 40))
                continue
            name, model, w, l, d, g, s, b, note = device
            if model.startswith('res_'):
                # resistor: d and g name the P and M ends, s the body
                out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s model=%s spiceprefix=X mult=1}'
                           % (model, x, y, name, fmt(w), fmt(l), model))
                lab(x, y - 30, d, True)
                lab(x, y + 30, g, True)
                lab(x - 20, y, s, False)
            elif model.startswith('cap_'):
                # capacitor: d and g name the c0 and c1 plates
                out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s MF=1 model=%s spiceprefix=X}'
                           % (model, x, y, name, fmt(w), fmt(l), model))
                lab(x, y - 30, d, True)
                lab(x, y + 30, g, True)
            else:
                kind = 'n' if model.startswith('nfet') else 'p'
                out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=1 mult=1 model=%s spiceprefix=X}'
                           % (model, x, y, name, fmt(l), fmt(w), model))
                nets = {'d': d, 'g': g, 's': s, 'b': b}
                for term, (dx, dy) in PINS[kind].items():
                    lab(x + dx, y + dy, nets[term], dx > 0)
            if note:
                out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 90, y - 40))
        y0 += ((len(devices) + columns - 1) // columns) * 170 + 140
    open(path, 'w').write('\n'.join(out) + '\n')

def symbol(path, top, left, right, bottom):
    """Pins in port order: a list of (name, dir, side) in the order given by 'order'."""
    raise NotImplementedError

def symbol_ordered(path, pins):
    """pins: list of (name, dir, side) in subcircuit port order; side is top/left/right/bottom."""
    sides = {s: [p for p in pins if p[2] == s] for s in ('top', 'left', 'right', 'bottom')}
    rows = max(len(sides['left']), len(sides['right']), 1)
    half_h = 20 * rows + 20
    cols = max(len(sides['top']), len(sides['bottom']), 1)
    half_w = max(60, 20 * cols + 20)
    out = [HEAD.replace('K {}', 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}').rstrip('\n')]
    geo = {}
    for s, lst in sides.items():
        n = len(lst)
        for i, (name, d, _) in enumerate(lst):
            off = (i - (n - 1) / 2) * 40
            if s == 'left':
                geo[name] = (-half_w - 20, off, 'h', -1)
            elif s == 'right':
                geo[name] = (half_w + 20, off, 'h', 1)
            elif s == 'top':
                geo[name] = (off, -half_h - 20, 'v', -1)
            else:
                geo[name] = (off, half_h + 20, 'v', 1)
    for name, d, _ in pins:
        x, y, o, sgn = geo[name]
        out.append('B 5 %g %g %g %g {name=%s dir=%s}' % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, name, d))
    out.append('P 4 5 %d %d %d %d %d %d %d %d %d %d {}' % (-half_w, -half_h, half_w, -half_h, half_w, half_h, -half_w, half_h, -half_w, -half_h))
    for name, d, _ in pins:
        x, y, o, sgn = geo[name]
        if o == 'h':
            out.append('L 4 %g %g %g %g {}' % (x, y, x - sgn * 20, y))
            tx = x - sgn * 25 - (0 if sgn < 0 else 8 * len(name))
            out.append('T {%s} %g %g 0 0 0.15 0.15 {}' % (name, x - sgn * 25 if sgn < 0 else x - 25 - 7 * len(name), y - 6))
        else:
            out.append('L 4 %g %g %g %g {}' % (x, y, x, y - sgn * 20))
            out.append('T {%s} %g %g 0 0 0.15 0.15 {}' % (name, x - 3 * len(name), y - sgn * 35 - 6))
    out.append('T {@symname} %d -10 0 0 0.2 0.2 {}' % (-half_w + 10))
    out.append('T {@name} %d %d 0 0 0.2 0.2 {}' % (half_w + 5, -half_h - 15))
    open(path, 'w').write('\n'.join(out) + '\n')
