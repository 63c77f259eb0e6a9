import argparse
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# LAYERS (GDS number, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
}

# RULES (um)
CONT = 0.16
CONT_PITCH = 0.36               # 0.2 space, legal in any array
END_STRIP = 0.34                # Cnt.c 0.07 + contact + Cnt.f 0.11
INNER_STRIP = 0.38
NARROW_PAD = 0.30               # contact landing on a device under 0.3 um wide
NARROW_STRIP = 0.38             # pad starts 0.08 from the gate (Gat.d)
ENDCAP = 0.20
VIA = 0.19
STUB = 0.26                     # Metal1 over a contact or Via1
TRACK = 0.30                    # Metal2 to Metal4 tracks

def grid(value):
    """Database units (1 nm) of a coordinate, which must lie on the 5 nm grid."""
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return nm


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((grid(x1), grid(x2)))
        bottom, top = sorted((grid(y1), grid(y2)))
        if left == right or bottom == top:
            raise ValueError(f"empty {layer} box at {x1}, {y1}")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".text"]).insert(
            db.Text(text, db.Trans(grid(x), grid(y))))

    def pin(self, layer, text, x1, y1, x2, y2):
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x, y1, y2):
        """A column of contacts in the strip centred on x, between y1 and y2."""
        count = int((y2 - y1 - 2 * 0.07 - CONT) / CONT_PITCH + 1e-9) + 1
        span = (count - 1) * CONT_PITCH + CONT
        start = snap_down((y1 + y2 - span) / 2)
        for k in range(count):
            bottom = start + k * CONT_PITCH
            self.box("Cont", x - CONT / 2, bottom, x + CONT / 2, bottom + CONT)
        return start - 0.05, start + span + 0.05

    def contact_row(self, y, x1, x2):
        """A row of contacts along a poly bar centred on y."""
        count = int((x2 - x1 - 2 * 0.07 - CONT) / CONT_PITCH + 1e-9) + 1
        span = (count - 1) * CONT_PITCH + CONT
        start = snap_down((x1 + x2 - span) / 2)
        for k in range(count):
            left = start + k * CONT_PITCH
            self.box("Cont", left, y - CONT / 2, left + CONT, y + CONT / 2)
        return start - 0.05, start + span + 0.05

    def stub(self, x, y1, y2):
        self.box("Metal1", x - STUB / 2, y1, x + STUB / 2, y2)

    def via(self, layer, x, y):
        self.square(layer, x, y, VIA)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def snap_down(value):
    return int(value * 200 + 1e-6) / 200


class Mos:
    """One MOS with vertical gates; x0 is the left Activ edge, y0 the channel's lower edge.

    face is +1 when the gate is taken out above the device and -1 below. Devices
    narrower than a contact get an Activ pad at each contact (a dog bone).
    """

    def __init__(self, drawing, x0, y0, w, l, fingers, pmos, face, own_implant=True):
        self.w, self.l, self.face = w, l, face
        narrow = w < NARROW_PAD - 1e-9
        if narrow and fingers != 1:
            raise ValueError("a narrow device has one finger")
        self.strips = []
        self.gates = []
        x = x0
        if narrow:
            centre = y0 + w / 2
            self.low, self.high = centre - NARROW_PAD / 2, centre + NARROW_PAD / 2
            drawing.box("Activ", x, self.low, x + NARROW_PAD, self.high)
            self.strips.append(x + 0.15)
            gate = x + NARROW_STRIP
            self.gates.append(gate)
            right = gate + l + NARROW_STRIP
            drawing.box("Activ", x + NARROW_PAD - 0.01, y0, right - NARROW_PAD + 0.01, y0 + w)
            drawing.box("Activ", right - NARROW_PAD, self.low, right, self.high)
            self.strips.append(right - 0.15)
            contact_low = centre - CONT / 2
            for strip in self.strips:
                drawing.box("Cont", strip - CONT / 2, contact_low, strip + CONT / 2,
                            contact_low + CONT)
            self.metal = (contact_low - 0.05, contact_low + CONT + 0.05)
        else:
            self.low, self.high = y0, y0 + w
            self.strips.append(x + 0.15)
            x += END_STRIP
            for finger in range(fingers):
                self.gates.append(x)
                x += l
                last = finger == fingers - 1
                self.strips.append(x + 0.19)
                x += END_STRIP if last else INNER_STRIP
            right = x
            drawing.box("Activ", x0, y0, right, y0 + w)
            for strip in self.strips:
                self.metal = drawing.contacts(strip, y0, y0 + w)
        for strip in self.strips:
            drawing.stub(strip, *self.metal)
        self.left, self.right = x0, right
        far = (self.low - ENDCAP) if face > 0 else (self.high + ENDCAP)
        self.edge = self.high if face > 0 else self.low
        self.far = far
        self.drawing = drawing
        if pmos and own_implant:
            drawing.box("pSD", x0 - 0.18, self.low - 0.3, right + 0.18, self.high + 0.3)

    def gate_pad(self, x):
        """Poly bar joining the fingers, with one contact at x; returns its centre."""
        near = self.edge + 0.22 * self.face
        bar = (near, near + 0.30 * self.face)
        centre = (bar[0] + bar[1]) / 2
        for gate in self.gates:
            self.drawing.box("GatPoly", gate, self.far, gate + self.l, bar[1])
        self.drawing.box("GatPoly", min(x - 0.15, self.gates[0]), bar[0],
                         max(x + 0.15, self.gates[-1] + self.l), bar[1])
        self.drawing.box("Cont", x - CONT / 2, centre - CONT / 2, x + CONT / 2, centre + CONT / 2)
        self.drawing.box("Metal1", x - 0.15, centre - 0.17, x + 0.15, centre + 0.17)
        return centre

    def gate_bar(self):
        """Poly bar over the whole device with a row of contacts; returns its centre."""
        near = self.edge + 0.25 * self.face
        bar = (near, near + 0.36 * self.face)
        centre = (bar[0] + bar[1]) / 2
        for gate in self.gates:
            self.drawing.box("GatPoly", gate, self.far, gate + self.l, bar[1])
        first, last = self.gates[0], self.gates[-1] + self.l
        self.drawing.box("GatPoly", first, bar[0], last, bar[1])
        left, right = self.drawing.contact_row(centre, first, last)
        self.drawing.box("Metal1", left, centre - 0.15, right, centre + 0.15)
        return centre


def gate_stack(d, x, y):
    d.via("Via1", x, y)
    d.square("Metal2", x, y, 0.4)
    d.via("Via2", x, y)


def tap_strip(d, x1, y1, x2, y2, ptap):
    d.box("Activ", x1, y1, x2, y2)
    d.box("Metal1", x1, y1, x2, y2)
    if ptap:
        d.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    d.contact_row((y1 + y2) / 2, x1, x2)


def tap_column(d, x, y1, y2, ptap):
    d.box("Activ", x - 0.18, y1 - 0.01, x + 0.18, y2 + 0.01)
    d.box("Metal1", x - 0.18, y1, x + 0.18, y2)
    if ptap:
        d.box("pSD", x - 0.21, y1, x + 0.21, y2)
    d.contacts(x, y1 + 0.1, y2 - 0.1)


def riser(d, x, y, track_y, via=True):
    """Metal1 from a terminal at height y to a Metal2 track, with its via."""
    d.stub(x, min(y, track_y - 0.15), max(y, track_y + 0.15))
    if via:
        d.via("Via1", x, track_y)


# RPPD LAYERS AND RULES (um)
LAYERS.update({"SalBlock": (28, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0)})
RPPD_WIDTH = 0.5                # unit strip of every degeneration and replica resistor
RPPD_GAP = 0.20                 # SalBlock edge to the head contact, exactly (Rppd.c)
RPPD_HEAD = 0.43                # poly beyond the body: gap, contact, 0.07 enclosure
RPPD_IMPLANT = 0.18             # pSD and EXTBlock beyond the poly (Rppd.b, Rppd.d)
RPPD_SALBLOCK = 0.20            # SalBlock beyond the body's sides (Sal.c)


class Resistor:
    """One straight rppd strip along y, left edge at x0, body from y0 to y0 + l.

    The body lies under SalBlock and the PolyRes marker, so Magic and the kit's LVS
    both report l as drawn here. Each head carries one square contact in place of the
    kit's contact bar. heads holds the centres of the lower and upper Metal1 heads.
    """

    def __init__(self, drawing, x0, y0, l, w=RPPD_WIDTH):
        self.w, self.l = w, l
        self.x = x0 + w / 2
        low, high = y0 - RPPD_HEAD, y0 + l + RPPD_HEAD
        drawing.box("GatPoly", x0, low, x0 + w, high)
        drawing.box("PolyRes", x0, y0, x0 + w, y0 + l)
        drawing.box("SalBlock", x0 - RPPD_SALBLOCK, y0, x0 + w + RPPD_SALBLOCK, y0 + l)
        for layer in ("pSD", "EXTBlock"):
            drawing.box(layer, x0 - RPPD_IMPLANT, low - RPPD_IMPLANT,
                        x0 + w + RPPD_IMPLANT, high + RPPD_IMPLANT)

        # heads, one contact each
        self.heads = []
        for edge, face in ((y0, -1), (y0 + l, +1)):
            near = edge + face * RPPD_GAP
            far = near + face * CONT
            drawing.box("Cont", self.x - CONT / 2, near, self.x + CONT / 2, far)
            drawing.box("Metal1", x0 + 0.02, near - face * 0.07, x0 + w - 0.02, far + face * 0.07)
            self.heads.append((self.x, (near + far) / 2))
        self.low, self.high = self.heads
        self.bottom, self.top = low - RPPD_IMPLANT, high + RPPD_IMPLANT


def resistor_row(drawing, x0, y0, l, count, pitch=0.8, w=RPPD_WIDTH):
    """count equal strips side by side, left to right, under one SalBlock, pSD and EXTBlock.

    Strips closer than the implants' own spacing rules (pSD.b, Sal.b) must share one
    shape, so the gaps between them are filled.
    """
    strips = [Resistor(drawing, x0 + index * pitch, y0, l, w) for index in range(count)]
    right = x0 + (count - 1) * pitch + w
    drawing.box("SalBlock", x0 - RPPD_SALBLOCK, y0, right + RPPD_SALBLOCK, y0 + l)
    for layer in ("pSD", "EXTBlock"):
        drawing.box(layer, x0 - RPPD_IMPLANT, strips[0].bottom, right + RPPD_IMPLANT, strips[0].top)
    return strips


# MIM LAYERS AND RULES (um)
LAYERS.update({"Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0),
               "TopVia1": (125, 0), "TopMetal1": (126, 0)})
MIM_PLATE = 0.60                # Metal5 beyond the MIM (MIM.c)
TOP_VIA = 0.42                  # TopVia1 and Vmim, one size only (TV1.a)
MIM_VIA_ENCLOSURE = 0.36        # MIM around a Vmim (MIM.d)
TOP_WIDTH = 1.64                # TopMetal1 (TM1.a), also wide enough to enclose a TopVia1 by 0.42


class Mim:
    """One cap_cmim of side a centred on (x, y): the MIM, one Vmim at its centre and
    the Metal5 bottom plate. The top plate's TopMetal1 is left to the block.
    """

    def __init__(self, drawing, x, y, a):
        if a < 2 * MIM_VIA_ENCLOSURE + TOP_VIA - 1e-9:
            raise ValueError(f"a {a} um MIM has no room for its Vmim")
        half = a / 2
        drawing.box("MIM", x - half, y - half, x + half, y + half)
        drawing.square("Vmim", x, y, TOP_VIA)
        drawing.box("Metal5", x - half - MIM_PLATE, y - half - MIM_PLATE,
                    x + half + MIM_PLATE, y + half + MIM_PLATE)
        self.x, self.y, self.a = x, y, a
        self.left, self.right = x - half, x + half
        self.bottom, self.top = y - half, y + half


def write_block(draw, name):
    """Write the block's GDS where make layout reads it, or where --out says."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout" / f"{name}.gds")
    args = parser.parse_args()
    draw().write(args.out)
