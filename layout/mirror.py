from draw import CONT, TRACK, Drawing, Mos, resistor_row, riser, tap_column, tap_strip, write_block


# UNIT ARRAY (um)
UNIT_W = 0.5
UNIT_L = 4.0
STRIPS = 0.68                   # source and drain strip of one unit
GAP = 0.22                      # Activ to Activ between units
TAP_X = 0.18                    # left tap column, centre
ARRAY_X = 0.76                  # left Activ edge of the dummy column
TRACK_PITCH = 0.6
NECK = 0.3                      # poly joining the rows' gates, one contact wide
NECK_STEP = 4                   # columns from one neck to the next

# Each row is its own mirror image about the middle column and holds half of every
# device, so every device's centroid is the array's centre. The base and the diode
# fill whole columns, and the bits trade places between the rows to spread them.
# D diode, B base, 0 to 3 the binary bits; each half reads outward from the middle.
LOWER = "2BDB3B1BDBB3B2BDBB3BBDB3"
UPPER = "3BDB2B3BDBB3B3BDBB1BBDB2"
ROWS = [LOWER[::-1] + "0" + LOWER, UPPER[::-1] + "0" + UPPER]
COLUMNS = len(ROWS[0])
NETS = {"D": "drain", "B": "base", "0": "drain0", "1": "drain1", "2": "drain2", "3": "drain3"}

# PERIPHERY (um)
# x of each device's left Activ edge from the array's centre; width, length, fingers.
# The base and bit 3 switches are split into 2 um fingers, which LVS merges back into
# the schematic's single devices, so the switch row stays 2 um high.
SWITCHES = {
    "base": (-12.0, 2.0, 0.13, 4),
    "drain3": (-8.0, 2.0, 0.13, 2),
    "drain2": (-5.0, 2.0, 0.13, 1),
    "drain1": (-2.5, 1.0, 0.13, 1),
    "drain0": (0.0, 1.0, 0.13, 1),
}
GATES = {"base": "en", "drain3": "freq_trim3", "drain2": "freq_trim2", "drain1": "freq_trim1",
         "drain0": "freq_trim0"}
OUTPUT_CASCODE = (3.0, 1.05, 0.5, 16)
INPUT_CASCODE = (19.5, 1.0, 0.5, 4)
CASCODE_CLAMP = (25.5, 1.0, 0.13, 1)
GATE_CLAMP = (28.5, 0.5, 0.13, 1)
INVERTER = (31.5, 0.3, 0.13, 1)
INVERTER_P = (31.5, 0.6, 0.13)
LOW_NETS = ["drain", "sum"]                 # Metal2 tracks under the devices
HIGH_NETS = ["gate", "en", "en_b", "iref"]  # and over their gates, gate and iref apart

# SHIFT RESISTOR
SEGMENTS = 6
SEGMENT_L = 15.935              # with its two heads, a sixth of the 97 um strip's 49.4 kOhm
RESISTOR_GAP = 1.0              # guard ring to the resistor's implant


def length(column):
    """Gate length of the units in a column; -1 and COLUMNS are the dummy columns."""
    return UNIT_L


def unit_x(column):
    """Left Activ edge of the units in a column."""
    x = ARRAY_X
    for left in range(-1, column):
        x += length(left) + STRIPS + GAP
    return round(x, 3)


def gate_x(column):
    return round(unit_x(column) + 0.34, 3)


class Floorplan:
    """Heights of the rows, tracks and rails, bottom to top."""

    def __init__(self):
        self.bottom_tap = (0.0, 0.4)
        self.dummy_low = 1.0                        # Activ of the lower dummy row
        self.rails = []                             # vss rail under each active row
        self.rows = []                              # Activ bottom of each active row
        self.tracks = []                            # {net: y} above each active row
        rail = 1.75
        for row in ROWS:
            self.rails.append(rail)
            bottom = rail + 0.8                     # rail kept off the gates' end caps
            self.rows.append(bottom)
            nets = sorted({NETS[code] for code in row})
            tracks = {net: round(bottom + UNIT_W + 0.35 + index * TRACK_PITCH, 3)
                      for index, net in enumerate(nets)}
            self.tracks.append(tracks)
            rail = max(tracks.values()) + 0.4
        # one track left free under the gate track, which runs the whole array's width
        self.gate_track = round(max(self.tracks[-1].values()) + 2 * TRACK_PITCH, 3)
        self.stripe_top = self.gate_track + 0.15
        self.dummy_high = round(self.stripe_top + 0.38, 3)
        poly_top = self.dummy_high + UNIT_W + 0.14 + CONT + 0.07
        self.top_tap = (round(poly_top + 0.15, 3), round(poly_top + 0.55, 3))
        self.right = round(unit_x(COLUMNS) + length(COLUMNS) + STRIPS + 0.4 + 2 * TAP_X, 3)
        self.centre = round(gate_x(COLUMNS // 2) + length(COLUMNS // 2) / 2, 3)

        self.low = {net: round(self.top_tap[1] + 0.45 + index * TRACK_PITCH, 3)
                    for index, net in enumerate(LOW_NETS)}
        self.periphery = round(self.top_tap[1] + 1.6, 3)
        self.high = {net: round(self.periphery + 3.0 + index * TRACK_PITCH, 3)
                     for index, net in enumerate(HIGH_NETS)}
        self.pmos = round(self.periphery + 5.95, 3)
        self.vdd_tap = (round(self.pmos + 1.05, 3), round(self.pmos + 1.45, 3))
        self.top = round(self.pmos + 1.8, 3)


def unit(d, column, bottom):
    """Activ, contacts and pads of one unit; the poly is drawn with its column."""
    return Mos(d, unit_x(column), bottom, UNIT_W, length(column), 1, False, +1)


def dummy_gate(d, column, y1, y2, contacts, rails):
    """Poly of a dummy, contacted and strapped to the tap rails."""
    centre = gate_x(column) + length(column) / 2
    d.box("GatPoly", gate_x(column), y1, gate_x(column) + length(column), y2)
    for y, rail in zip(contacts, rails):
        d.square("Cont", centre, y, CONT)
        d.box("Metal1", centre - 0.15, min(y - 0.17, rail), centre + 0.15, max(y + 0.17, rail))


def draw_array(d, f):
    left, right = TAP_X, f.right - TAP_X

    # guard ring
    tap_strip(d, 0.0, f.bottom_tap[0], f.right, f.bottom_tap[1], ptap=True)
    tap_strip(d, 0.0, f.top_tap[0], f.right, f.top_tap[1], ptap=True)
    for x in (left, right):
        tap_column(d, x, f.bottom_tap[1], f.top_tap[0], ptap=True)

    # dummy rows and columns, every terminal on vss
    low_contact = f.dummy_low - 0.14 - CONT / 2
    high_contact = f.dummy_high + UNIT_W + 0.14 + CONT / 2
    low_rail, high_rail = f.bottom_tap[1] - 0.1, f.top_tap[0] + 0.1
    for column in range(-1, COLUMNS + 1):
        low = unit(d, column, f.dummy_low)
        high = unit(d, column, f.dummy_high)
        for x in low.strips:
            d.stub(x, low_rail, low.metal[1])
        for x in high.strips:
            d.stub(x, high.metal[0], high_rail)
        if column in (-1, COLUMNS):
            dummy_gate(d, column, low_contact - 0.15, high_contact + 0.15,
                       (low_contact, high_contact), (low_rail, high_rail))
        else:
            dummy_gate(d, column, low_contact - 0.15, f.dummy_low + UNIT_W + 0.2,
                       (low_contact,), (low_rail,))
            dummy_gate(d, column, f.dummy_high - 0.2, high_contact + 0.15,
                       (high_contact,), (high_rail,))

    # active rows, sources down to the rail below, drains up to their tracks
    spans = {}
    for index, row in enumerate(ROWS):
        bottom, rail, tracks = f.rows[index], f.rails[index], f.tracks[index]
        d.box("Metal1", left, rail, right, rail + 0.3)
        for column in (-1, COLUMNS):
            dummy = unit(d, column, bottom)
            for x in dummy.strips:
                d.stub(x, rail, dummy.metal[1])
        for column, code in enumerate(row):
            device = unit(d, column, bottom)
            source, drain = device.strips
            d.stub(source, rail, device.metal[1])
            riser(d, drain, device.metal[0], tracks[NETS[code]])
            spans.setdefault((index, NETS[code]), []).append(drain)

    # gates, joined along each row and by a neck in every fourth column
    # The gate net loads the mirror's input loop, so the poly over the field is kept to
    # the end caps, a thin bridge between neighbouring gates and the necks.
    for column in range(COLUMNS):
        left, right = gate_x(column), gate_x(column) + length(column)
        for bottom in f.rows:
            top = bottom + UNIT_W
            d.box("GatPoly", left, bottom - 0.2, right, top + 0.2)
            if column + 1 < COLUMNS:
                d.box("GatPoly", right, top + 0.07, gate_x(column + 1), top + 0.2)
        if (column - COLUMNS // 2) % NECK_STEP:
            continue
        centre = (left + right) / 2
        d.box("GatPoly", centre - NECK / 2, f.rows[0], centre + NECK / 2, f.stripe_top)
        d.square("Cont", centre, f.gate_track, CONT)
        d.box("Metal1", centre - 0.15, f.gate_track - 0.17, centre + 0.15, f.gate_track + 0.17)
        d.via("Via1", centre, f.gate_track)
    d.box("Metal2", gate_x(0), f.gate_track - TRACK / 2,
          gate_x(COLUMNS - 1) + length(COLUMNS - 1), f.gate_track + TRACK / 2)
    return spans


def track(d, y, xs):
    d.box("Metal2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


def stack(d, x, y):
    """Via1, a Metal2 pad and Via2 on one spot."""
    d.via("Via1", x, y)
    d.square("Metal2", x, y, 0.4)
    d.via("Via2", x, y)


def vertical(d, x, y1, y2):
    d.box("Metal3", x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)


def draw_periphery(d, f, spans):
    ends = {net: [] for net in LOW_NETS + HIGH_NETS}
    pins = {}

    def nmos(spec):
        x0, w, l, fingers = spec
        return Mos(d, f.centre + x0, f.periphery, w, l, fingers, False, +1)

    def down_to_array(net, x, y):
        """Metal3 from a point in the periphery to the net's track in every row."""
        rows = [index for index, tracks in enumerate(f.tracks) if net in tracks]
        vertical(d, x, f.tracks[rows[0]][net], y)
        for index in rows:
            d.via("Via2", x, f.tracks[index][net])
            spans[(index, net)].append(x)

    # branch switches: sources down to the array on Metal3, drains down to sum
    for net, spec in SWITCHES.items():
        switch = nmos(spec)
        sources, drains = switch.strips[0::2], switch.strips[1::2]
        middle = f.periphery + switch.w / 2
        for x in sources:
            d.via("Via1", x, middle)
        track(d, middle, sources)
        stack(d, sources[0], middle)
        down_to_array(net, sources[0], middle)
        for x in drains:
            riser(d, x, switch.metal[0], f.low["sum"])
            ends["sum"].append(x)
        pad_x = drains[len(drains) // 2]
        centre = switch.gate_pad(pad_x)
        if GATES[net] == "en":
            riser(d, pad_x, centre, f.high["en"])
            ends["en"].append(pad_x)
        else:
            stack(d, pad_x, centre)
            vertical(d, pad_x, centre, f.top - 0.15)
            pins[GATES[net]] = pad_x

    # output cascode: sources down to sum, drains on a bar and up to irep
    cascode = nmos(OUTPUT_CASCODE)
    sources, drains = cascode.strips[0::2], cascode.strips[1::2]
    for x in sources:
        riser(d, x, cascode.metal[0], f.low["sum"])
        ends["sum"].append(x)
    middle = f.periphery + cascode.w / 2
    for x in drains:
        d.via("Via1", x, middle)
    track(d, middle, drains)
    irep_x = drains[len(drains) // 2]
    d.via("Via2", irep_x, middle)
    vertical(d, irep_x, middle, f.top - 0.15)
    pins["irep"] = irep_x
    bar = cascode.gate_bar()
    riser(d, sources[1], bar, f.high["iref"])
    ends["iref"].append(sources[1])

    # input cascode: sources down to drain, drains on a bar on the gate net's Metal3,
    # which joins the array's gate track to the gate track above
    cascode = nmos(INPUT_CASCODE)
    sources, drains = cascode.strips[0::2], cascode.strips[1::2]
    for x in sources:
        riser(d, x, cascode.metal[0], f.low["drain"])
        ends["drain"].append(x)
    d.via("Via2", sources[1], f.low["drain"])
    down_to_array("drain", sources[1], f.low["drain"])
    middle = f.periphery + cascode.w / 2
    for x in drains:
        d.via("Via1", x, middle)
    track(d, middle, drains)
    x = drains[0]
    for y in (f.gate_track, middle, f.high["gate"]):
        d.via("Via2", x, y)
    vertical(d, x, f.gate_track, f.high["gate"])
    ends["gate"].append(x)
    bar = cascode.gate_bar()
    riser(d, sources[1], bar, f.high["iref"])
    ends["iref"].append(sources[1])

    # enable clamps and inverter, sources down to the guard ring
    for spec, drain_net in ((CASCODE_CLAMP, "iref"), (GATE_CLAMP, "gate"), (INVERTER, "en_b")):
        device = nmos(spec)
        source, drain = device.strips
        d.stub(source, f.top_tap[0] + 0.1, device.metal[1])
        riser(d, drain, device.metal[0], f.high[drain_net])
        ends[drain_net].append(drain)
        centre = device.gate_pad(source)
        gate_net = "en" if drain_net == "en_b" else "en_b"
        riser(d, source, centre, f.high[gate_net])
        ends[gate_net].append(source)

    # inverter PMOS in its own well, gate below
    x0, w, l = INVERTER_P
    x0 += f.centre
    pmos = Mos(d, x0, f.pmos, w, l, 1, True, -1)
    source, drain = pmos.strips
    d.stub(source, pmos.metal[0], f.vdd_tap[1])
    riser(d, drain, pmos.metal[1], f.high["en_b"])
    ends["en_b"].append(drain)
    centre = pmos.gate_pad(source)
    riser(d, source, centre, f.high["en"])
    ends["en"].append(source)
    d.box("NWell", x0 - 1.0, f.pmos - 0.65, pmos.right + 1.0, f.top)
    tap_strip(d, x0 - 0.6, f.vdd_tap[0], pmos.right + 0.6, f.vdd_tap[1], ptap=False)
    d.pin("Metal1", "vdd", x0 - 0.6, f.vdd_tap[0], x0 + 0.4, f.vdd_tap[1])

    # en and iref come in from the top edge
    for net, x in (("en", ends["en"][0] + 1.0), ("iref", ends["iref"][0] - 1.0)):
        d.via("Via2", x, f.high[net])
        vertical(d, x, f.high[net], f.top - 0.15)
        ends[net].append(x)
        pins[net] = x
    return ends, pins


def draw_resistor(d, f, ends):
    """The shift resistor as six series segments, both ends at the top."""
    x0 = f.right + RESISTOR_GAP + 0.18
    y0 = f.high["iref"] - 0.28 - SEGMENT_L
    strips = resistor_row(d, x0, y0, SEGMENT_L, SEGMENTS)
    for index in range(SEGMENTS - 1):
        joint = 0 if index % 2 == 0 else 1
        (x1, y), (x2, _) = strips[index].heads[joint], strips[index + 1].heads[joint]
        d.box("Metal1", x1, y - 0.15, x2, y + 0.15)
        d.label("Metal1", f"shift{index + 1}", x1, y)
    for strip, net in ((strips[0], "iref"), (strips[-1], "gate")):
        x, y = strip.high
        d.via("Via1", x, y)
        d.box("Metal2", x - 0.15, min(y, f.high[net]) - 0.15, x + 0.15, max(y, f.high[net]) + 0.15)
        ends[net].append(x)


def draw(name="mirror"):
    d = Drawing(name)
    f = Floorplan()
    spans = draw_array(d, f)
    ends, pins = draw_periphery(d, f, spans)
    draw_resistor(d, f, ends)

    # Metal2 tracks, each from its first to its last connection
    for (index, net), xs in spans.items():
        track(d, f.tracks[index][net], xs)
        d.label("Metal2", net, min(xs), f.tracks[index][net])
    rows = dict(f.low)
    rows.update(f.high)
    for net, y in rows.items():
        track(d, y, ends[net])
        d.label("Metal2", net, min(ends[net]), y)

    for net, x in pins.items():
        d.pin("Metal3", net, x - 0.15, f.top - 0.4, x + 0.15, f.top)
    d.pin("Metal1", "vss", 1.0, f.bottom_tap[0], 2.0, f.bottom_tap[1])
    return d


if __name__ == "__main__":
    write_block(draw, "mirror")
