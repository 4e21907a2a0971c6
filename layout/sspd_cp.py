# sspd_cp layout: the sampler and pump cell (circuits/sspd_cp.spice, sampler.spice, pump.spice), drawn
# with the kit's SG13_dev PCells by klayout.db. Writes build/layout/sspd_cp.gds (never committed) and
# build/layout/sspd_cp.devices.txt (where each table entry was drawn).
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sspd_cp.py   (make layout)
#
# Floorplan (um; x to the right, y up; the cell's axis is y = 0; about 93 x 29 um):
#   x 0        vp, vn (Metal2, the oscillator side), vcc strap (Metal3)
#   x 1.5-10   followers XFP/XFN (sg13_hv) over their sinks XMSP/XMSN; on the axis XCF over XRF
#   x 12-20    coupling capacitors XCCP/XCCN
#   x 21-30    bias resistors XRBP/XRBN (4 segments each) under the two halves of XCB; XRD1, XRD2
#              (vb) across the axis; XMB on the axis
#   x 32-41    switches XSP XDP XSPD XDPD (XSN XDN XSND XDND mirrored), gates toward the axis
#   x 41.6-50  clock inverters on the axis (XI, XJ, XK: NMOS above, PMOS below, gates joined on the
#              axis); the replica capacitors XRCP/XRCN above and below them
#   x 51.5-93  the pump: the vdd rail along the top edge, with the PMOS bias row (XPB XPT XPVB XOT2
#              XO3 XO4 XVBP) and the PMOS mirror block; on the axis the input pair's row, the
#              followers' inputs with the steering switches (PMOS above, NMOS below) and XCD; the
#              NMOS mirror block on the gnd rail, the NMOS bias row (XB1 XB0 XNVB XOT1 XVBN XO7
#              XO8) under it; out along the axis to the right edge (the filter side)
# Reasons:
# - The sampler's two halves are one drawing placed twice, y -> -y (sampler_half): tank input,
#   follower, coupling capacitor, bias resistor, switches, hold node and its route to the pump are
#   mirror images, so the tank inputs and the held nodes are short and equal. XCB is drawn as two
#   capacitors of half its area, one over each half's bias resistor, for the same reason.
# - The clock inverters sit on the axis beside the switches; clkb, clkd and clkx leave them on the
#   axis and turn up and down to the switches' gates, which face the axis, on equal branches. The
#   held nodes leave the switches on their far side and run to the pump above and below the
#   inverters: no clock wire runs beside a held node or ctl (out); clk's pin route (Metal4, down to
#   the bottom edge) crosses sn's and snd's Metal2 tracks once each, at right angles. out and the
#   dummy node run at the pump's far end.
# - sp and spd (sn and snd) are drawn alike: XSP/XDP and XSPD/XDPD are the same devices side by
#   side, and their wires run on neighbouring Metal2 tracks to the pump, of about one length: sp to
#   the input pair's gates, spd to its replica XRPP beside the pair (the tank's load step is their
#   difference; circuits/sspd_cp.spice).
# - The input pair XP1/XP2 is common-centroid, units A B B A (two fingers each, sources outside)
#   with a dummy unit at each end, on the axis: sp reaches the A gates from above, sn the B gates
#   from below. The NMOS mirrors XN1, XM1, XN2, XDN are unit columns (a mirror unit under its cascode
#   unit), interdigitated in one row, symmetric about its centre (pattern()), with a dummy column at
#   each end; the PMOS mirror XPU/XUP likewise in its own row.
# - Substrate ties: the gnd rail under the NMOS mirrors, the axis bus, the clock inverters' strap;
#   NWell ties: the vdd rail along the top, the pair's row, the inverters' PMOS. Every source reaches
#   its supply in metal (lvs checks that nothing is fed only through the substrate or a well).
# - Resistors are straight rppd (b = 0); a long one is drawn as segments in series (the sum of their
#   l is the table's l), which lvs merges. A MIM's top plate (TopMetal1) is its table entry's first
#   node.
# Wiring: every net is drawn explicitly, net by net (sampler_half, sampler, stack_block, pump,
#   wire_pump): Metal1 inside devices and rails, Metal2/Metal3 buses and tracks, Metal4/Metal5 for
#   the long verticals of the pump; no router.
# Sizes: SIZES below is the only place where a device's size is written; the drawing takes every
#   PCell's w, l and ng and every unit count (m) from it, and places the sampler's rows and the
#   pump's rows from the devices' widths and heights. A size that moves a device much may still need
#   the wiring's fixed x positions (X_* below) checked: DRC and LVS say where.
import os
import pya

# name: (PCell, w, l, ng, m) for MOS; (rppd, w, l) for resistors; (cmim, w, l) for capacitors.
# XS/ is the sampler (circuits/sampler.spice), XP/ the pump (circuits/pump.spice).
SIZES = {
    'XS/XMB': ('nmos', 1.0, 0.3, 1, 1),
    'XS/XRF': ('rppd', 0.5, 38.0),
    'XS/XCF': ('cmim', 5.0, 5.0),
    'XS/XMSP': ('nmos', 1.0, 0.3, 1, 8), 'XS/XMSN': ('nmos', 1.0, 0.3, 1, 8),
    'XS/XFP': ('nmosHV', 20.0, 0.45, 10, 1), 'XS/XFN': ('nmosHV', 20.0, 0.45, 10, 1),
    'XS/XCCP': ('cmim', 8.0, 8.0), 'XS/XCCN': ('cmim', 8.0, 8.0),
    'XS/XRBP': ('rppd', 0.5, 38.0), 'XS/XRBN': ('rppd', 0.5, 38.0),
    'XS/XRD1': ('rppd', 0.5, 50.0), 'XS/XRD2': ('rppd', 0.5, 13.0),
    'XS/XCB': ('cmim', 10.0, 10.0),
    'XS/XIP': ('pmos', 1.5, 0.13, 1, 1), 'XS/XIN': ('nmos', 16.0, 0.13, 8, 1),
    'XS/XJP': ('pmos', 4.0, 0.13, 2, 1), 'XS/XJN': ('nmos', 2.0, 0.13, 1, 1),
    'XS/XKP': ('pmos', 4.0, 0.13, 2, 1), 'XS/XKN': ('nmos', 2.0, 0.13, 1, 1),
    'XS/XSP': ('nmos', 9.0, 0.13, 3, 1), 'XS/XSN': ('nmos', 9.0, 0.13, 3, 1),
    'XS/XDP': ('nmos', 4.5, 0.13, 3, 1), 'XS/XDN': ('nmos', 4.5, 0.13, 3, 1),
    'XS/XSPD': ('nmos', 9.0, 0.13, 3, 1), 'XS/XSND': ('nmos', 9.0, 0.13, 3, 1),
    'XS/XDPD': ('nmos', 4.5, 0.13, 3, 1), 'XS/XDND': ('nmos', 4.5, 0.13, 3, 1),
    'XS/XRPP': ('pmos', 8.0, 0.13, 2, 1), 'XS/XRPN': ('pmos', 8.0, 0.13, 2, 1),
    'XS/XRCP': ('cmim', 3.8, 3.8), 'XS/XRCN': ('cmim', 3.8, 3.8),
    'XP/XB0': ('nmos', 1.0, 0.5, 1, 5), 'XP/XB1': ('nmos', 1.0, 0.5, 1, 2),
    'XP/XPB': ('pmos', 2.0, 0.5, 1, 2), 'XP/XPT': ('pmos', 2.0, 0.5, 1, 8),
    'XP/XP1': ('pmos', 16.0, 0.2, 4, 1), 'XP/XP2': ('pmos', 16.0, 0.2, 4, 1),
    'XP/XN1': ('nmos', 1.5, 0.45, 1, 8), 'XP/XN1C': ('nmos', 1.5, 0.45, 1, 8),
    'XP/XN2': ('nmos', 1.5, 0.45, 1, 8), 'XP/XN2C': ('nmos', 1.5, 0.45, 1, 8),
    'XP/XDN': ('nmos', 1.5, 0.45, 1, 5), 'XP/XDNC': ('nmos', 1.5, 0.45, 1, 5),
    'XP/XM1': ('nmos', 1.5, 0.45, 1, 8), 'XP/XM1C': ('nmos', 1.5, 0.45, 1, 8),
    'XP/XPU': ('pmos', 3.0, 0.45, 1, 8), 'XP/XPUC': ('pmos', 3.0, 0.45, 1, 8),
    'XP/XUP': ('pmos', 3.0, 0.45, 1, 5), 'XP/XUPC': ('pmos', 3.0, 0.45, 1, 5),
    'XP/XSDO': ('nmos', 0.45, 0.13, 1, 1), 'XP/XSDD': ('nmos', 0.45, 0.13, 1, 1),
    'XP/XSUO': ('pmos', 0.9, 0.13, 1, 1), 'XP/XSUD': ('pmos', 0.9, 0.13, 1, 1),
    'XP/XVBN': ('nmos', 0.3, 1.2, 1, 1), 'XP/XPVB': ('pmos', 2.0, 0.5, 1, 1),
    'XP/XVBP': ('pmos', 0.5, 1.2, 1, 1), 'XP/XNVB': ('nmos', 1.0, 0.5, 1, 1),
    'XP/XOT1': ('nmos', 1.0, 0.5, 1, 1), 'XP/XO1': ('nmos', 2.0, 0.5, 1, 1),
    'XP/XO2': ('nmos', 2.0, 0.5, 1, 1), 'XP/XO3': ('pmos', 2.0, 0.5, 1, 1),
    'XP/XO4': ('pmos', 2.0, 0.5, 1, 1), 'XP/XOT2': ('pmos', 2.0, 0.5, 1, 1),
    'XP/XO5': ('pmos', 4.0, 0.5, 1, 1), 'XP/XO6': ('pmos', 4.0, 0.5, 1, 1),
    'XP/XO7': ('nmos', 1.0, 0.5, 1, 1), 'XP/XO8': ('nmos', 1.0, 0.5, 1, 1),
    'XP/XCD': ('cmim', 5.0, 5.0),
}

OUT = 'build/layout/sspd_cp.gds'

# ---- drawing helpers (um; every coordinate is on the 5 nm grid) ----
LIB = pya.Library.library_by_name('SG13_dev')
LY = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0),
      'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0), 'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0),
      'TV1': (125, 0), 'TM1': (126, 0), 'NWell': (31, 0), 'pSD': (14, 0)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']
layout = pya.Layout()
layout.dbu = 0.001
PLACED = []     # (table key, box in nm) of every PCell placed: written beside the GDS


def nm(v):
    return int(round(v * 1000))


class Frame:
    """Draws into a cell at an offset, with y mirrored when sy = -1 (the n half of the sampler)."""

    def __init__(s, cell, ox=0.0, oy=0.0, sy=1):
        s.cell, s.ox, s.oy, s.sy = cell, ox, oy, sy

    def box(s, layer, x1, y1, x2, y2):
        ya, yb = s.oy + s.sy * y1, s.oy + s.sy * y2
        s.cell.shapes(layout.layer(*LY[layer])).insert(
            pya.Box(nm(s.ox + min(x1, x2)), nm(min(ya, yb)), nm(s.ox + max(x1, x2)), nm(max(ya, yb))))

    def Y(s, y):
        """The real y of a logical y."""
        return s.oy + s.sy * y

    def wire(s, layer, pts, w=0.2):
        """A Manhattan wire through pts, w wide, each end carried w/2 past its point."""
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            s.box(layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)

    def label(s, layer, text, x, y):
        s.cell.shapes(layout.layer(LY[layer][0], 25)).insert(pya.Text(text, nm(s.ox + x), nm(s.oy + s.sy * y)))

    def pcell(s, name, params, x, y, h, rot=0, key=None):
        """A PCell whose own origin goes to (x, y); h is the height of the part that is symmetric
        about its middle (active, resistor body, MIM), so that a mirrored frame places it mirrored."""
        pid = LIB.layout().pcell_id(name)
        ci = layout.add_pcell_variant(LIB, pid, params)
        ry = s.oy + (y if s.sy > 0 else -y - h)
        s.cell.insert(pya.CellInstArray(ci, pya.Trans(rot, False, nm(s.ox + x), nm(ry))))
        PLACED.append((key or name, layout.cell(ci).bbox().transformed(pya.Trans(rot, False, nm(s.ox + x), nm(ry)))))
        return layout.cell(ci)


def l2(key):
    return SIZES[key][2] / 2


def height(key):
    """A MOS entry's finger width (its active's height as drawn)."""
    return SIZES[key][1] / SIZES[key][3]


def um(v):
    return '%gu' % v


# via: (cut, lower metal, upper metal, cut size, lower enclosure (side, end), upper enclosure)
VIAS = {'V1': ('V1', 'M1', 'M2', 0.19, (0.01, 0.05), (0.005, 0.05)),
        'V2': ('V2', 'M2', 'M3', 0.19, (0.005, 0.05), (0.005, 0.05)),
        'V3': ('V3', 'M3', 'M4', 0.19, (0.005, 0.05), (0.005, 0.05)),
        'V4': ('V4', 'M4', 'M5', 0.19, (0.005, 0.05), (0.005, 0.05)),
        'TV1': ('TV1', 'M5', 'TM1', 0.42, (0.1, 0.1), (0.42, 0.42))}
MINPAD = {'M1': 0.3, 'M2': 0.38, 'M3': 0.38, 'M4': 0.38, 'M5': 0.38, 'TM1': 1.64}


def via(f, kind, x, y, vert=True, vhi=None):
    """A via at (x, y); its lower metal's pad is long in y (vert) or in x, its upper's likewise (vhi)."""
    cut, lo, hi, a, elo, ehi = VIAS[kind]
    f.box(cut, x - a / 2, y - a / 2, x + a / 2, y + a / 2)
    for metal, (side, end), v in ((lo, elo, vert), (hi, ehi, vert if vhi is None else vhi)):
        dx, dy = (a / 2 + side, a / 2 + end) if v else (a / 2 + end, a / 2 + side)
        if metal == 'TM1':
            dx = dy = 0.82
        f.box(metal, x - dx, y - dy, x + dx, y + dy)


def stack(f, x, y, lo, hi, vert=True):
    """Vias from metal lo up to metal hi at one point; the metals between get pads of the least area."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j):
        via(f, ['V1', 'V2', 'V3', 'V4', 'TV1'][k], x, y, vert)
    for metal in METALS[i + 1:j]:
        p = MINPAD[metal] / 2
        f.box(metal, x - p, y - p, x + p, y + p)


def contacts(f, x1, y1, x2, y2):
    """A row of 0.16 um contacts along the long side of a box, 0.36 um apart, 0.07 um inside it."""
    horiz = (x2 - x1) >= (y2 - y1)
    a, b = (x1, x2) if horiz else (y1, y2)
    n = max(1, int((b - a - 0.30) / 0.36 + 1e-6) + 1)
    start = round(((a + b) - ((n - 1) * 0.36 + 0.16)) / 2 / 0.005) * 0.005
    c = ((y1 + y2) if horiz else (x1 + x2)) / 2
    for k in range(n):
        p = start + k * 0.36
        if horiz:
            f.box('Cont', p, c - 0.08, p + 0.16, c + 0.08)
        else:
            f.box('Cont', c - 0.08, p, c + 0.08, p + 0.16)


def ptap(f, x1, y1, x2, y2):
    """A substrate tie (gnd): Activ in pSD with contacts, Metal1 over it; at least 0.3 um wide."""
    f.box('Activ', x1, y1, x2, y2)
    f.box('pSD', x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(f, x1, y1, x2, y2)
    f.box('M1', x1, y1, x2, y2)


def ntap(f, x1, y1, x2, y2):
    """An NWell tie (vdd): Activ with contacts inside the NWell, Metal1 over it."""
    f.box('Activ', x1, y1, x2, y2)
    contacts(f, x1, y1, x2, y2)
    f.box('M1', x1, y1, x2, y2)


class Mos:
    """A MOS PCell, its active's lower left at (x, y). Its gate fingers are joined by a poly bar with
    contacts and a Metal1 bar on the gate side ('top' or 'bot'); the strips of the terminal 'far'
    (S or D) are carried 0.3 um out of the far side and joined by a Metal1 bar there; the other
    terminal's strips get a Via1 each at mid-height, joined by a Metal2 bar. odd = True gives the far
    terminal the odd strips (counted from the left); same = True puts every strip on the far bar.
    Terminals: t['G'], t[far] = (x1, x2, y) of the Metal1 bar's centre line; t[near] = (x1, x2, y)
    of the Metal2 bar's (Metal2 pads 0.58 um tall where there is one strip)."""

    def __init__(s, f, key, x, y, gate='top', far='S', odd=False, same=False, nogate=False, ym=None, bare=False,
                 w=None, ng=None):
        kind, w0, l, ng0, m = SIZES[key]
        s.key, s.kind = key, kind
        w, ng = (w0 * m, ng0 * m) if w is None else (w, ng)
        s.build(f, kind, w, l, ng, x, y, gate, far, odd, same, nogate, ym, bare)

    def build(s, f, kind, w, l, ng, x, y, gate, far, odd, same, nogate, ym=None, bare=False):
        pc = f.pcell(kind, {'w': um(w), 'l': um(l), 'ng': str(ng), 'm': '1'}, x, y, w / ng, key=s.key)
        h = w / ng
        pitch = l + 0.38                       # the kit's PCells: contact row, gate, contact row
        s.h, s.x, s.y = h, x, y
        s.strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        s.fingers = [x + 0.34 + k * pitch + l / 2 for k in range(ng)]
        s.right = x + 0.3 + ng * pitch
        up = gate == 'top'
        G = (lambda d: y + h + d) if up else (lambda d: y - d)
        F = (lambda d: y - d) if up else (lambda d: y + h + d)
        s.G, s.F = G, F
        cx = s.fingers
        s.t = {}
        if not nogate:
            f.box('GatPoly', cx[0] - 0.15, G(0.10), cx[-1] + 0.15, G(0.42))
            for c in cx:
                f.box('Cont', c - 0.08, G(0.19), c + 0.08, G(0.35))
            f.box('M1', cx[0] - 0.15, G(0.19), cx[-1] + 0.15, G(0.49))
            s.t['G'] = (cx[0] - 0.15, cx[-1] + 0.15, (G(0.19) + G(0.49)) / 2)
        idx = range(len(s.strips))
        fars = [i for i in idx if (i % 2 == 1) == odd] if not same else list(idx)
        nears = [i for i in idx if i not in fars]
        fx = [s.strips[i] for i in fars]
        for v in fx:
            f.box('M1', v - 0.08, F(0.0), v + 0.08, F(0.30))
        f.box('M1', fx[0] - 0.08, F(0.30), fx[-1] + 0.08, F(0.51))
        near = 'D' if far == 'S' else 'S'
        s.t[far] = (fx[0] - 0.08, fx[-1] + 0.08, (F(0.30) + F(0.51)) / 2)
        if nears and not bare:
            ym = y + (h / 2 if ym is None else ym)
            nx = [s.strips[i] for i in nears]
            for v in nx:
                via(f, 'V1', v, ym)
            f.box('M2', nx[0] - 0.1, ym - 0.1, nx[-1] + 0.1, ym + 0.1)
            if len(nx) == 1:
                f.box('M2', nx[0] - 0.1, ym - 0.36, nx[0] + 0.1, ym + 0.36)
                if h < 0.6:   # enough Metal1 under the via
                    f.box('M1', nx[0] - 0.15, ym - 0.15, nx[0] + 0.15, ym + 0.15)
            s.t[near] = (nx[0] - 0.1, nx[-1] + 0.1, ym)
        s.near, s.far = near, far


class Unit(Mos):
    """One unit (one finger of the table's w / ng) of a device drawn as several units."""

    def __init__(s, f, key, x, y, **kw):
        kind, w, l, ng, m = SIZES[key]
        s.key, s.kind = key, kind
        s.build(f, kind, w / ng, l, 1, x, y, kw.get('gate', 'top'), kw.get('far', 'S'), kw.get('odd', False),
                kw.get('same', False), kw.get('nogate', False), kw.get('ym'), kw.get('bare', False))


def rppd(f, l, x, y, w=0.5, key=None):
    """One straight rppd segment of length l: body x..x+w, y..y+l; returns its two head pads' centres
    (bottom, top) in f's coordinates (Metal1 0.46 x 0.30 um over each end's contact)."""
    f.pcell('rppd', {'w': um(w), 'l': um(l), 'b': '0', 'm': '1'}, x, y, l, key=key)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def rppd_h(f, l, x, y, w=0.5, key=None):
    """A horizontal rppd segment (an unmirrored frame only): body x..x+l, y..y+w; returns its heads'
    centres (left, right)."""
    f.pcell('rppd', {'w': um(w), 'l': um(l), 'b': '0', 'm': '1'}, x + l, y, w, rot=1, key=key)
    return (x - 0.28, y + w / 2), (x + l + 0.28, y + w / 2)


def cmim(f, key, x, y, w=None, l=None):
    """A MIM capacitor of the table's size (or of w x l, a part of it), its MIM's lower left at (x, y)."""
    w, l = (SIZES[key][1], SIZES[key][2]) if w is None else (w, l)
    f.pcell('cmim', {'w': um(w), 'l': um(l), 'm': '1'}, x, y, l, key=key)
    return w, l


def segments(key, n):
    """The table's l of a resistor split into n straight segments on the 5 nm grid (their sum is l)."""
    l = SIZES[key][2]
    part = round(l / n / 0.005) * 0.005
    return [part] * (n - 1) + [round((l - part * (n - 1)) / 0.005) * 0.005]


def serpentine(f, key, n, x, y, top_joints=True, pitch=None):
    """A resistor as n vertical segments at x, x + pitch, ..., bottoms at y, joined in series by Metal1
    at the top and bottom alternately (the first joint at the top if top_joints). Returns the two
    ends' pads (first segment's free end, last segment's free end)."""
    heads, pitch = [], pitch or RPITCH
    for k, l in enumerate(segments(key, n)):
        heads.append(rppd(f, l, x + k * pitch, y, key=key))
    for k in range(n - 1):
        at_top = (k % 2 == 0) == top_joints
        a, b = heads[k][1 if at_top else 0], heads[k + 1][1 if at_top else 0]
        f.box('M1', a[0] - 0.23, min(a[1], b[1]) - 0.15, b[0] + 0.23, max(a[1], b[1]) + 0.15)
    first = heads[0][0 if top_joints else 1]
    last = heads[-1][1 if ((n - 2) % 2 == 0) != top_joints else 0] if n > 1 else heads[0][1]
    return first, last, heads


# ---- the sampler ----
Y_ROW = 2.6                                    # the sampler's rows start this far from the axis
X_CAP, X_RB, X_SW, X_INV = 12.2, 21.6, 32.6, 41.6   # coupling capacitor, bias resistors, switches, clock inverters
X_SP = 50.8                                    # where the hold nodes turn down to the pump's input pair
X_RC = 42.5                                    # the replica's capacitor XRCP (XRCN)
XP0, TOP, BOT = 51.5, 15.0, -10.6    # the pump's left edge, its top (vdd) and gnd rails
PAIR_PITCH = 1.76                    # the input pair's unit pitch
X_GRP = 65.6                         # the followers' inputs and the steering switches
# the pump's vertical wires (x): tail, d1, d2, vbp's turn, oa, ob, dum, xdn/xup, out, pg, the right edge
X_TAIL, X_D1, X_D2, X_VBP = 58.61, 59.5, 57.4, 75.0
X_OA, X_OB, X_DUM, X_STEER, X_OUT, X_PG, X_RIGHT = 66.9, 65.6, 68.33, 70.5, 72.3, 92.3, 93.3
X_CD = 74.0                          # XCD, the dummy node's capacitor
Y_VDD, Y_BOTTOM = 15.6, -13.0        # the vdd strap from the sampler; the cell's bottom edge (clk)
X_RP = XP0 + 0.8 + 6 * PAIR_PITCH + 0.5                 # the replicas XRPP/XRPN
X_RPG = X_RP + 0.34 + SIZES['XS/XRPP'][2] / 2 + (SIZES['XS/XRPP'][3] - 1) * (SIZES['XS/XRPP'][2] + 0.38) / 2


RPITCH = 1.35                                  # resistor segment pitch (SalBlock space 0.42)


def sampler_half(f, p):
    """One half of the sampler in frame f (y > 0 away from the axis); p names its devices and nets:
    p = dict(F='XS/XFP', MS='XS/XMSP', CC='XS/XCCP', RB='XS/XRBP', S='XS/XSP', D='XS/XDP',
    SD='XS/XSPD', DD='XS/XDPD'). Returns the points where its nets leave it."""
    o = {}
    y0 = Y_ROW
    ms = Mos(f, p['MS'], 1.5, y0, gate='bot', far='D')        # sink: D (f) up, S (gnd) on Metal2
    yj = ms.y + ms.h + 0.51                                    # where the two far bars (f) meet
    fo = Mos(f, p['F'], 1.5, yj + 0.51, gate='top', far='S')   # follower: S (f) down, D (vcc) on Metal2
    # f node: carried right to the stack up to the capacitor's top plate
    xs = fo.right + 0.65
    assert xs + 0.31 + 0.21 + 0.6 <= X_CAP, 'the follower reaches the coupling capacitor'
    f.box('M1', ms.t['D'][0], yj - 0.21, xs + 0.25, yj + 0.21)
    stack(f, xs, yj, 'M1', 'TM1')
    w, l = cmim(f, p['CC'], X_CAP, y0)
    f.box('TM1', xs - 0.82, yj - 0.82, X_CAP + 1.0, yj + 0.82)
    # tank input: the follower's gate bar to the left edge
    g = fo.t['G']
    f.box('M1', 0.3, g[2] - 0.15, g[0] + 0.1, g[2] + 0.15)
    via(f, 'V1', 0.45, g[2], vert=False)
    f.box('M2', 0.0, g[2] - 0.1, 0.8, g[2] + 0.1)
    o['tank'] = (0.3, g[2])
    # vcc: the follower's drain bar to the vcc strap at x = 0.7 (Metal3)
    d = fo.t['D']
    f.box('M2', 0.6, d[2] - 0.1, d[1], d[2] + 0.1)
    via(f, 'V2', 0.7, d[2])
    o['vcc'] = (0.7, d[2])
    # sink source (gnd): Metal2 bar to x = 1.2, down to the axis tie
    sb = ms.t['S']
    f.wire('M2', [(sb[1], sb[2]), (1.2, sb[2]), (1.2, 0.0)])
    # sink gate (ibf): Metal2 across the axis at the bar's right end
    gb = ms.t['G']
    via(f, 'V1', gb[1] - 0.15, gb[2], vert=False)
    f.wire('M2', [(gb[1] - 0.15, gb[2]), (gb[1] - 0.15, 0.0)])
    o['ibf'] = (gb[1] - 0.15, gb[2])
    # switch input fsp: the capacitor's bottom plate (Metal5) down to Metal2
    yf = y0 + 1.5
    stack(f, X_CAP + w + 0.3, yf, 'M2', 'M5')
    f.wire('M2', [(X_CAP + w + 0.3, yf), (X_RB + 0.25, yf)])
    # bias resistor: 4 segments, fsp end first, vb end last, both at the bottom
    fs, vb, _ = serpentine(f, p['RB'], 4, X_RB, y0 + 0.3)
    via(f, 'V1', fs[0], fs[1], vert=False)
    f.wire('M2', [fs, (fs[0], yf)])
    o['vb'] = vb
    # switches: XS (input fsp, hold node), XD (dummy, both ends on the hold node), the replica's
    # XSD and XDD; their far sides (hold nodes) at the top, aligned, and their gates toward the axis
    hs, hd = height(p['S']), height(p['D'])
    sw = Mos(f, p['S'], X_SW, y0, gate='bot', far='S', ym=hs - 1.0)
    dm = Mos(f, p['D'], sw.right + 0.37, y0 + hs - hd, gate='bot', far='S', same=True)
    swd = Mos(f, p['SD'], dm.right + 0.37, y0, gate='bot', far='S', ym=hs - 1.0)
    dmd = Mos(f, p['DD'], swd.right + 0.37, y0 + hs - hd, gate='bot', far='S', same=True)
    assert dmd.right + 0.5 <= X_INV, 'the switches reach the clock inverters'
    ym = y0 + hs - 1.0
    f.wire('M2', [(fs[0], yf), (fs[0] + 0.9, yf), (fs[0] + 0.9, ym), (swd.t['D'][1] - 0.1, ym)])  # fsp
    # the dummy replica's gate (gnd): its bar carried right, down to the axis bus on Metal2
    g = dmd.t['G']
    f.box('M1', g[0], g[2] - 0.15, X_INV - 0.25, g[2] + 0.15)
    via(f, 'V1', X_INV - 0.4, g[2], vert=False)
    f.wire('M2', [(X_INV - 0.4, g[2]), (X_INV - 0.4, 0.0)])
    yh = sw.t['S'][2]
    for a, b in ((sw, dm), (swd, dmd)):
        f.box('M1', a.t['S'][0], yh - 0.105, b.t['S'][1], yh + 0.105)
    o['sw'], o['dm'], o['swd'], o['dmd'] = sw, dm, swd, dmd
    # hold node (sp) and its replica (spd) to the pump, on neighbouring Metal2 tracks away from the
    # clocks: sp down to the input pair's gate bus (Metal3 at 2.34), spd to XRPP's gate (at 4.64)
    ys, yd = yh + 0.9, yh + 0.4
    xs, xd = dm.t['S'][1] - 0.2, swd.t['S'][0] + 0.2
    via(f, 'V1', xs, yh, vert=True)
    f.wire('M2', [(xs, yh), (xs, ys), (X_SP, ys)])
    via(f, 'V2', X_SP, ys)
    f.wire('M3', [(X_SP, ys), (X_SP, 2.34)])
    via(f, 'V1', xd, yh, vert=True)
    f.wire('M2', [(xd, yh), (xd, yd), (X_SP - 0.45, yd)])
    via(f, 'V2', X_SP - 0.45, yd)
    f.wire('M3', [(X_SP - 0.45, yd), (X_SP - 0.45, 3.6)])
    via(f, 'V2', X_SP - 0.45, 3.6)
    f.wire('M2', [(X_SP - 0.45, 3.6), (X_RPG, 3.6)])
    via(f, 'V2', X_RPG, 3.6)
    f.wire('M3', [(X_RPG, 3.6), (X_RPG, 4.64)])
    stack(f, X_RPG, 4.64, 'M1', 'M3')
    o['hold'] = (X_SP, 4.5)
    # the replica's capacitor XRCP over the clock inverters' end: top plate (spd) to the spd track,
    # bottom plate (gnd) to the replica dummy's gate tie (Metal2 at X_INV - 0.4)
    w, l = cmim(f, p['RC'], X_RC, 4.5)
    f.box('TM1', X_RC + w - 0.5, yd - 0.82, X_RC + w + 2.4, yd + 0.82)
    stack(f, X_RC + w + 1.6, yd, 'M2', 'TM1')
    f.box('M5', X_INV - 0.59, 2.81, X_RC, 4.5)
    stack(f, X_INV - 0.4, 3.0, 'M2', 'M5')
    return o


def sampler(cell):
    top, bot, f = Frame(cell, 0, 0, 1), Frame(cell, 0, 0, -1), Frame(cell)
    P = sampler_half(top, dict(F='XS/XFP', MS='XS/XMSP', CC='XS/XCCP', RB='XS/XRBP', S='XS/XSP', D='XS/XDP',
                               SD='XS/XSPD', DD='XS/XDPD', RC='XS/XRCP'))
    N = sampler_half(bot, dict(F='XS/XFN', MS='XS/XMSN', CC='XS/XCCN', RB='XS/XRBN', S='XS/XSN', D='XS/XDN',
                               SD='XS/XSND', DD='XS/XDND', RC='XS/XRCN'))
    o = {}
    # vcc strap (Metal3) joining the followers' drains
    f.box('M3', 0.6, -P['vcc'][1] - 0.1, 0.8, P['vcc'][1] + 0.1)
    o['vcc'] = (0.7, 0.0)
    # axis: substrate tie (gnd) under the followers and the coupling capacitors
    ptap(f, 2.5, -0.15, 25.8, 0.15)
    f.box('M1', 1.05, -0.15, X_INV, 0.15)           # the axis gnd bus (Metal1)
    via(f, 'V1', X_INV - 0.4, 0.0)                  # where the replica dummies' gate ties meet it
    stack(f, 1.2, 0.0, 'M1', 'M5')                 # gnd: tie, sinks' sources, XCF's bottom plate
    # sinks' bias ibf through XRF (two horizontal segments on the axis, joined at the left on Metal2);
    # ib_sf reaches its lower right end and XMB, ibf leaves its upper right end
    la, ra = rppd_h(f, segments('XS/XRF', 2)[0], 2.2, 0.7, key='XS/XRF')
    lb, rb = rppd_h(f, segments('XS/XRF', 2)[1], 2.2, -1.2, key='XS/XRF')
    for q in (la, lb, ra, rb):
        via(f, 'V1', q[0], q[1])
    f.wire('M2', [la, lb])
    f.wire('M2', [ra, (P['ibf'][0], ra[1])])
    cmim(f, 'XS/XCF', 1.5, -2.5)
    f.box('TM1', 4.0, -0.82, 8.72, 0.82)            # XCF's top plate (ibf) out to the right
    stack(f, 7.9, 0.0, 'M2', 'TM1')
    f.wire('M2', [(P['ibf'][0], 0.0), (7.9, 0.0)])
    mb = Mos(f, 'XS/XMB', 22.2, -1.6, gate='bot', far='S')   # its source bar sits on the gnd bus
    gx = mb.fingers[0]
    via(f, 'V1', gx, mb.t['G'][2], vert=False)
    f.wire('M2', [rb, (mb.t['D'][0] + 0.1, rb[1])])
    f.wire('M2', [(gx, mb.t['G'][2]), (mb.t['D'][0] + 0.1, mb.t['G'][2]), (mb.t['D'][0] + 0.1, mb.t['D'][2])])
    o['ib'] = rb
    # vb: XRD1 (vdd to vb, 2 segments, ends at the top), XRD2 (vb to gnd), XCB; the bias resistors'
    # vb ends joined across the axis (Metal2), fed from the top on Metal3
    xr = X_RB + 4 * RPITCH
    vdd_end, vb_end, _ = serpentine(f, 'XS/XRD1', 2, xr, -12.5, top_joints=False)
    lo, hi = rppd(f, SIZES['XS/XRD2'][2], xr + 2 * RPITCH, -0.5, key='XS/XRD2')
    f.box('M1', vb_end[0] - 0.23, vb_end[1] - 0.15, hi[0] + 0.23, hi[1] + 0.15)
    f.box('M1', lo[0] - 0.23, lo[1] - 0.15, lo[0] + 0.23, 0.15)     # XRD2's gnd end to the bus
    vbx = P['vb'][0]
    for y in (P['vb'][1], -P['vb'][1]):
        via(f, 'V1', vbx, y, vert=False)
    f.box('M2', vbx - 0.1, -P['vb'][1], vbx + 0.1, P['vb'][1])
    stack(f, vb_end[0], vb_end[1], 'M1', 'M3')
    f.wire('M3', [vb_end, (vb_end[0], 14.3), (vbx, 14.3), (vbx, P['vb'][1])])
    via(f, 'V2', vbx, P['vb'][1])
    o['vdd_rd'] = vdd_end
    # XCB as two capacitors of half its area in parallel, one over each half's bias resistor, so
    # that the halves stay mirror images; their top plates (vb) meet on the axis over vb's Metal2
    a = round((SIZES['XS/XCB'][1] * SIZES['XS/XCB'][2] / 2) ** 0.5 / 0.005) * 0.005
    for h in (top, bot):
        cmim(h, 'XS/XCB', X_RB + 0.3, 3.0, a, a)
        h.box('TM1', vbx - 0.82, 0.0, vbx + 0.82, 4.0)
        stack(h, X_RB + 0.3 + a + 0.3, 2.7, 'M1', 'M5')                # bottom plate (gnd) to the axis bus
        h.box('M1', X_RB + a + 0.45, 0.0, X_RB + a + 0.75, 2.7)
    stack(f, vbx, 0.0, 'M2', 'TM1')
    # clock inverters on the axis: each a column, NMOS above the axis and PMOS below, the gates
    # joined on the axis; order XI (clk -> clkb), XJ (clkb -> clkd), XK (clkb -> clkx)
    xi = X_INV
    cols = []
    x = xi
    for nk, pk in (('XS/XIN', 'XS/XIP'), ('XS/XJN', 'XS/XJP'), ('XS/XKN', 'XS/XKP')):
        n = Mos(f, nk, x, 0.4, gate='bot', far='S')
        hp = SIZES[pk][1] / SIZES[pk][3]
        pm = Mos(f, pk, x, -0.4 - hp, gate='top', far='S', nogate=True)
        f.box('GatPoly', pm.fingers[0] - l2(pk), -0.25, pm.fingers[-1] + l2(pk), 0.0)   # poly up to the NMOS's bar
        d = n.t['D'][0] + 0.1 if len(n.strips) == 2 else n.strips[1]
        f.box('M2', d - 0.1, pm.t['D'][2], d + 0.1, n.t['D'][2])       # drains joined across the axis
        f.box('M1', n.t['S'][0], n.t['S'][2] - 0.1, n.t['S'][1], 3.3)   # sources to the taps
        f.box('M1', pm.t['S'][0], -3.3, pm.t['S'][1], pm.t['S'][2] + 0.1)
        cols.append((n, pm, d))
        x = max(n.right, pm.right) + 0.4
    x2 = cols[2][0].right
    ptap(f, xi - 0.4, 3.0, x2, 3.3)
    f.box('pSD', cols[1][1].x - 0.18, -2.7, cols[2][1].right + 0.18, -0.1)   # one implant over XJP and XKP
    f.box('M1', X_INV - 0.5, 3.0, xi, 3.91)          # the replica dummy's gate tie joins this tap
    f.box('NWell', xi - 0.31, -3.54, max(c[1].right for c in cols) + 0.31, -0.09)
    ntap(f, xi, -3.3, x2, -3.0)
    (ni, pi, di), (nj, pj, dj), (nk, pk, dk) = cols
    f.box('M1', nj.t['G'][1], -0.15, nk.t['G'][0], 0.15)               # XJ and XK gates (clkb)
    # clkb: XI's drains; a Metal3 track on the axis to XSP/XSN's gates, Metal4 to XJ/XK's gates
    stack(f, di, 0.0, 'M2', 'M4')
    xb = (P['sw'].t['G'][0] + P['sw'].t['G'][1]) / 2
    f.wire('M3', [(di, 0.0), (xb, 0.0)])
    f.box('M3', xb - 0.1, -2.26, xb + 0.1, 2.26)
    xg = (nj.t['G'][1] + nk.t['G'][0]) / 2
    f.wire('M4', [(di, 0.0), (xg, 0.0)])
    stack(f, xg, 0.0, 'M1', 'M4')
    # clkd: XJ's drains; Metal3 tracks at +-0.6 to XDP/XDN's gates
    # clkx: XK's drains; Metal4 tracks at +-0.6 to XSPD/XSND's gates
    xd = (P['dm'].t['G'][0] + P['dm'].t['G'][1]) / 2
    xx = (P['swd'].t['G'][0] + P['swd'].t['G'][1]) / 2
    for sy in (1, -1):
        stack(f, dj, 0.6 * sy, 'M2', 'M3')
        f.wire('M3', [(dj, 0.6 * sy), (xd, 0.6 * sy), (xd, 3.76 * sy)])
        stack(f, dk, 0.6 * sy, 'M2', 'M4')
        f.wire('M4', [(dk, 0.6 * sy), (xx, 0.6 * sy), (xx, 2.26 * sy)])
        stack(f, xb, 2.26 * sy, 'M1', 'M3')
        stack(f, xd, 3.76 * sy, 'M1', 'M3')
        stack(f, xx, 2.26 * sy, 'M1', 'M4')
    # clk: XI's gate bar, down to the cell's bottom edge on Metal2
    via(f, 'V1', xi + 2.9, 0.0, vert=False)
    o['clk'] = (xi + 2.9, 0.0)
    o['vdd_inv'] = (x2, -3.15)
    return P, N, o


# ---- the pump ----

def pattern(counts):
    """A row of unit columns, symmetric about its centre and interdigitated: counts = {type: units}.
    Each half takes half of every type, spread evenly; a type with an odd count has a unit in the centre."""
    half = {t: n // 2 for t, n in counts.items()}
    total = sum(half.values())
    left, used = [], {t: 0 for t in counts}
    for i in range(total):
        # the type that is furthest behind its even share at this point
        t = max(sorted(half), key=lambda t: (half[t] * (i + 1) / total - used[t], half[t]))
        left.append(t)
        used[t] += 1
    centre = [t for t, n in sorted(counts.items()) if n % 2]
    return left + centre + left[::-1]


def stack_block(f, x0, seq, types, tap, rail=True):
    """Mirror units under their cascode units, one column each, on a supply rail at y = 0 of f (a tap
    strip, 'p' or 'n'). seq: the column types from the left, with a dummy column ('X') added at
    each end; types: {type: (mirror key, cascode key, mirror's gate net, middle net, output net)}.
    The mirrors' sources sit on the rail; each column's middle node joins the mirror's right strip to
    the cascode's right strip on Metal1, and the middle nodes of a type meet on a Metal2 bus over the
    mirror row; the cascodes' left strips (outputs) reach Metal3 buses over the cascode row; each
    mirror's gate goes up on Metal2 to its net's output bus; the cascodes' gates share one poly bar.
    Returns {'mid': {net: (x1, x2, y)}, 'out': {net: (x1, x2, y)}, 'casc': (x1, x2, y) (Metal1),
    'width'}."""
    cols = ['X'] + list(seq) + ['X']
    k0 = next(iter(types.values()))
    assert all(SIZES[k][3] == 1 for t in types.values() for k in t[:2]), 'a unit column holds one finger'
    l, hL = SIZES[k0[0]][2], SIZES[k0[0]][1] / SIZES[k0[0]][3]
    hU = SIZES[k0[1]][1] / SIZES[k0[1]][3]
    P = l + 0.89
    yL = 0.81
    yU = yL + hL + 0.79
    width = len(cols) * P - 0.21
    if rail:
        (ptap if tap == 'p' else ntap)(f, x0 - 0.35, 0.0, x0 + width + 0.45, 0.3)   # under the dummies' spines too
    mids = sorted({t[3] for t in types.values()})
    outs = []
    for t in sorted(types):
        for net in (types[t][4], types[t][2]):
            if net not in outs:
                outs.append(net)
    def tracks(h, n):   # Metal2/3 tracks over a row of height h, 0.41 um apart or spread out
        return [0.105 + k * (0.41 if n >= 4 else (h - 0.5) / max(1, n - 1)) for k in range(n)]

    tm = {net: yL + t for net, t in zip(mids, tracks(hL, len(mids)))}
    to = {net: yU + t for net, t in zip(outs, tracks(hU, len(outs)))}
    if tap == 'n':   # one implant over the whole PMOS block
        f.box('pSD', x0 - 0.18, yL - 0.3, x0 + width + 0.18, yU + hU + 0.3)
    span = {}

    def extend(kind, net, x, y):
        a = span.setdefault((kind, net), [x, x, y])
        a[0], a[1] = min(a[0], x), max(a[1], x)

    fingers = []
    for c, t in enumerate(cols):
        xc = x0 + c * P
        if t == 'X':
            key = k0
            Lu = Unit(f, key[0], xc, yL, gate='top', far='S', same=True)
            Uu = Unit(f, key[1], xc, yU, gate='top', far='S', same=True)
            sx = xc - 0.35 if c == 0 else xc + P - 0.21 + 0.19
            f.box('M1', sx, 0.0, sx + 0.16, Uu.t['G'][2] + 0.15)              # the dummy's spine to the rail
            for bar in (Lu.t['G'], Uu.t['G'], Uu.t['S']):
                f.box('M1', min(sx, bar[0]), bar[2] - 0.15 if bar is not Uu.t['S'] else bar[2] - 0.105,
                      max(sx + 0.16, bar[1]), bar[2] + 0.15 if bar is not Uu.t['S'] else bar[2] + 0.105)
            continue
        Lk, Uk, g, mid, out = types[t]
        Lu = Unit(f, Lk, xc, yL, gate='top', far='S', bare=True)
        Uu = Unit(f, Uk, xc, yU, gate='top', far='S', odd=True, nogate=True, bare=True)
        r, lft = Lu.strips[1], Uu.strips[0]
        f.box('M1', r - 0.08, yL + hL, r + 0.08, yU - 0.3)                      # middle node
        via(f, 'V1', r, tm[mid], vert=False)
        extend('mid', mid, r, tm[mid])
        via(f, 'V1', lft, to[out], vert=True)                                   # output up to Metal3
        via(f, 'V2', lft, to[out], vert=True, vhi=False)
        f.box('M2', lft - 0.1, to[out] - 0.145, lft + 0.1, to[out] + 0.575)
        extend('out', out, lft, to[out])
        gx, gy = Lu.fingers[0], Lu.t['G'][2]                                   # mirror gate up to its bus
        via(f, 'V1', gx, gy, vert=False)
        f.box('M2', gx - 0.1, gy, gx + 0.1, to[g])
        via(f, 'V2', gx, to[g], vert=True, vhi=False)
        extend('out', g, gx, to[g])
        fingers.append(Uu.fingers[0])
    top = yU + hU
    f.box('GatPoly', fingers[0] - 0.15, top + 0.10, fingers[-1] + 0.15, top + 0.42)
    for c in fingers:
        f.box('Cont', c - 0.08, top + 0.19, c + 0.08, top + 0.35)
    f.box('M1', fingers[0] - 0.15, top + 0.19, fingers[-1] + 0.15, top + 0.49)
    res = {'mid': {}, 'out': {}, 'casc': (fingers[0] - 0.15, fingers[-1] + 0.15, top + 0.34), 'width': width,
           'top': top + 0.49}
    for (kind, net), (a, b, y) in span.items():
        f.box('M2' if kind == 'mid' else 'M3', a - 0.145, y - 0.1, b + 0.145, y + 0.1)
        res[kind][net] = (a - 0.145, b + 0.145, y)
    return res


def pump(cell):
    f = Frame(cell)
    o = {}
    # NMOS mirrors and cascodes (the rail, gnd, at y = BOT), PMOS mirror (the rail, vdd, at y = TOP)
    nt = {'A': ('XP/XN1', 'XP/XN1C', 'd1', 'n1m', 'd1'), 'B': ('XP/XM1', 'XP/XM1C', 'd1', 'm1m', 'pg'),
          'C': ('XP/XN2', 'XP/XN2C', 'd2', 'n2m', 'd2'), 'D': ('XP/XDN', 'XP/XDNC', 'd2', 'xdnm', 'xdn')}
    nseq = pattern({t: SIZES[v[0]][4] for t, v in nt.items()})
    nb = stack_block(Frame(cell, 0, BOT, 1), XP0, nseq, nt, 'p')
    pt = {'A': ('XP/XPU', 'XP/XPUC', 'pg', 'pm', 'pg'), 'B': ('XP/XUP', 'XP/XUPC', 'pg', 'xupm', 'xup')}
    pseq = pattern({t: SIZES[v[0]][4] for t, v in pt.items()})
    xpb = XP0 + nb['width'] - (len(pseq) + 2) * (SIZES['XP/XPU'][2] + 0.89) + 0.21
    pf = Frame(cell, 0, TOP, -1)
    pb = stack_block(pf, xpb, pseq, pt, 'n', rail=False)
    # one NWell over every PMOS of the pump above the axis (the top rows, the followers' loads)
    f.box('NWell', XP0 - 0.24, 1.4, xpb + pb['width'] + 0.69, TOP + 0.24)
    o['nb'], o['pb'] = nb, pb
    # the input pair on the axis: ntap, dummy, A B B A (XP1 = A: gate sp on top; XP2 = B: gate sn
    # below), dummy, and the replicas XRPP (above the axis) and XRPN (below), all in one NWell
    k = 'XP/XP1'
    assert SIZES[k][3] % 2 == 0 and SIZES[k][4] == 1, 'the pair is drawn as two units of half its fingers'
    w1, ng1 = SIZES[k][1] / 2, SIZES[k][3] // 2          # two units of half the device each
    hp = w1 / ng1
    up = PAIR_PITCH
    xa = XP0 + 0.8
    ntap(f, XP0, -hp / 2 - 0.5, XP0 + 0.3, hp / 2 + 0.5)
    units = []
    for i, t in enumerate('XABBAX'):
        x = xa + i * up
        if t == 'X':
            u = Mos(f, k, x, -hp / 2, gate='top', far='S', same=True, w=w1, ng=ng1)
        else:
            u = Mos(f, k if t == 'A' else 'XP/XP2', x, -hp / 2, gate='top' if t == 'A' else 'bot', far='S',
                    ym=hp / 2 + (1.0 if t == 'A' else -1.0), w=w1, ng=ng1)
        units.append((t, u))
    xr = X_RP
    rp = Mos(f, 'XS/XRPP', xr, 0.3, gate='top', far='S', same=True)
    rn = Mos(f, 'XS/XRPN', xr, -0.3 - SIZES['XS/XRPN'][1] / SIZES['XS/XRPN'][3], gate='bot', far='S', same=True)
    f.box('NWell', XP0 - 0.24, -rp.h - 0.3 - 0.31 - 0.5, rp.right + 0.31, rp.h + 0.3 + 0.31 + 0.5)
    f.box('pSD', xa - 0.18, -hp / 2 - 0.3, xr - 0.18, hp / 2 + 0.3)
    # dummies to vdd: the left one's gate and bars to the ntap, the right one's to a spine that
    # meets the replicas' bars on the axis
    (_, dl), (_, dr) = units[0], units[-1]
    for bar in (dl.t['G'], dl.t['S']):
        f.box('M1', XP0, bar[2] - 0.105, bar[1], bar[2] + 0.105)
    sx = dr.right + 0.25
    f.box('M1', sx, dr.t['S'][2] - 0.105, sx + 0.16, dr.t['G'][2] + 0.15)
    for bar in (dr.t['G'], dr.t['S']):
        f.box('M1', bar[0], bar[2] - 0.105, sx + 0.16, bar[2] + 0.105)
    f.box('M1', sx, -0.105, rp.t['S'][1], 0.105)
    f.box('M1', rp.t['S'][0], rn.t['S'][2], rp.t['S'][1], rp.t['S'][2])
    for x in (XP0 + 0.15, sx + 0.08):      # and that spine to the ntap, on Metal2 along the axis
        via(f, 'V1', x, 0.0)
    f.wire('M2', [(XP0 + 0.15, 0.0), (sx + 0.08, 0.0)])
    # tail: the A units' bars (below) and the B units' (above) to Metal2 buses at -+3.0
    xs = []
    for t, u in units:
        if t in 'AB':
            sy = -1 if t == 'A' else 1
            x0 = u.strips[0]
            f.box('M1', x0 - 0.08, min(sy * 3.1, u.t['S'][2]), x0 + 0.08, max(sy * 3.1, u.t['S'][2]))
            via(f, 'V1', x0, sy * 3.0, vert=False)
            xs.append(x0)
    for sy in (1, -1):
        f.box('M2', min(xs) - 0.145, sy * 3.0 - 0.1, max(xs) + 0.145, sy * 3.0 + 0.1)
    o['pair'] = units
    o['rp'], o['rn'] = rp, rn
    # the input pair's gate buses (sp above, sn below, Metal3), its drain buses d1 (Metal2 at +1.0)
    # and d2 (at -1.0), and the tail
    for t, sy in (('A', 1), ('B', -1)):
        xg = [u.fingers[0] + (u.fingers[-1] - u.fingers[0]) / 2 for tt, u in units if tt == t]
        for x in xg:
            stack(f, x, sy * 2.34, 'M1', 'M3')
        f.box('M3', X_SP - 0.1, sy * 2.34 - 0.1, max(xg) + 0.1, sy * 2.34 + 0.1)
        xd = [u.strips[1] for tt, u in units if tt == t]
        f.box('M2', min(xd) - 0.1, sy * 1.0 - 0.1, max(xd) + 0.1, sy * 1.0 + 0.1)
    # ---- the rows hanging from the rails: PMOS bias and follower loads under the top rail, NMOS bias
    # and follower loads over... under the gnd rail ----
    tf, bf = Frame(cell, 0, TOP, -1), Frame(cell, 0, BOT + 0.3, -1)
    ntap(f, XP0, TOP - 0.3, xpb + pb['width'] + 0.45, TOP)       # the top rail, under both
    top_row, x = {}, XP0
    for key in ('XP/XPB', 'XP/XPT', 'XP/XPVB', 'XP/XOT2', 'XP/XO3', 'XP/XO4', 'XP/XVBP'):
        top_row[key] = Mos(tf, key, x, 0.81, gate='top', far='S')
        x = top_row[key].right + 0.5
    f.box('pSD', XP0 - 0.18, TOP - 3.11, x - 0.32, TOP - 0.51)
    bot_row, x = {}, XP0
    for key in ('XP/XB1', 'XP/XB0', 'XP/XNVB', 'XP/XOT1', 'XP/XVBN', 'XP/XO7', 'XP/XO8'):
        bot_row[key] = Mos(bf, key, x, 0.81, gate='top', far='S')
        x = bot_row[key].right + 0.5
    T, B = top_row, bot_row

    def gline(fr, keys):   # one Metal1 line along the gate bars of neighbours
        a, b = fr_t(keys[0], 'G'), fr_t(keys[-1], 'G')
        fr.box('M1', a[0], a[2] - 0.15, b[1], a[2] + 0.15)

    def fr_t(key, term):
        return (T.get(key) or B.get(key)).t[term]

    gline(tf, ['XP/XPB', 'XP/XOT2'])          # pb
    gline(tf, ['XP/XO3', 'XP/XO4'])           # oa
    gline(bf, ['XP/XB1', 'XP/XOT1'])          # ib_cp
    gline(bf, ['XP/XO7', 'XP/XO8'])           # ob

    def diode(fr, m, gx=None):   # a device's gate to its drain, on Metal2
        g, d = m.t['G'], m.t['D']
        gx = m.fingers[0] if gx is None else gx
        if d[1] - d[0] < 0.3:    # one drain strip: enough Metal1 under its via
            fr.box('M1', d[0] - 0.05, d[2] - 0.15, d[1] + 0.05, d[2] + 0.15)
        via(fr, 'V1', gx, g[2], vert=False)
        fr.wire('M2', [(gx, g[2]), (d[0] + 0.1, g[2]), (d[0] + 0.1, d[2])])

    for fr, key in ((tf, 'XP/XPB'), (tf, 'XP/XO3'), (tf, 'XP/XVBP'), (bf, 'XP/XB0'), (bf, 'XP/XVBN'), (bf, 'XP/XO7')):
        m = (T.get(key) or B.get(key))
        diode(fr, m, m.t['D'][0] + 0.1 if key in ('XP/XPB', 'XP/XB0') else None)
    o['top_row'], o['bot_row'] = T, B
    # the followers' inputs and the steering switches, drawn as two mirror images about the axis:
    # XO5 XO6 XSUD XSUO (PMOS, above) and XO1 XO2 XSDD XSDO (NMOS, below), gates toward the axis
    grp = {}
    for sy, keys in ((1, ('XP/XO5', 'XP/XO6', 'XP/XSUD', 'XP/XSUO')), (-1, ('XP/XO1', 'XP/XO2', 'XP/XSDD', 'XP/XSDO'))):
        g = Frame(cell, 0, 0, sy)
        x = X_GRP
        ms = []
        for key in keys:
            ms.append(Mos(g, key, x, 2.2, gate='bot', far='S'))
            x = ms[-1].right + (0.52 if key.endswith(('O5', 'O1')) else 0.7)
        a, b, c, d = ms
        g.box('M1', a.t['S'][0], a.t['S'][2] - 0.105, b.t['S'][1], a.t['S'][2] + 0.105)   # ot1 / ot2
        g.box('M1', c.t['S'][0], c.t['S'][2] - 0.105, d.t['S'][1], c.t['S'][2] + 0.105)   # xdn / xup
        diode(g, b)
        for m in (a, c, d):   # gate bars carried toward the axis, where their nets arrive
            gb = m.t['G']
            g.box('M1', gb[0], 1.0, gb[1], gb[2])
        grp[sy] = ms
    f.box('pSD', X_GRP - 0.18, 1.9, grp[1][-1].right + 0.18, 2.2 + grp[1][0].h + 0.3)
    o['grp'] = grp
    wire_pump(cell, o, nb, pb, tf, bf, T, B, grp, xpb)
    return o


def wire_pump(cell, o, nb, pb, tf, bf, T, B, grp, xpb):
    """The pump's nets between its blocks and rows (every coordinate here is the cell's own)."""
    f = Frame(cell)
    nY, pY = (lambda y: BOT + y), (lambda y: TOP - y)

    def D(fr, m):   # the real (x, y) of a device's drain pad or bar centre
        d = m.t['D']
        return ((d[0] + d[1]) / 2 if d[1] - d[0] < 0.3 else d[0] + 0.1, fr.Y(d[2]))

    def drop(x, y1, y2, layer, lo1, lo2, v1=True, v2=True):
        """A vertical wire with stacks down to lo1 at y1 and lo2 at y2 (v: the lowest pad long in y)."""
        stack(f, x, y1, lo1, layer, v1)
        stack(f, x, y2, lo2, layer, v2)
        f.wire(layer, [(x, y1), (x, y2)])

    # pb: XPB (diode) to XB1's drain, on Metal4
    xpbd, _ = D(tf, T['XP/XPB'])
    drop(xpbd, tf.Y(T['XP/XPB'].t['G'][2]), D(bf, B['XP/XB1'])[1], 'M4', 'M2', 'M2')
    # tail: XPT's drains to the pair's two tail buses
    yt = D(tf, T['XP/XPT'])[1]
    drop(X_TAIL, yt, -3.0, 'M4', 'M2', 'M2', True, False)
    stack(f, X_TAIL, 3.0, 'M2', 'M4', False)
    # d1, d2: the pair's drain buses to the NMOS block's
    drop(X_D1, 1.0, nY(nb['out']['d1'][2]), 'M4', 'M2', 'M3', False, False)
    drop(X_D2, -1.0, nY(nb['out']['d2'][2]), 'M4', 'M2', 'M3', False, False)
    # vbn: XPVB's drain to the NMOS cascodes' gate bar, and XVBN (diode) to it
    x, y = D(tf, T['XP/XPVB'])
    drop(x, y, nY(nb['casc'][2]), 'M4', 'M2', 'M1')
    x, y = D(bf, B['XP/XVBN'])
    drop(x, y, nY(nb['casc'][2]), 'M4', 'M2', 'M1')
    # vbp: XNVB's drain to the PMOS cascodes' gate bar and to XVBP (diode), on Metal5
    x, y = D(bf, B['XP/XNVB'])
    yc = pY(pb['casc'][2])
    stack(f, x, y, 'M2', 'M5')
    f.wire('M5', [(x, y), (x, yc), (X_VBP, yc)])
    stack(f, X_VBP, yc, 'M1', 'M5')
    xv = D(tf, T['XP/XVBP'])[0]
    yv = tf.Y(T['XP/XVBP'].t['G'][2])
    stack(f, xv, yv, 'M2', 'M5')
    f.wire('M5', [(xv, yc), (xv, yv)])
    # ot2: XOT2's drain to the PMOS followers' sources
    x, y = D(tf, T['XP/XOT2'])
    a = grp[1][0]
    ys = a.t['S'][2]
    drop(x, y, ys, 'M3', 'M2', 'M1')
    f.box('M1', x, ys - 0.105, a.t['S'][0], ys + 0.105)
    # ot1: XOT1's drain to the NMOS followers' sources
    x, y = D(bf, B['XP/XOT1'])
    a = grp[-1][0]
    drop(x, y, -5.15, 'M4', 'M2', 'M2', True, False)
    xs0 = a.strips[0]
    f.wire('M2', [(x, -5.15), (xs0, -5.15)])
    via(f, 'V1', xs0, -5.15, vert=False)
    f.box('M1', xs0 - 0.08, -5.25, xs0 + 0.08, -a.t['S'][2])
    # oa: XO3 (diode) and XO4's gates to XO1's drain, on Metal3
    a = grp[-1][0]
    xo, yo = D(tf, T['XP/XO3'])
    yg = tf.Y(T['XP/XO3'].t['G'][2])
    f.wire('M2', [(xo, yg), (X_OA, yg)])
    dx, dy = a.t['D'][0] + 0.1, -a.t['D'][2]
    f.wire('M2', [(dx, dy), (X_OA, dy)])
    drop(X_OA, yg, dy, 'M3', 'M2', 'M2', False, False)
    # ob: XO7 (diode) and XO8's gates to XO5's drain, on Metal4
    a = grp[1][0]
    xo, yo = D(bf, B['XP/XO7'])
    f.wire('M2', [(xo, yo), (X_OB, yo)])
    dx, dy = a.t['D'][0] + 0.1, a.t['D'][2]
    f.wire('M2', [(X_OB, dy), (dx, dy)])
    drop(X_OB, yo, dy, 'M4', 'M2', 'M2', False, False)
    # dum: a Metal4 spine from XO8 to XO4, through XO2 and XO6 (diodes), with Metal2 to XSDD and XSUD
    xo, yo = D(bf, B['XP/XO8'])
    f.wire('M2', [(xo, yo), (X_DUM, yo)])
    xt, yt = D(tf, T['XP/XO4'])
    f.wire('M2', [(xt, yt), (X_DUM, yt)])
    drop(X_DUM, yo, yt, 'M4', 'M2', 'M2', False, False)
    for sy in (1, -1):
        b, c = grp[sy][1], grp[sy][2]
        stack(f, X_DUM, sy * b.t['D'][2], 'M2', 'M4')
        f.wire('M2', [(X_DUM, sy * c.t['D'][2]), (c.t['D'][0] + 0.1, sy * c.t['D'][2])])
    # XCD: dum on the top plate (through TopVia1 at the left), gnd on the bottom plate (a Metal5
    # strap down to the gnd rail)
    cmim(f, 'XP/XCD', X_CD, -2.5)
    f.box('TM1', X_CD - 2.2, -1.72, X_CD + 0.5, -0.08)
    stack(f, X_CD - 1.4, -0.9, 'M5', 'TM1')
    f.wire('M5', [(X_CD - 1.4, -0.9), (X_DUM, -0.9)])
    via(f, 'V4', X_DUM, -0.9)
    f.box('M5', X_CD + 1.5, BOT, X_CD + 2.5, -2.5)
    stack(f, X_CD + 2.0, BOT + 0.15, 'M1', 'M5')
    # xdn: the NMOS block's bus to XSDD and XSDO's sources; xup likewise from the PMOS block
    c = grp[-1][3]
    drop(X_STEER, nY(nb['out']['xdn'][2]), -c.t['S'][2], 'M4', 'M3', 'M1', v1=False)
    f.box('M1', X_STEER - 0.15, -c.t['S'][2] - 0.15, c.strips[0] + 0.08, -c.t['S'][2] + 0.15)
    c = grp[1][3]
    y = pY(pb['out']['xup'][2])
    f.box('M3', X_STEER - 0.145, y - 0.1, pb['out']['xup'][0], y + 0.1)
    drop(X_STEER, y, c.t['S'][2], 'M4', 'M3', 'M1', v1=False)
    f.box('M1', X_STEER - 0.15, c.t['S'][2] - 0.15, c.strips[0] + 0.08, c.t['S'][2] + 0.15)
    # pg: the NMOS block's bus to the PMOS block's, on Metal4 at the right end
    y1, y2 = nY(nb['out']['pg'][2]), pY(pb['out']['pg'][2])
    f.box('M3', nb['out']['pg'][0], y1 - 0.1, X_PG + 0.145, y1 + 0.1)
    f.box('M3', pb['out']['pg'][0], y2 - 0.1, X_PG + 0.145, y2 + 0.1)
    drop(X_PG, y1, y2, 'M4', 'M3', 'M3', False, False)
    # pul (Metal3) and pulb (Metal4) cross between the two switch pairs
    (u5, u6, sud, suo), (u1, u2, sdd, sdo) = grp[1], grp[-1]
    for m, sy in ((sdo, -1), (sud, 1)):
        stack(f, m.fingers[0], sy * 1.2, 'M1', 'M3')
    f.wire('M3', [(sdo.fingers[0], -1.2), (sdo.fingers[0], 0.4), (sud.fingers[0], 0.4), (sud.fingers[0], 1.2)])
    for m, sy in ((sdd, -1), (suo, 1)):
        stack(f, m.fingers[0], sy * 1.2, 'M1', 'M4')
    f.wire('M4', [(sdd.fingers[0], -1.2), (sdd.fingers[0], -0.4), (suo.fingers[0], -0.4), (suo.fingers[0], 1.2)])
    o['pul'] = ((sdo.fingers[0] + sud.fingers[0]) / 2, 0.4)
    o['pulb'] = ((sdo.fingers[0] + sud.fingers[0]) / 2, -0.4)
    # out: the followers' gates (Metal3 across the axis, Metal5 to the right), the steering switches'
    # drains (Metal3 at X_OUT), then Metal3 along the axis to the cell's right edge
    xg = u1.fingers[0]
    for sy in (1, -1):
        stack(f, xg, sy * 1.2, 'M1', 'M3')
    f.wire('M3', [(xg, -1.2), (xg, 1.2)])
    stack(f, xg, 0.0, 'M3', 'M5')
    f.wire('M5', [(xg, 0.0), (X_OUT, 0.0)])
    stack(f, X_OUT, 0.0, 'M3', 'M5')
    for m, sy in ((sdo, -1), (suo, 1)):
        yd = sy * m.t['D'][2]
        f.wire('M2', [(m.t['D'][0] + 0.1, yd), (X_OUT, yd)])
        via(f, 'V2', X_OUT, yd)
    f.wire('M3', [(X_OUT, -sdo.t['D'][2]), (X_OUT, suo.t['D'][2])])
    f.wire('M3', [(X_OUT, 0.0), (X_RIGHT, 0.0)])
    o['out'] = (X_RIGHT - 0.2, 0.0)
    # vdd: the pair's ntap to the top rail (Metal4); the inverters' ntap to the pair's (Metal1)
    drop(XP0 + 0.15, 1.5, TOP - 0.15, 'M4', 'M1', 'M1')
    f.box('M1', X_INV + 7.3, -3.3, XP0 + 0.3, -3.0)
    f.box('M1', XP0, -3.3, XP0 + 0.3, -2.5)
    # gnd: the NMOS block's rail to the sampler's (the replica dummies' gate tie)
    f.box('M1', X_INV - 0.3, BOT, X_INV - 0.14, -3.61)
    f.box('M1', X_INV - 0.3, BOT, XP0, BOT + 0.3)
    o['ib_cp'] = D(bf, B['XP/XB0'])


def main():
    top = layout.create_cell('sspd_cp')
    P, N, o = sampler(top)
    q = pump(top)
    wire_sampler_pump(top, P, N, o)
    f = Frame(top)
    # the ports, each labelled on its metal: tank pins on the oscillator side (x = 0), out on the
    # filter side (the right edge)
    x, y = P['tank']
    for name, layer, (x, y) in (('vp', 'M2', P['tank']), ('vn', 'M2', (N['tank'][0], -N['tank'][1])),
                                ('clk', 'M4', o['clk_pin']), ('pul', 'M3', q['pul']), ('pulb', 'M4', q['pulb']),
                                ('out', 'M3', q['out']), ('sp', 'M3', P['hold']), ('sn', 'M3', (N['hold'][0], -N['hold'][1])),
                                ('ib_sf', 'M2', o['ib']), ('ib_cp', 'M2', q['ib_cp']), ('vcc', 'M3', o['vcc']),
                                ('vdd', 'M2', o['vdd_pin']), ('gnd', 'M1', (10.0, 0.0))):
        f.label(layer, name, x, y)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    with open(OUT.replace('.gds', '.devices.txt'), 'w') as out:   # where each table entry was drawn
        out.write('# key x1 y1 x2 y2 (um): every PCell of build/layout/sspd_cp.gds, written by layout/sspd_cp.py\n')
        for key, b in PLACED:
            out.write('%s %.3f %.3f %.3f %.3f\n' % (key, b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))


def wire_sampler_pump(cell, P, N, o):
    """The nets between the sampler and the pump: vdd from XRD1 to the pump's top rail, the clock's input."""
    f = Frame(cell)
    x, y = o['vdd_rd']
    stack(f, x, y, 'M1', 'M2')
    f.wire('M2', [(x, y), (x, Y_VDD), (XP0 + 0.15, Y_VDD), (XP0 + 0.15, TOP - 0.15)])
    o['vdd_pin'] = (x + 2.0, Y_VDD)
    # clk: from XI's gate bar down on Metal2 past the inverters, then Metal4 to the bottom edge
    x, y = o['clk']
    f.wire('M2', [(x, y), (x, -4.0)])
    stack(f, x, -4.0, 'M2', 'M4')
    f.wire('M4', [(x, -4.0), (x, Y_BOTTOM)])
    o['clk_pin'] = (x, Y_BOTTOM + 0.2)


if __name__ == '__main__':
    main()
