from draw import Drawing, Mos, gate_stack, resistor_row, riser, tap_strip, write_block


# INPUT PAIR (um)
UNIT_PITCH = 4.2                # one two-finger unit in its own well slot
UNIT_ACTIV = 1.46               # two 0.2 um fingers with end and inner strips
UNITS = "DABBAABBAABBAD"        # A the P half, B the N half, D a dummy at vdd
WELL_MARGIN = 0.4               # NWell beyond each unit's Activ
INN_TRACK = 0.4
INP_TRACK = 1.7
UNIT_Y = 3.0
UNIT_W = 5.0
WELL_BOTTOM = 2.5
RING_TRACK = {"p": 9.1, "n": 9.8}
UNIT_TAP = (10.4, 10.76)
UNIT_WELL_TOP = 11.1
SOURCE_TRACK = {"p": 11.3, "n": 11.9}
SOURCE_LINK_X = {"p": 3.0, "n": 3.6}

# LADDERS
BAND_BOTTOM = 12.9              # vdd well of the ladders, switches and inverter pull-ups
LOW_TRACK = {"source_p": 12.5, "source_n": 13.1, "top1_p": 13.7, "top1_n": 14.3,
             "top0_p": 14.9, "top0_n": 15.5}
BODY_Y = 16.5
BASE_Y = 14.3                   # only source tracks run under the base group
STRIP_PITCH = 0.8
GROUP_GAP = 1.0                 # added between groups, whose strip lengths differ
LADDER_X = 4.6
HIGH_TRACK = {"mid0_p": 50.4, "mid1_p": 50.4, "top2_p": 50.4,
              "mid0_n": 51.0, "mid1_n": 51.0, "top2_n": 51.0,
              "top3_p": 51.6, "top3_n": 52.2}


def halves(lower, upper, order):
    """Strips in the given order of halves, each naming the nets of its lower and upper heads."""
    return [(half, f"{lower}_{half}", upper if upper == "vdd" else f"{upper}_{half}")
            for half in order]


# The halves alternate P N N P, so both have the same centroid in every group.
# A branch drawn as two segments has both ends at its lower heads and mid at the upper.
GROUPS = [
    ("base", BASE_Y, 18.3, halves("source", "vdd", "pnnppnnp")),
    ("branch0", BODY_Y, 32.495, halves("source", "mid0", "pn") + halves("top0", "mid0", "np")),
    ("branch1", BODY_Y, 32.68, halves("source", "mid1", "pnnp") + halves("top1", "mid1", "pnnp")),
    ("branch2", BODY_Y, 32.7, halves("source", "top2", "pnnp")),
    ("branch3", BODY_Y, 32.8, halves("source", "top3", "pnnppnnp")),
]

# SWITCHES, per half a column: (bit, width, fingers, channel bottom)
SWITCHES = [(0, 2.5, 1, 17.75), (1, 5.0, 1, 22.25), (2, 5.0, 2, 29.25), (3, 5.0, 4, 36.25)]
SWITCH_X = {"p": 43.5, "n": 50.0}
SPINE_X = {"p": 42.9, "n": 49.4}
LANE_X = {"p": 46.9, "n": 53.4}   # first drain lane right of each column
LANE_PITCH = 0.6

# TOP ROW
VDD_RAIL = (52.8, 53.16)
INVERTER_P_Y = 53.8
BAND_TOP = 55.1
INVERTER_N_Y = 55.9
VSS_RAIL = (56.8, 57.16)
TOP = 57.6
INVERTER_X = 55.34              # drain of each inverter lies on its output lane
INVERTER_PITCH = 1.6
INVERTERS = ["gain_trim3", "gain_trim2", "gain_trim1", "gain_trim0", "en"]

# STOP SWITCHES
STOP_Y = 6.5
STOP_X = {"p": 59.2, "n": 60.8}
STOP_TAP = (4.9, 5.26)
VSS_LANE = 63.4
RIGHT = 63.9


def via_stack(d, x, y):
    """Metal1 to Metal3 at one point."""
    gate_stack(d, x, y)


def track(d, y, low, high):
    d.box("Metal2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)


def lane(d, x, y1, y2):
    d.box("Metal3", x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)


def draw_input_pair(d, points):
    """The interdigitated input units, their wells, taps and tracks."""
    # wells, one for each run of units of one kind
    runs = []
    for index, kind in enumerate(UNITS):
        if runs and runs[-1][0] == kind:
            runs[-1][2] = index
        else:
            runs.append([kind, index, index])
    for kind, first, last in runs:
        left = first * UNIT_PITCH + (UNIT_PITCH - UNIT_ACTIV) / 2 - WELL_MARGIN
        right = last * UNIT_PITCH + (UNIT_PITCH + UNIT_ACTIV) / 2 + WELL_MARGIN
        top = BAND_BOTTOM if kind == "D" else UNIT_WELL_TOP
        d.box("NWell", left, WELL_BOTTOM, right, top)
        tap_strip(d, left + 0.3, UNIT_TAP[0], right - 0.3, UNIT_TAP[1], ptap=False)
        centre = (left + right) / 2
        if kind == "D":
            # dummy wells join the ladder well, and their tap goes up to the vdd rail
            d.stub(centre, UNIT_TAP[1], VDD_RAIL[0] + 0.1)
        else:
            half = "p" if kind == "A" else "n"
            riser(d, centre, UNIT_TAP[1], SOURCE_TRACK[half])
            points[f"pair_source_{half}"].append(centre)

    for index, kind in enumerate(UNITS):
        x0 = index * UNIT_PITCH + (UNIT_PITCH - UNIT_ACTIV) / 2
        unit = Mos(d, x0, UNIT_Y, UNIT_W, 0.2, 2, True, -1)
        source_left, drain, source_right = unit.strips
        for strip in (source_left, source_right):
            d.stub(strip, unit.metal[1] - 0.1, UNIT_TAP[0] + 0.1)
        if kind == "D":
            pad = unit.gate_pad(source_left)
            d.stub(source_left, pad, unit.metal[0] + 0.1)
            d.stub(drain, unit.metal[1] - 0.1, UNIT_TAP[0] + 0.1)
            continue
        half = "p" if kind == "A" else "n"
        riser(d, drain, unit.metal[1] - 0.1, RING_TRACK[half])
        points[f"ring_{half}"].append(drain)
        # The gate contact sits under a source strip, away from the drain's.
        gate = INP_TRACK if half == "p" else INN_TRACK
        riser(d, source_left, unit.gate_pad(source_left), gate)
        points[f"in{half}"].append(source_left)


def draw_ladders(d, points):
    """Degeneration strips of both halves, group by group, with dummies at each end."""
    x = LADDER_X
    for name, bottom, length, strips in GROUPS:
        strips = [None] + strips + [None]
        row = resistor_row(d, x, bottom, length, len(strips), STRIP_PITCH)
        if name == "base":
            # every upper head of the base group is vdd
            top = row[0].high[1]
            d.box("Metal1", row[0].x - 0.23, top - 0.15, row[-1].x + 0.23, top + 0.15)
            d.stub(row[0].x, top, VDD_RAIL[0] + 0.1)
        for strip, role in zip(row, strips):
            if role is None:
                d.stub(strip.x, strip.low[1], strip.high[1])
                if name != "base":
                    d.stub(strip.x, strip.high[1], VDD_RAIL[0] + 0.1)
                continue
            half, lower, upper = role
            riser(d, strip.x, strip.low[1], LOW_TRACK[lower])
            points[lower].append(strip.x)
            if upper != "vdd":
                riser(d, strip.x, strip.high[1], HIGH_TRACK[upper])
                points[upper].append(strip.x)
        x = row[-1].x - row[-1].w / 2 + STRIP_PITCH + GROUP_GAP


def draw_switches(d, points, gate_lines):
    """Trim switches of one half per column, sources to a spine at vdd."""
    for half in "pn":
        x0 = SWITCH_X[half]
        lowest = None
        for bit, width, fingers, bottom in SWITCHES:
            switch = Mos(d, x0, bottom, width, 0.13, fingers, True, +1)
            tap = (bottom - 0.75, bottom - 0.39)
            tap_strip(d, SPINE_X[half] - 0.13, tap[0], switch.right, tap[1], ptap=False)
            lowest = tap[0] if lowest is None else lowest
            for index, strip in enumerate(switch.strips):
                if index % 2 == 0:
                    d.stub(strip, tap[1] - 0.1, switch.metal[0] + 0.1)

            # drains to the lane of this bit
            middle = bottom + width / 2
            drains = switch.strips[1::2]
            lane_x = LANE_X[half] + bit * LANE_PITCH
            for strip in drains:
                d.via("Via1", strip, middle)
            d.box("Metal2", drains[0] - 0.2, middle - 0.15, lane_x + 0.2, middle + 0.15)
            d.via("Via2", lane_x, middle)
            net = f"top{bit}_{half}"
            level = LOW_TRACK[net] if bit < 2 else HIGH_TRACK[net]
            lane(d, lane_x, middle, level)
            d.via("Via2", lane_x, level)
            points[net].append(lane_x)

            # gate pad right of the device, on the bit's gate line
            pad_x = switch.right + 0.35
            pad_y = switch.gate_pad(pad_x)
            d.via("Via1", pad_x, pad_y)
            gate_lines.setdefault(bit, [pad_y, []])[1].append(pad_x)
        d.box("Metal1", SPINE_X[half] - 0.13, lowest, SPINE_X[half] + 0.13, VDD_RAIL[1])


def draw_inverters(d, gate_lines):
    """Trim and enable inverters along the top edge; each output runs down its own lane."""
    outputs = {}
    for index, name in enumerate(INVERTERS):
        x0 = INVERTER_X + index * INVERTER_PITCH
        pull_up = Mos(d, x0, INVERTER_P_Y, 0.6, 0.13, 1, True, +1)
        pull_down = Mos(d, x0, INVERTER_N_Y, 0.3, 0.13, 1, False, -1)
        pad_x = x0 - 0.2
        low = pull_up.gate_pad(pad_x)
        high = pull_down.gate_pad(pad_x)
        d.box("Metal1", pad_x - 0.15, low, pad_x + 0.15, high)
        middle = (low + high) / 2
        via_stack(d, pad_x, middle)
        lane(d, pad_x, middle, TOP - 0.15)
        d.pin("Metal3", name, pad_x - 0.15, TOP - 0.4, pad_x + 0.15, TOP)

        d.stub(pull_up.strips[0], VDD_RAIL[1] - 0.1, pull_up.metal[1])
        d.stub(pull_down.strips[0], pull_down.metal[0], VSS_RAIL[0] + 0.1)
        drain = pull_up.strips[1]
        up, down = sum(pull_up.metal) / 2, sum(pull_down.metal) / 2
        # drain landings, grown to the minimum Metal1 area (M1.d)
        d.stub(drain, up - 0.2, up + 0.2)
        d.stub(drain, down - 0.2, down + 0.2)
        d.via("Via1", drain, up)
        d.via("Via1", drain, down)
        d.box("Metal2", drain - 0.15, up - 0.15, drain + 0.15, down + 0.15)
        d.via("Via2", drain, up)
        outputs[name] = (drain, up)

    # trim lanes down to the switches' gate lines
    for bit, (y, pads) in gate_lines.items():
        x, top = outputs[f"gain_trim{bit}"]
        lane(d, x, y, top)
        d.via("Via2", x, y)
        d.box("Metal2", min(pads) - 0.2, y - 0.15, x + 0.2, y + 0.15)
        d.label("Metal3", f"trim_b{bit}", x, y)
    return outputs["en"]


def draw_stops(d, points, enable):
    """Ring pull-downs at the right end of the ring tracks."""
    x, top = enable
    pads = []
    for half in "pn":
        stop = Mos(d, STOP_X[half], STOP_Y, 1.0, 0.13, 1, False, -1)
        source, drain = stop.strips
        d.stub(source, STOP_TAP[0] + 0.1, stop.metal[1])
        riser(d, drain, stop.metal[1] - 0.1, RING_TRACK[half])
        points[f"ring_{half}"].append(drain)
        pad_x = STOP_X[half] - 0.35
        pad_y = stop.gate_pad(pad_x)
        d.via("Via1", pad_x, pad_y)
        pads.append(pad_x)
    lane(d, x, pad_y, top)
    d.via("Via2", x, pad_y)
    d.box("Metal2", min(pads) - 0.2, pad_y - 0.15, x + 0.2, pad_y + 0.15)
    d.label("Metal3", "en_b", x, pad_y)

    # substrate tie, fed from the top rail
    tap_strip(d, STOP_X["p"] - 0.6, STOP_TAP[0], VSS_LANE + 0.2, STOP_TAP[1], ptap=True)
    for y in (sum(STOP_TAP) / 2, sum(VSS_RAIL) / 2):
        via_stack(d, VSS_LANE, y)
    lane(d, VSS_LANE, sum(STOP_TAP) / 2, sum(VSS_RAIL) / 2)


def draw(name="transconductor"):
    d = Drawing(name)
    points = {net: [] for net in
              ["inp", "inn", "ring_p", "ring_n", "pair_source_p", "pair_source_n", *LOW_TRACK,
               *HIGH_TRACK]}
    draw_input_pair(d, points)
    draw_ladders(d, points)
    gate_lines = {}
    draw_switches(d, points, gate_lines)
    enable = draw_inverters(d, gate_lines)
    draw_stops(d, points, enable)

    # ladder well, rails
    right_well = INVERTER_X + (len(INVERTERS) - 1) * INVERTER_PITCH + 0.81 + 0.35
    left_well = (UNIT_PITCH - UNIT_ACTIV) / 2 - WELL_MARGIN
    d.box("NWell", left_well, BAND_BOTTOM, right_well, BAND_TOP)
    tap_strip(d, left_well + 0.3, VDD_RAIL[0], right_well - 0.3, VDD_RAIL[1], ptap=False)
    tap_strip(d, INVERTER_X - 0.7, VSS_RAIL[0], VSS_LANE + 0.2, VSS_RAIL[1], ptap=True)

    # source links between the input pair's tracks and the ladders'
    for half in "pn":
        x = SOURCE_LINK_X[half]
        d.stub(x, SOURCE_TRACK[half] - 0.15, LOW_TRACK[f"source_{half}"] + 0.15)
        d.via("Via1", x, SOURCE_TRACK[half])
        d.via("Via1", x, LOW_TRACK[f"source_{half}"])
        points[f"source_{half}"].append(x)
        points[f"pair_source_{half}"].append(x)

    # tracks
    for half in "pn":
        sources = points[f"pair_source_{half}"]
        track(d, SOURCE_TRACK[half], min(sources), max(sources))
    for net, y in LOW_TRACK.items():
        track(d, y, min(points[net]), max(points[net]))
    for net, y in HIGH_TRACK.items():
        track(d, y, min(points[net]), max(points[net]))
    for half in "pn":
        track(d, RING_TRACK[half], min(points[f"ring_{half}"]), RIGHT - 0.2)
        d.pin("Metal2", f"ring_{half}", RIGHT - 0.6, RING_TRACK[half] - 0.15, RIGHT, RING_TRACK[half] + 0.15)
    for half, y in (("p", INP_TRACK), ("n", INN_TRACK)):
        track(d, y, 0.2, max(points[f"in{half}"]))
        d.pin("Metal2", f"in{half}", 0.0, y - 0.15, 0.6, y + 0.15)

    for net in ["source_p", "source_n", *LOW_TRACK, *HIGH_TRACK]:
        y = LOW_TRACK.get(net, HIGH_TRACK.get(net))
        d.label("Metal2", net, min(points[net]), y)
    d.pin("Metal1", "vdd", left_well + 0.3, VDD_RAIL[0], left_well + 1.3, VDD_RAIL[1])
    d.pin("Metal1", "vss", VSS_LANE - 1.0, VSS_RAIL[0], VSS_LANE, VSS_RAIL[1])
    return d


if __name__ == "__main__":
    write_block(draw, "transconductor")
