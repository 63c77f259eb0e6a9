from draw import (MIM_PLATE, TOP_VIA, TOP_WIDTH, TRACK, Drawing, Mim, Mos, resistor_row,
                  tap_column, tap_strip, write_block)


# FLOORPLAN (um)
# The two pseudo-resistors and their gate loops are drawn once, for the N side right
# of x = 0, and drawn again through a mirror for the P side.
HALF = 35.87                    # half width of the sink rows with their tap columns
EDGE = 36.4                     # pins of the side inputs

SINK_PITCH = 2.32               # one row of sink units with the tap rail under it
SINK_ROWS = 5                   # rows of 16 units of the sink diode
SINK_X0 = -35.19
SIDE_SINK_X0 = 15.29            # sink and source of one side, right of the axis
SPINE_X = 22.0                  # nbias on Metal2, over every row of the sink
PBIAS_X = -1.0

SOURCE_WELL = (14.0, 16.5)
SOURCE_TAP = (14.3, 14.66)
SOURCE_Y = 15.26

LOOP_WELL_BOTTOM = 18.4
LOOP_TAP = (18.71, 19.07)
LOOP_Y = 19.67                  # devices whose gate bar is above them
FOLLOW_Y = 19.32                # devices whose gate bar is below them
FOLLOW_TAP = (25.42, 25.78)
LEVEL_X0 = 6.31
DROP_X0 = 10.79
FOLLOW_X0 = 13.35
PAIR_X0 = 16.95
SETTLE_P_X0 = 21.5
SETTLE_N_X0 = 24.5
SETTLE_WELL = (21.12, 23.9)
GATE_TRACK = 26.6               # gate of each pseudo-resistor, Metal2
FOLLOW_TRACK = 27.3             # follower current up from the source row, Metal3
FOLLOW_RISER_X = 20.22
FOLLOW_TAP_X = 13.0
VCM_TRACK = 22.5
INPUT_TRACK = 20.17
CAP_X = 16.3                    # MIM of each middle node, over the side's source units
CAP_Y = 16.78
CAP_SIDE = 1.25
MIDDLE_RISER_X = 16.2           # middle node up to TopMetal1, between the gate riser and the pair

REPLICA_X0 = -3.0
COPY_X0 = -1.14
CASCODE_X0 = 2.16
SOURCE_NET_X = -1.69

VDD_X = 34.9                    # vdd on Metal3 at both sides
VSS_X = 35.69                   # vss on Metal3, over the sink's tap columns

LOGIC_TAP = (28.2, 28.6)
LOGIC_N_Y = 29.2
TRACKS = ["en", "gain_trim0", "gain_trim1", "gain_trim2", "gain_trim3", "settle", "settle_b"]
TRACK_Y = 32.2                  # lowest logic track, Metal2; the others follow at TRACK_PITCH
TRACK_PITCH = 0.6
IREP_Y = 30.7
LOGIC_P_Y = 36.6
LOGIC_WELL = 36.29
VDD_RAIL = (38.2, 38.56)
SWITCH_TOP = 43.0
ENABLE_X = -6.5
SETTLE_X = -3.5

# REPLICA LADDER, LEFT TO RIGHT
# Each resistor is a serpentine of an even number of equal segments, so both of its
# ends lie on the lower heads. The segments are shortened by the contact resistance
# of the extra heads, which keeps each total within 0.04 % of the single strip's.
LADDER_Y = 44.3
LADDER_X0 = -24.85
BRANCH_GAP = 0.9                # strip pitch across a branch boundary, clear of Sal.d
BRANCHES = [("branch0", 32, 10.9), ("branch1", 16, 10.965), ("branch2", 8, 10.97),
            ("branch3", 4, 11.005), ("base", 2, 12.395)]


class Mirror(Drawing):
    """The same cell, drawn through a mirror about x = 0."""

    def __init__(self, drawing):
        self.layout, self.cell, self.index = drawing.layout, drawing.cell, drawing.index

    def box(self, layer, x1, y1, x2, y2):
        Drawing.box(self, layer, -x1, y1, -x2, y2)

    def label(self, layer, text, x, y):
        Drawing.label(self, layer, text, -x, y)


def hline(d, layer, x1, x2, y):
    d.box(layer, min(x1, x2) - 0.15, y - TRACK / 2, max(x1, x2) + 0.15, y + TRACK / 2)


def vline(d, layer, x, y1, y2):
    d.box(layer, x - TRACK / 2, min(y1, y2) - 0.15, x + TRACK / 2, max(y1, y2) + 0.15)


def stack(d, x, y):
    """Vias from Metal1 at (x, y) up to Metal3, with a Metal2 pad between."""
    d.via("Via1", x, y)
    d.square("Metal2", x, y, 0.4)
    d.via("Via2", x, y)


def upper_stack(d, x, y):
    """Vias from Metal3 at (x, y) up to Metal5, with Metal3 and Metal4 pads."""
    d.square("Metal3", x, y, 0.4)
    d.via("Via3", x, y)
    d.square("Metal4", x, y, 0.4)
    d.via("Via4", x, y)


def drain_patch(d, device, x, top):
    """Metal1 over a short drain strip, long enough for a via; returns the via height."""
    low = device.metal[0]
    d.stub(x, low, top)
    return round((low + top) / 2 * 200) / 200


def draw_sink(d):
    """Rows of 0.5/4 um NMOS units: the sink diode, then the sinks of the loops."""
    bars = []
    for row in range(SINK_ROWS):
        tap = row * SINK_PITCH
        nmos = Mos(d, SINK_X0, tap + 1.0, 0.5, 4.0, 16, False, +1)
        bar = nmos.gate_bar()
        bars.append(bar)
        for index, strip in enumerate(nmos.strips):
            if index % 2 == 0:
                d.stub(strip, tap + 0.4, nmos.metal[1])
            else:
                d.stub(strip, nmos.metal[0], bar - 0.15)
        tap_strip(d, -HALF, tap, HALF, tap + 0.4, ptap=True)

    # sink of the replica's source mirror, and one unit for each loop
    tap = SINK_ROWS * SINK_PITCH
    y0 = tap + 1.0
    tap_strip(d, -HALF, tap, HALF, tap + 0.4, ptap=True)
    up = Mos(d, -13.29, y0, 0.5, 4.0, 6, False, +1)
    bar = up.gate_bar()
    bars.append(bar)
    drains = []
    for index, strip in enumerate(up.strips):
        if index % 2 == 0:
            d.stub(strip, tap + 0.4, up.metal[1])
        else:
            drains.append(strip)
            via_y = drain_patch(d, up, strip, bar - 0.33)
            d.via("Via1", strip, via_y)
    hline(d, "Metal2", drains[0], drains[-1], via_y)
    vline(d, "Metal2", PBIAS_X, via_y, SOURCE_Y + 0.93)
    for side in (d, Mirror(d)):
        sink = Mos(side, SIDE_SINK_X0, y0, 0.5, 4.0, 1, False, +1)
        sink.gate_bar()
        drain, source = sink.strips
        side.stub(source, tap + 0.4, sink.metal[1])
        via_y = drain_patch(side, sink, drain, bar - 0.33)
        stack(side, drain, via_y)
        vline(side, "Metal3", drain, via_y, GATE_TRACK)
    d.box("Metal1", -SPINE_X - 0.2, bar - 0.15, SPINE_X + 0.2, bar + 0.15)

    for row in range(SINK_ROWS):
        for x in (-VSS_X, VSS_X):
            tap_column(d, x, row * SINK_PITCH + 0.4, (row + 1) * SINK_PITCH, ptap=True)
    for x in (-SPINE_X, SPINE_X):
        vline(d, "Metal2", x, bars[0], bars[-1])
        for y in bars:
            d.via("Via1", x, y)
    return bars


def draw_sources(d):
    """Row of 0.5/4 um PMOS units at vdd: the source diode and one source for each loop."""
    d.box("NWell", -35.4, SOURCE_WELL[0], 35.4, SOURCE_WELL[1])
    tap_strip(d, -35.1, SOURCE_TAP[0], 35.1, SOURCE_TAP[1], ptap=False)
    diode = Mos(d, -13.29, SOURCE_Y, 0.5, 4.0, 6, True, +1)
    bar = diode.gate_bar()
    for index, strip in enumerate(diode.strips):
        if index % 2 == 0:
            d.stub(strip, SOURCE_TAP[1], diode.metal[1])
        else:
            d.stub(strip, diode.metal[0], bar - 0.15)
    d.via("Via1", PBIAS_X, bar)
    for side in (d, Mirror(d)):
        source = Mos(side, SIDE_SINK_X0, SOURCE_Y, 0.5, 4.0, 3, True, +1)
        source.gate_bar()
        drains = []
        for index, strip in enumerate(source.strips):
            if index % 2 == 0:
                side.stub(strip, SOURCE_TAP[1], source.metal[1])
            else:
                drains.append(strip)
                via_y = drain_patch(side, source, strip, bar - 0.33)
                side.via("Via1", strip, via_y)
        hline(side, "Metal2", drains[0], drains[-1], via_y)
        side.via("Via2", FOLLOW_RISER_X, via_y)
        vline(side, "Metal3", FOLLOW_RISER_X, via_y, FOLLOW_TRACK)
    d.box("Metal1", -28.7, bar - 0.15, 28.7, bar + 0.15)
    return bar


def draw_loop(side, input_name):
    """One pseudo-resistor with its gate loop and settle switches, right of the axis."""
    # reference diode, in its own well at level
    side.box("NWell", LEVEL_X0 - 0.31, LOOP_WELL_BOTTOM, LEVEL_X0 + 2.37, 26.1)
    ref = Mos(side, LEVEL_X0, LOOP_Y, 5.5, 0.5, 2, True, +1)
    ref.gate_bar()
    tap_strip(side, ref.left, LOOP_TAP[0], ref.right, LOOP_TAP[1], ptap=False)
    level, gate, level_too = ref.strips
    side.stub(level, LOOP_TAP[1], ref.metal[1])
    side.stub(level_too, LOOP_TAP[1], ref.metal[1])
    side.stub(gate, ref.metal[0], GATE_TRACK + 0.15)
    side.via("Via1", gate, GATE_TRACK)

    # drop and follower, in the well at follow, gates below
    side.box("NWell", DROP_X0 - 0.31, LOOP_WELL_BOTTOM, FOLLOW_X0 + 1.49, 26.1)
    drop = Mos(side, DROP_X0, FOLLOW_Y, 5.5, 0.5, 2, True, -1, own_implant=False)
    drop_bar = drop.gate_bar()
    follow = Mos(side, FOLLOW_X0, FOLLOW_Y, 1.0, 0.5, 1, True, -1, own_implant=False)
    follow.gate_bar()
    side.box("pSD", drop.left - 0.18, drop.low - 0.3, follow.right + 0.18, drop.high + 0.3)
    tap_strip(side, DROP_X0, FOLLOW_TAP[0], follow.right, FOLLOW_TAP[1], ptap=False)
    outer, middle, outer_too = drop.strips
    side.stub(outer, drop.metal[0], FOLLOW_TAP[0])
    side.stub(outer_too, drop.metal[0], FOLLOW_TAP[0])
    side.stub(middle, drop_bar + 0.15, drop.metal[1])
    source, drain = follow.strips
    side.stub(source, follow.metal[0], FOLLOW_TAP[0])
    drain_y = sum(follow.metal) / 2
    stack(side, drain, drain_y)
    vline(side, "Metal3", drain, drain_y, SINK_ROWS * SINK_PITCH + 0.2)
    stack(side, drain, SINK_ROWS * SINK_PITCH + 0.2)   # down to the top sink row's tap
    draw_cap(side, drop_bar, drain)

    tap_y = sum(FOLLOW_TAP) / 2
    stack(side, FOLLOW_TAP_X, tap_y)
    vline(side, "Metal3", FOLLOW_TAP_X, tap_y, FOLLOW_TRACK)
    hline(side, "Metal3", FOLLOW_TAP_X, FOLLOW_RISER_X, FOLLOW_TRACK)

    # back-to-back pair, in the well at middle
    side.box("NWell", PAIR_X0 - 0.31, LOOP_WELL_BOTTOM, PAIR_X0 + 2.37, 21.6)
    pair = Mos(side, PAIR_X0, LOOP_Y, 1.0, 0.5, 2, True, +1)
    pair_bar = pair.gate_bar()
    tap_strip(side, pair.left, LOOP_TAP[0], pair.right, LOOP_TAP[1], ptap=False)
    vcm, middle, node = pair.strips
    side.stub(middle, LOOP_TAP[1], pair.metal[1])
    side.stub(middle, pair_bar, GATE_TRACK + 0.15)
    side.via("Via1", middle, GATE_TRACK)
    hline(side, "Metal2", gate, middle, GATE_TRACK)
    side.via("Via2", SIDE_SINK_X0 + 0.15, GATE_TRACK)

    # level and middle reach the follow well's gate bars on Metal1
    side.box("Metal1", ref.right - 0.2, drop_bar - 0.15, drop.gates[0] + 0.2, drop_bar + 0.15)
    side.box("Metal1", follow.gates[0], drop_bar - 0.15, pair.left + 0.2, drop_bar + 0.15)

    side.via("Via1", vcm, INPUT_TRACK)
    vline(side, "Metal2", vcm, INPUT_TRACK, VCM_TRACK)
    side.via("Via1", node, INPUT_TRACK)

    # settle switches at the outer end, the PMOS in an arm of the source row's well
    side.box("NWell", SETTLE_WELL[0], SOURCE_WELL[1] - 0.1, SETTLE_WELL[1], 21.4)
    switches = []
    for x0, pmos in ((SETTLE_P_X0, True), (SETTLE_N_X0, False)):
        switch = Mos(side, x0, LOOP_Y, 1.0, 0.13, 1, pmos, +1)
        drain, source = switch.strips
        pad = switch.gate_pad(drain)
        side.via("Via1", drain, INPUT_TRACK)
        side.stub(source, switch.metal[0], VCM_TRACK + 0.15)
        side.via("Via1", source, VCM_TRACK)
        stack(side, drain, pad)
        name = "settle_b" if pmos else "settle"
        vline(side, "Metal3", drain, pad, track(name))
        side.via("Via2", drain, track(name))
        switches.append(drain)
    hline(side, "Metal2", node, EDGE, INPUT_TRACK)
    side.pin("Metal2", input_name, EDGE - 0.6, INPUT_TRACK - 0.15, EDGE, INPUT_TRACK + 0.15)
    hline(side, "Metal2", 0.0, SETTLE_N_X0 + 0.62, VCM_TRACK)
    return switches


def draw_cap(side, middle_y, vss_x):
    """MIM from the middle node (top plate) to vss (Metal5 plate), below the pair."""
    cap = Mim(side, CAP_X, CAP_Y, CAP_SIDE)

    # plate out to the follower's drain riser, which is at vss
    side.box("Metal5", vss_x - 0.18, cap.bottom - MIM_PLATE, cap.left, cap.top + MIM_PLATE)
    upper_stack(side, vss_x, CAP_Y)

    # middle node from its Metal1 run up to the top plate
    stack(side, MIDDLE_RISER_X, middle_y)
    upper_stack(side, MIDDLE_RISER_X, middle_y)
    side.square("Metal5", MIDDLE_RISER_X, middle_y, 0.62)
    side.square("TopVia1", MIDDLE_RISER_X, middle_y, TOP_VIA)
    reach = TOP_VIA / 2 + 0.42      # TopMetal1 beyond the centre of each via (TV1.d)
    side.box("TopMetal1", CAP_X - TOP_WIDTH / 2, CAP_Y - reach, CAP_X + TOP_WIDTH / 2, middle_y + reach)


def draw_centre(d):
    """Replica diode and copy in the well at source, cascode in the well at copy."""
    d.box("NWell", REPLICA_X0 - 0.31, LOOP_WELL_BOTTOM, COPY_X0 + 0.88 + 0.31, 25.6)
    replica = Mos(d, REPLICA_X0, LOOP_Y, 5.0, 0.2, 2, True, +1, own_implant=False)
    bar = replica.gate_bar()
    copy = Mos(d, COPY_X0, LOOP_Y, 1.0, 0.2, 1, True, +1, own_implant=False)
    riser_x = copy.gates[0] + 0.1
    copy_bar = copy.gate_pad(riser_x)
    d.box("pSD", replica.left - 0.18, replica.low - 0.3, copy.right + 0.18, replica.high + 0.3)
    tap_strip(d, REPLICA_X0, LOOP_TAP[0], copy.right, LOOP_TAP[1], ptap=False)
    source, vcm, source_too = replica.strips
    d.stub(source, LOOP_TAP[1], replica.metal[1])
    d.stub(source_too, LOOP_TAP[1], replica.metal[1])
    d.stub(vcm, replica.metal[0], bar - 0.15)
    d.via("Via1", vcm, VCM_TRACK)
    copy_source, copy_drain = copy.strips
    d.stub(copy_source, LOOP_TAP[1], copy.metal[1])
    d.via("Via1", copy_drain, INPUT_TRACK)
    d.stub(riser_x, copy_bar, bar + 0.15)

    d.box("NWell", CASCODE_X0 - 0.31, LOOP_WELL_BOTTOM, CASCODE_X0 + 1.77, 24.6)
    cascode = Mos(d, CASCODE_X0, LOOP_Y, 4.0, 0.2, 2, True, +1)
    cascode_bar = cascode.gate_bar()
    tap_strip(d, cascode.left, LOOP_TAP[0], cascode.right, LOOP_TAP[1], ptap=False)
    copy_net, nbias, copy_too = cascode.strips
    d.stub(copy_net, LOOP_TAP[1], cascode.metal[1])
    d.stub(copy_too, LOOP_TAP[1], cascode.metal[1])
    d.via("Via1", copy_net, INPUT_TRACK)
    hline(d, "Metal2", copy_drain, copy_net, INPUT_TRACK)
    d.via("Via1", nbias, INPUT_TRACK)

    # every gate at vcm joins the replica's bar
    d.stub(nbias, cascode_bar, bar + 0.15)
    d.box("Metal1", vcm - 0.13, bar - 0.15, nbias + 0.13, bar + 0.15)
    return nbias


def track(name):
    return TRACK_Y + TRACKS.index(name) * TRACK_PITCH


def draw_ladder(d):
    """Replica resistors; returns the x of each branch's first strip and the source line."""
    firsts = {}
    lasts = []
    top = 0.0
    x0 = LADDER_X0
    for name, count, length in BRANCHES:
        strips = resistor_row(d, x0, LADDER_Y, length, count)
        for index in range(count - 1):
            head = 1 if index % 2 == 0 else 0
            a, b = strips[index].heads[head], strips[index + 1].heads[head]
            d.box("Metal1", a[0] - 0.23, a[1] - 0.15, b[0] + 0.23, b[1] + 0.15)
        firsts[name] = strips[0].low
        lasts.append(strips[-1].low)
        x0 += (count - 1) * 0.8 + BRANCH_GAP
        top = max(top, strips[0].top)

    # one implant over the whole ladder, so branches of unequal length leave no notch
    for layer in ("pSD", "EXTBlock"):
        d.box(layer, LADDER_X0 - 0.18, strips[0].bottom, x0 - BRANCH_GAP + 0.68, top)
    line_y = lasts[0][1]
    for x, y in lasts:
        d.via("Via1", x, y)
    hline(d, "Metal2", SOURCE_NET_X, lasts[-1][0], line_y)
    return firsts, line_y


def inverter(d, cx, width_n=0.3, width_p=0.6):
    """NMOS under PMOS, both gates contacted over the left strip and joined there.

    The gate line runs between the two devices, so each left strip can only leave
    away from it: the NMOS's downwards, the PMOS's upwards.
    """
    nmos = Mos(d, cx, LOGIC_N_Y, width_n, 0.13, 1, False, +1)
    pmos = Mos(d, cx, LOGIC_P_Y, width_p, 0.13, 1, True, -1)
    left, right = nmos.strips
    d.stub(left, nmos.gate_pad(left), pmos.gate_pad(left))
    d.stub(right, nmos.metal[0], pmos.metal[1])
    return nmos, pmos


def draw_logic(d, firsts):
    """Trim inverters and switches under the ladder, settle inverter, enable pair."""
    d.box("NWell", -35.4, LOGIC_WELL, 35.4, LADDER_Y + 13.3)
    tap_strip(d, -HALF, LOGIC_TAP[0], HALF, LOGIC_TAP[1], ptap=True)
    tap_strip(d, -35.1, VDD_RAIL[0], 35.1, VDD_RAIL[1], ptap=False)
    ends = {}

    # trim bits, each switch over its inverter and under its branch's first strip
    for bit, width in ((0, 0.46), (1, 0.92), (2, 1.83), (3, 3.67)):
        x, head_y = firsts[f"branch{bit}"]
        cx = x - 0.62
        nmos, pmos = inverter(d, cx)
        left, drain = nmos.strips
        d.stub(left, LOGIC_TAP[1], nmos.metal[1])
        d.stub(left, pmos.metal[0], VDD_RAIL[0])
        d.via("Via1", left, track(f"gain_trim{bit}"))
        ends[f"gain_trim{bit}"] = left
        d.stub(drain, pmos.metal[0], pmos.high + 0.3)
        output_y = pmos.high + 0.1
        d.via("Via1", drain, output_y)
        switch = Mos(d, cx, SWITCH_TOP - width, width, 0.13, 1, True, -1)
        source, top = switch.strips
        pad = switch.gate_pad(top)
        d.via("Via1", top, pad)
        vline(d, "Metal2", top, output_y, pad)
        d.stub(source, VDD_RAIL[1], switch.metal[1])
        d.stub(top, switch.metal[0], head_y)

    # settle inverter
    nmos, pmos = inverter(d, SETTLE_X)
    left, drain = nmos.strips
    d.stub(left, LOGIC_TAP[1], nmos.metal[1])
    d.stub(left, pmos.metal[0], VDD_RAIL[0])
    d.via("Via1", left, track("settle"))
    d.via("Via1", drain, track("settle_b"))
    ends["settle"] = left

    # enable pair: connect passes irep to vcm, pullup lifts vcm while disabled
    nmos, pmos = inverter(d, ENABLE_X, width_n=2.0, width_p=1.0)
    left, vcm = nmos.strips
    d.stub(left, pmos.metal[0], VDD_RAIL[0])
    d.via("Via1", left, track("en"))
    ends["en"] = left
    d.via("Via1", left, IREP_Y)     # the NMOS's own left strip, under its gate pad
    hline(d, "Metal2", -EDGE, left, IREP_Y)
    d.pin("Metal2", "irep", -EDGE, IREP_Y - 0.15, -EDGE + 0.6, IREP_Y + 0.15)
    vcm_y = LOGIC_N_Y + 0.5
    stack(d, vcm, vcm_y)
    vline(d, "Metal3", vcm, vcm_y, VCM_TRACK)
    d.via("Via2", vcm, VCM_TRACK)
    return ends


def draw(name="bias"):
    d = Drawing(name)
    bars = draw_sink(d)
    draw_sources(d)
    settle_p, settle_n = draw_loop(d, "inn")
    draw_loop(Mirror(d), "inp")
    nbias = draw_centre(d)
    vline(d, "Metal2", nbias, bars[-1], INPUT_TRACK)
    d.via("Via1", nbias, bars[-1])

    firsts, source_y = draw_ladder(d)
    ends = draw_logic(d, firsts)
    x, head_y = firsts["base"]
    d.stub(x, VDD_RAIL[1], head_y)

    # logic tracks, each from its pin at the left edge
    for name in ("en", "gain_trim0", "gain_trim1", "gain_trim2", "gain_trim3"):
        hline(d, "Metal2", -EDGE, ends[name], track(name))
    hline(d, "Metal2", -EDGE, settle_n, track("settle"))
    hline(d, "Metal2", -settle_p, settle_p, track("settle_b"))
    for name in ("en", "gain_trim0", "gain_trim1", "gain_trim2", "gain_trim3", "settle"):
        y = track(name)
        d.pin("Metal2", name, -EDGE, y - 0.15, -EDGE + 0.6, y + 0.15)

    # replica source up to the ladder
    tap_y = sum(LOOP_TAP) / 2
    stack(d, SOURCE_NET_X, tap_y)
    vline(d, "Metal3", SOURCE_NET_X, tap_y, source_y)
    d.via("Via2", SOURCE_NET_X, source_y)

    # supplies on Metal3 at both sides
    for x in (-VDD_X, VDD_X):
        for y in (sum(SOURCE_TAP) / 2, sum(VDD_RAIL) / 2):
            stack(d, x, y)
        vline(d, "Metal3", x, sum(SOURCE_TAP) / 2, sum(VDD_RAIL) / 2)
    for x in (-VSS_X, VSS_X):
        for y in (SINK_ROWS * SINK_PITCH + 0.2, sum(LOGIC_TAP) / 2):
            stack(d, x, y)
        vline(d, "Metal3", x, SINK_ROWS * SINK_PITCH + 0.2, sum(LOGIC_TAP) / 2)

    d.pin("Metal2", "vcm", -0.3, VCM_TRACK - 0.15, 0.3, VCM_TRACK + 0.15)
    d.pin("Metal1", "vdd", -35.1, VDD_RAIL[0], -34.1, VDD_RAIL[1])
    d.pin("Metal1", "vss", -HALF, 0.0, -HALF + 1.0, 0.4)
    return d


if __name__ == "__main__":
    write_block(draw, "bias")
