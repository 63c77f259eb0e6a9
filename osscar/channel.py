"""Testbench netlists around the channel for the benches that run the trim search."""

from osscar.spice import ROOT

CLOCK_HZ = 3e6
CLOCK_PERIOD = 1 / CLOCK_HZ
CLOCK_DELAY = 10e-9
RESET_RELEASE = 5e-9
SOURCE_CAP = "2p"
IREF = "5u"
RINGS = ("p", "n")
PHASES = 11
MAX_STEP = 0.5e-9  # as in every deck, see benches/parts.sp
# KLU solves the extracted blocks' coupling capacitances in about half the time of
# ngspice's default solver. It breaks .noise, so only transient decks take it.
SOLVER = ".option klu"


def bus(name, width):
    return " ".join(f"{name}{index}" for index in range(width))


def code_sources(name, code, width=4):
    """Trim pins tied to the rails, as a tester's bonding or fuses would."""
    if not 0 <= code < 1 << width:
        raise ValueError(f"{name} code {code} out of range")
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {{vdd*{(code >> bit) & 1}}}"
                     for bit in range(width))


def pwl(points):
    """A PWL source value from (time, value) pairs with 1 ns edges between levels."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def steps(levels, edge=1e-9):
    """(time, value) pairs for a staircase: levels is [(start time, value), ...]."""
    points = []
    for index, (start, value) in enumerate(levels):
        if index == 0:
            points.append((0.0, value))
            if start > 0:
                points.append((start, value))
        else:
            points.append((start, levels[index - 1][1]))
            points.append((start + edge, value))
    return points


def microphone(differential, common=0.0):
    """Bench sources behind 2 pF on each input; differential is a list of (time, volts)."""
    plus = [(time, common + value / 2) for time, value in differential]
    minus = [(time, common - value / 2) for time, value in differential]
    return (f"vmic_p mic_p 0 {pwl(plus)}\ncmic_p mic_p inp {SOURCE_CAP}\n"
            f"vmic_n mic_n 0 {pwl(minus)}\ncmic_n mic_n inn {SOURCE_CAP}")


def supplies():
    """The chip's supply through the package, and the bench's own rails."""
    return ("vboard board_vdd 0 {vdd}\nxpackage board_vdd 0 vdd vss package\n"
            "vdd_bench vdd_bench 0 {vdd}\nvdd_logic vdd_logic 0 {vdd}\n"
            "xreference iref vdd_bench 0 reference")


def running():
    """en high and settle low from the start, so the transient begins at the front end's
    operating point, as in a part whose inputs settled long after its enable.

    The initial operating point holds the gate current through the pseudo-resistors,
    so each input starts above vcm by its DC error, and the input node keeps that
    level for milliseconds. Pair it with ring_start.
    """
    return ("ven en_source 0 {vdd}\nxen en_source en vdd_logic 0 logic_driver\n"
            "vsettle settle_logic 0 0\nxsettle settle_logic settle vdd_logic 0 logic_driver")


def ring_start(instances):
    """Each ring's node0 held low for the initial operating point, then let go.

    Two rings at their equilibrium leave the whole channel's operating point without
    convergence. Held at one node, a ring carries its current through the stage that
    drives that node, at a supply within about 10 mV of its running mean, so the input
    gates see their running drain voltage, and the ring starts at once.
    """
    return ".ic " + " ".join(f"v({instance}.node0)=0" for instance in instances)


def phase_loads(rings=RINGS):
    lines = []
    for ring in rings:
        for index in range(PHASES):
            lines.append(f"xload_{ring}{index} phase_{ring}{index} vdd_logic 0 capture_load")
    return "\n".join(lines)


def channel_instance():
    return (f"xdut inp inn iref en settle {bus('gain_trim', 4)} {bus('freq_trim', 4)}\n"
            f"+ {bus('phase_p', PHASES)}\n+ {bus('phase_n', PHASES)}\n+ vdd vss channel\n"
            f".include {ROOT / 'spice' / 'channel.sp'}")


def half_channel_instance(ring):
    """The front end with one ring, on the side named by ring.

    The other half's drain then carries no current and sits near vdd, which changes
    neither the bias nor the measured ring. The ring misses only the pull of the
    other ring through the shared supply, which the whole-channel benches show.
    """
    other = "n" if ring == "p" else "p"
    return (f"xgm inp inn ring_p ring_n {bus('gain_trim', 4)} en vdd vss transconductor\n"
            f"xring ring_{ring} {bus(f'phase_{ring}', PHASES)} en vdd vss ring\n"
            f"xmirror iref {bus('freq_trim', 4)} en irep vdd vss mirror\n"
            f"xbias irep inp inn vcm {bus('gain_trim', 4)} settle en vdd vss bias\n"
            "cw_ring_p ring_p vss 20f\ncw_ring_n ring_n vss 20f\ncw_inp inp vss 5f\n"
            "cw_inn inn vss 5f\ncw_vcm vcm vss 10f\ncw_irep irep vss 10f\n"
            + phase_loads([ring]) + "\n"
            + "\n".join(f"vidle_{other}{index} phase_{other}{index} 0 0" for index in range(PHASES)))


def parts(folder):
    """benches/parts.sp for a deck in folder, with its compiled quantizer linked beside it.

    ngspice can lower the case of a path in sim_args, so the deck names a link
    in its own folder instead of the project's path.
    """
    link = folder / "quantizer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rtl" / "quantizer.vvp")
    text = (ROOT / "benches" / "parts.sp").read_text()
    text = text.replace("$ROOT/build/rtl/quantizer.vvp", "./quantizer.vvp")
    if "$ROOT" in text:
        raise ValueError("benches/parts.sp names another file under $ROOT")
    (folder / "parts.sp").write_text(text)
    return ".include parts.sp"


# QUANTIZER IN D_COSIM

def quantizer(test_mode=0, ring_select=0, reset_release=RESET_RELEASE, settle="settle"):
    """The quantizer RTL in Icarus beside the transistors, clocked from the bench.

    A bench that starts at the operating point holds the bias's settle pin low itself
    and names another node for the quantizer's settle output.
    """
    phases = " ".join(f"phase_{ring}{index}" for ring in RINGS for index in reversed(range(PHASES)))
    data = " ".join(f"data{bit}" for bit in reversed(range(13)))
    return "\n".join([
        f"xclock clk 0 clock delay={CLOCK_DELAY:.6g}",
        # A pin that starts low gives the simulator no falling edge, and the
        # synchronisers would never reset, so the host pulses rst_n low instead.
        f"vrst rst_pattern 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 {reset_release:.6g} 0 "
        f"{reset_release + 0.1e-9:.6g} {{vdd}})",
        "xrst rst_pattern rst_n vdd_logic 0 logic_driver",
        f"vtest test_mode 0 {{vdd*{test_mode}}}",
        f"vselect ring_select 0 {{vdd*{ring_select}}}",
        f"xquantizer clk rst_n en test_mode ring_select {phases}",
        f"+ {settle} {data} valid vdd_logic 0 quantizer_cosim",
    ] + ([] if settle == "settle" else [f"xsettle_load {settle} vdd_logic 0 capture_load"]))


def sampled_words(time, clk, bits, valid, vdd, signed=True):
    """Output words read at each clk falling edge where valid is high.

    bits is a list of 13 waveforms, data0 first. Normal-mode words are signed,
    test-mode sums unsigned.
    """
    from osscar.measure import crossings, MeasureError
    import numpy as np
    if len(bits) != 13:
        raise MeasureError("a word has 13 bits")
    edges = crossings(time, clk, vdd / 2, "fall")
    words = []
    for edge in edges:
        index = min(np.searchsorted(time, edge), len(time) - 1)
        if np.interp(edge, time, valid) <= vdd / 2:
            continue
        levels = [int(np.interp(edge, time, bit) > vdd / 2) for bit in bits]
        if any(abs(np.interp(edge, time, bit) - vdd / 2) < vdd / 4 for bit in bits):
            raise MeasureError(f"a data bit is mid-rail at {time[index]:.4g} s")
        value = sum(level << position for position, level in enumerate(levels))
        words.append((edge, value - (1 << 13) if signed and levels[12] else value))
    return words
