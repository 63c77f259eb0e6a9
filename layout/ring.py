from draw import (END_STRIP, INNER_STRIP, TRACK, Drawing, Mos, gate_stack, riser, tap_column,
                  tap_strip, write_block)


# FLOORPLAN (um)
PITCH = 16.0                    # one ring stage and its shifter
ORDER = [0, 10, 1, 9, 2, 8, 3, 7, 4, 6, 5]   # stage in each slot, left to right
GATE_STRAP = 5.6                # Metal3 of the stage input within a slot
DRAIN_STRAP = 10.2              # Metal3 of the stage output
NODE_TRACK_Y = 2.0              # first Metal4 ring-node track, over the ring NMOS
NODE_TRACK_PITCH = 0.8
STRAP_BOTTOM = 1.6

BOTTOM_TAP = (0.0, 0.5)
RING_N_Y = 1.1
RING_N_DRAIN = (8.5, 8.9)
MIDDLE_TAP = (10.1, 10.46)
SUPPLY_WELL = (10.8, 23.35)
SUPPLY_TAP_LOW = (11.04, 11.40)
RING_P_Y = 12.31
RING_P_DRAIN = (12.51, 12.91)
SUPPLY_TAP_HIGH = (22.7, 23.1)
SHIFTER_TAP = (23.65, 24.05)
SHIFTER_N_Y = 24.6
SHIFTER_TRACK_Y = 29.4          # lowest shifter track; the others follow at TRACK_PITCH
TRACK_PITCH = 0.8
SHIFTER_P_Y = 35.25
VDD_WELL = (34.85, 36.65)
VDD_TAP = (36.0, 36.4)
TOP = 36.65
LEFT = -4.6                     # enable inverter left of the first slot

# Shifter tracks, lowest first
TRACKS = ["off", "next", "this", "set", "reset", "reset_inverse", "phase"]


def node_tracks():
    """Metal4 track and span of every ring node, all of one length.

    Node k runs from the drain strap of stage k-1 to the gate strap of stage k.
    The folded order makes most spans two slots long and two of them one slot, so
    the short ones are lengthened and every node carries the same wire.
    """
    slot = {stage: position for position, stage in enumerate(ORDER)}
    spans = {}
    for node in range(11):
        a = slot[node] * PITCH + GATE_STRAP
        b = slot[(node - 1) % 11] * PITCH + DRAIN_STRAP
        spans[node] = (min(a, b), max(a, b))
    length = max(high - low for low, high in spans.values())
    width = len(ORDER) * PITCH
    tracks = []
    placed = {}
    for node in sorted(spans, key=lambda k: spans[k][0]):
        low, high = spans[node]
        extra = length - (high - low)
        if high + extra <= width:
            high += extra
        else:
            low -= extra
        low, high = low - 0.2, high + 0.2
        for index, end in enumerate(tracks):
            if end + 0.4 <= low:
                tracks[index] = high
                break
        else:
            index = len(tracks)
            tracks.append(high)
        placed[node] = (NODE_TRACK_Y + index * NODE_TRACK_PITCH, low, high)
    return placed


def shifter_track(name):
    return SHIFTER_TRACK_Y + TRACKS.index(name) * TRACK_PITCH


def draw_ring_stage(d, x):
    """Ring NMOS and PMOS of one slot; returns the gate and drain strap x."""
    gate_strap, drain_strap = x + GATE_STRAP, x + DRAIN_STRAP

    # NMOS, sources down to the bottom tap
    width = END_STRIP * 2 + INNER_STRIP * 7 + 0.35 * 8
    nmos = Mos(d, x + PITCH / 2 - width / 2, RING_N_Y, 8.0, 0.35, 8, False, +1)
    bar = nmos.gate_bar()
    for index, strip in enumerate(nmos.strips):
        if index % 2 == 0:
            d.stub(strip, BOTTOM_TAP[0], nmos.metal[1])
        else:
            d.via("Via1", strip, sum(RING_N_DRAIN) / 2)
    d.box("Metal2", nmos.strips[1] - 0.2, RING_N_DRAIN[0], nmos.strips[-2] + 0.2, RING_N_DRAIN[1])
    d.via("Via2", drain_strap, sum(RING_N_DRAIN) / 2)
    gate_stack(d, gate_strap, bar)

    # PMOS, sources up to the high supply tap
    width = END_STRIP * 2 + INNER_STRIP * 23 + 0.2 * 24
    pmos = Mos(d, x + PITCH / 2 - width / 2, RING_P_Y, 10.0, 0.2, 24, True, -1)
    bar = pmos.gate_bar()
    for index, strip in enumerate(pmos.strips):
        if index % 2 == 0:
            d.stub(strip, pmos.metal[0], SUPPLY_TAP_HIGH[1])
        else:
            d.via("Via1", strip, sum(RING_P_DRAIN) / 2)
    d.box("Metal2", pmos.strips[1] - 0.2, RING_P_DRAIN[0], pmos.strips[-2] + 0.2, RING_P_DRAIN[1])
    d.via("Via2", drain_strap, sum(RING_P_DRAIN) / 2)
    gate_stack(d, gate_strap, bar)
    return gate_strap, drain_strap


def draw_taps(d):
    right = len(ORDER) * PITCH

    # substrate ties of the ring NMOS, one ring around each slot
    for y1, y2 in (BOTTOM_TAP, MIDDLE_TAP):
        tap_strip(d, -0.18, y1, right + 0.18, y2, ptap=True)
    for slot in range(len(ORDER) + 1):
        x = slot * PITCH
        tap_column(d, x, BOTTOM_TAP[1], MIDDLE_TAP[0], ptap=True)

    # supply well ties around each ring PMOS
    d.box("NWell", -0.42, SUPPLY_WELL[0], right + 0.42, SUPPLY_WELL[1])
    for y1, y2 in (SUPPLY_TAP_LOW, SUPPLY_TAP_HIGH):
        tap_strip(d, -0.18, y1, right + 0.18, y2, ptap=False)
    for slot in range(len(ORDER) + 1):
        tap_column(d, slot * PITCH, SUPPLY_TAP_LOW[1], SUPPLY_TAP_HIGH[0], ptap=False)

    # shifter rails, and the straps that tie their vss to the ring's
    tap_strip(d, LEFT, SHIFTER_TAP[0], right + 0.18, SHIFTER_TAP[1], ptap=True)
    d.box("NWell", LEFT - 0.24, VDD_WELL[0], right + 0.42, VDD_WELL[1])

    # One implant over the whole shifter PMOS row avoids pSD notches between devices.
    d.box("pSD", LEFT, SHIFTER_P_Y - 0.375, right + 0.18, SHIFTER_P_Y + 0.6)
    tap_strip(d, LEFT, VDD_TAP[0], right + 0.18, VDD_TAP[1], ptap=False)
    for slot in range(len(ORDER) + 1):
        x = slot * PITCH
        d.box("Metal2", x - 0.13, MIDDLE_TAP[0], x + 0.13, SHIFTER_TAP[1])
        d.via("Via1", x, sum(MIDDLE_TAP) / 2)
        d.via("Via1", x, sum(SHIFTER_TAP) / 2)


def draw_shifter(d, x, stage, gate_strap, drain_strap):
    """Level shifter of one stage; its tracks take the stage's own input and output."""
    points = {name: [] for name in TRACKS}
    n_up = SHIFTER_N_Y
    p_down = SHIFTER_P_Y

    def to_track(name, px, py):
        riser(d, px, py, shifter_track(name))
        points[name].append(px)

    def nmos(x0, w, l, fingers):
        return Mos(d, x + x0, n_up, w, l, fingers, False, +1)

    def pmos(x0, w, l):
        return Mos(d, x + x0, p_down, w, l, 1, True, -1, own_implant=False)

    # Each PMOS stands over the NMOS that shares its drain, so the pair joins on
    # one riser. A PMOS riser may cross above an NMOS one only to a higher track.

    # disable clamp, left of the inputs
    clamp = nmos(0.3, 0.15, 0.13, 1)
    to_track("off", clamp.strips[0], clamp.gate_pad(clamp.strips[0]))
    d.stub(clamp.strips[0], SHIFTER_TAP[0], clamp.metal[1])
    to_track("set", clamp.strips[1], clamp.metal[1])

    # crossing-detecting inputs, sources on the other ring node
    true_input = nmos(1.9, 2.1, 0.5, 2)
    pad_x = true_input.strips[0] - 0.5
    to_track("this", pad_x, true_input.gate_pad(pad_x))
    to_track("next", true_input.strips[0], true_input.metal[1])
    to_track("set", true_input.strips[1], true_input.metal[1])
    to_track("next", true_input.strips[2], true_input.metal[1])

    complement = nmos(4.7, 3.6, 0.5, 2)
    pad_x = complement.strips[0] - 0.5
    to_track("next", pad_x, complement.gate_pad(pad_x))
    to_track("this", complement.strips[0], complement.metal[1])
    to_track("reset", complement.strips[1], complement.metal[1])
    to_track("this", complement.strips[2], complement.metal[1])

    # weak cross-coupled pair over the inputs
    for x0, drain, gate in ((1.82, "set", "reset"), (4.62, "reset", "set")):
        device = pmos(x0, 0.15, 0.5)
        source = device.strips[0]
        to_track(gate, source, device.gate_pad(source))
        d.stub(source, device.metal[0], VDD_TAP[1])
        to_track(drain, device.strips[1], device.metal[0])

    # reset inverter and output stage, drains aligned over each other
    for n_x0, n_w, n_l, p_x0, p_w, p_l, drain, n_gate, p_gate in (
            (7.25, 0.3, 0.35, 7.39, 0.15, 0.13, "reset_inverse", "reset", "reset"),
            (8.75, 0.4, 0.35, 8.85, 0.3, 0.25, "phase", "set", "reset_inverse")):
        pull_down = nmos(n_x0, n_w, n_l, 1)
        source = pull_down.strips[0]
        to_track(n_gate, source, pull_down.gate_pad(source))
        d.stub(source, SHIFTER_TAP[0], pull_down.metal[1])
        to_track(drain, pull_down.strips[1], pull_down.metal[1])

        pull_up = pmos(p_x0, p_w, p_l)
        source = pull_up.strips[0]
        pad = pull_up.gate_pad(source)
        if p_gate == n_gate:
            # gate riser overlaps the pull-down's, whose via it shares
            riser(d, source, pad, shifter_track(p_gate), via=False)
        else:
            to_track(p_gate, source, pad)
        d.stub(source, pull_up.metal[0], VDD_TAP[1])
        to_track(drain, pull_up.strips[1], pull_up.metal[0])
    phase_x = pull_up.strips[1]

    # ring nodes come up on the stage's own straps
    for name, strap in (("this", gate_strap), ("next", drain_strap)):
        d.via("Via2", strap, shifter_track(name))
        points[name].append(strap)

    for name in TRACKS[1:]:
        y = shifter_track(name)
        low, high = min(points[name]) - 0.2, max(points[name]) + 0.2
        if high - low < 0.6:
            low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
        d.box("Metal2", low, y - TRACK / 2, high, y + TRACK / 2)

    # phase output to the top edge
    y = shifter_track("phase")
    d.box("Metal3", phase_x - 0.15, y - 0.15, phase_x + 0.15, TOP)
    d.via("Via2", phase_x, y)
    d.pin("Metal3", f"phase{stage}", phase_x - 0.15, TOP - 0.4, phase_x + 0.15, TOP)
    return points["off"]


def draw_enable(d):
    """Minimum inverter making off from en, left of the first slot."""
    drains = []
    y_en = shifter_track("next")
    pull_down = Mos(d, -3.0, SHIFTER_N_Y, 0.15, 0.13, 1, False, +1)
    pull_up = Mos(d, -3.0, SHIFTER_P_Y, 0.3, 0.13, 1, True, -1, own_implant=False)
    for device, rail in ((pull_down, SHIFTER_TAP[0]), (pull_up, VDD_TAP[1])):
        source, drain = device.strips
        riser(d, source, device.gate_pad(source), y_en)
        d.stub(source, min(rail, *device.metal), max(rail, *device.metal))
        # The two drains sit 0.08 apart and share the pull-up's via.
        edge = device.metal[1] if device is pull_down else device.metal[0]
        riser(d, drain, edge, shifter_track("off"), via=device is pull_up)
        drains.append(drain)
    d.box("Metal2", LEFT, y_en - TRACK / 2, pull_up.strips[0] + 0.2, y_en + TRACK / 2)
    d.pin("Metal2", "en", LEFT, y_en - TRACK / 2, LEFT + 0.6, y_en + TRACK / 2)
    return drains


def draw(name="ring"):
    d = Drawing(name)
    draw_taps(d)
    placed = node_tracks()
    off_points = draw_enable(d)
    for position, stage in enumerate(ORDER):
        x = position * PITCH
        gate_strap, drain_strap = draw_ring_stage(d, x)
        for strap, node in ((gate_strap, stage), (drain_strap, (stage + 1) % 11)):
            track_y = placed[node][0]
            d.box("Metal3", strap - 0.15, STRAP_BOTTOM,
                  strap + 0.15, shifter_track("this" if strap == gate_strap else "next") + 0.15)
            d.via("Via3", strap, track_y)
        off_points.extend(draw_shifter(d, x, stage, gate_strap, drain_strap))
    for node, (y, low, high) in placed.items():
        d.box("Metal4", low, y - TRACK / 2, high, y + TRACK / 2)
        d.label("Metal4", f"node{node}", low + 0.3, y)

    y = shifter_track("off")
    d.box("Metal2", min(off_points) - 0.2, y - TRACK / 2, max(off_points) + 0.2, y + TRACK / 2)

    d.pin("Metal1", "vss", 0.5, BOTTOM_TAP[0], 1.5, BOTTOM_TAP[1])
    d.pin("Metal1", "supply", 0.5, SUPPLY_TAP_HIGH[0], 1.5, SUPPLY_TAP_HIGH[1])
    d.pin("Metal1", "vdd", LEFT, VDD_TAP[0], LEFT + 1.0, VDD_TAP[1])
    return d


if __name__ == "__main__":
    write_block(draw, "ring")
