"""Testbench netlists around the channel, shared by every transistor bench."""

from osscar.spice import ROOT

CLOCK_HZ = 3e6
CLOCK_PERIOD = 1 / CLOCK_HZ
CLOCK_DELAY = 10e-9
RESET_RELEASE = 5e-9
EN_RISE = 0.35e-6  # after the quantizer's reset synchroniser has let go
SETTLE_FALL = CLOCK_DELAY + 5 * CLOCK_PERIOD  # fourth clk edge after en
SOURCE_CAP = "2p"
IREF = "5u"
RINGS = ("p", "n")
PHASES = 11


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


SUPPORT = """
* BENCH LOGIC CELLS
.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
.ends bench_inverter

* a capture flop's data input and its wire
.subckt capture_load a vdd vss
xi a y vdd vss bench_inverter
cw a vss 5f
.ends capture_load

* a logic output stage, so the pin sees a real edge and drive
.subckt logic_driver a y vdd vss
xi1 a m vdd vss bench_inverter
xi2 m y vdd vss bench_inverter
.ends logic_driver
"""


def microphone(differential, common=0.0):
    """Bench sources behind 2 pF on each input; differential is a list of (time, volts)."""
    plus = [(time, common + value / 2) for time, value in differential]
    minus = [(time, common - value / 2) for time, value in differential]
    return (f"vmic_p mic_p 0 {pwl(plus)}\ncmic_p mic_p inp {SOURCE_CAP}\n"
            f"vmic_n mic_n 0 {pwl(minus)}\ncmic_n mic_n inn {SOURCE_CAP}")


def reference():
    """5 uA into iref from a PMOS current source, which cannot lift the pin past vdd."""
    return ("iset reference_set 0 dc 5u\n"
            "xset reference_set reference_set vdd_bench vdd_bench sg13_lv_pmos w=2u l=2u "
            "as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
            "xsource iref reference_set vdd_bench vdd_bench sg13_lv_pmos w=2u l=2u "
            "as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
            "ciref iref 0 1p")


def supplies():
    return ("vdd vdd 0 {vdd}\nvdd_bench vdd_bench 0 {vdd}\nvdd_logic vdd_logic 0 {vdd}")


def enable(rise):
    return (f"ven en_source 0 pwl(0 0 {rise:.6g} 0 {rise + 1e-9:.6g} {{vdd}})\n"
            "ren en_source en 1k")


def phase_loads(rings=RINGS):
    lines = []
    for ring in rings:
        for index in range(PHASES):
            lines.append(f"xload_{ring}{index} phase_{ring}{index} vdd_logic 0 capture_load")
    return "\n".join(lines)


def channel_instance():
    return (f"xdut inp inn iref en settle {bus('gain_trim', 4)} {bus('freq_trim', 4)}\n"
            f"+ {bus('phase_p', PHASES)}\n+ {bus('phase_n', PHASES)}\n+ vdd 0 channel\n"
            f".include {ROOT / 'spice' / 'channel.sp'}")


def half_channel_instance(ring):
    """The front end with one ring, on the side named by ring.

    The other half's drain then carries no current and sits near vdd, which changes
    neither the bias nor the measured ring. With an ideal bench supply the two rings
    meet only through the inputs' common mode, which a differential input leaves
    still, so a ring measured alone runs as it would beside the other.
    """
    other = "n" if ring == "p" else "p"
    return (f"xgm inp inn ring_p ring_n {bus('gain_trim', 4)} en vdd 0 transconductor\n"
            f"xring ring_{ring} {bus(f'phase_{ring}', PHASES)} vdd 0 ring\n"
            f"xmirror iref {bus('freq_trim', 4)} en irep vdd 0 mirror\n"
            f"xbias irep inp inn vcm {bus('gain_trim', 4)} settle en vdd 0 bias\n"
            "cw_ring_p ring_p 0 20f\ncw_ring_n ring_n 0 20f\ncw_inp inp 0 5f\ncw_inn inn 0 5f\n"
            "cw_vcm vcm 0 10f\ncw_irep irep 0 10f\n"
            + phase_loads([ring]) + "\n"
            + "\n".join(f"vidle_{other}{index} phase_{other}{index} 0 0" for index in range(PHASES)))


def settle_source(release):
    """settle from a tester pattern, for benches that run without the quantizer."""
    return (f"vsettle settle_logic 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} "
            f"{release + 1e-9:.6g} 0)\n"
            "xsettle settle_logic settle vdd_logic 0 logic_driver")


OPTIONS = ".option reltol=1e-4\n"


# QUANTIZER IN D_COSIM

# Icarus hands d_cosim the module's ports in declaration order, buses from the top bit down.
QUANTIZER_INPUTS = (["clk", "rst_n", "en", "test_mode", "ring_select"]
                    + [f"phase_p{index}" for index in reversed(range(PHASES))]
                    + [f"phase_n{index}" for index in reversed(range(PHASES))])
QUANTIZER_OUTPUTS = ["settle"] + [f"data{bit}" for bit in reversed(range(13))] + ["valid"]


def quantizer(test_mode=0, ring_select=0, reset_release=RESET_RELEASE):
    """The quantizer RTL in Icarus, fed through bridges with a few ps of delay."""
    digital_in = " ".join(f"d_{name}" for name in QUANTIZER_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in QUANTIZER_OUTPUTS)
    analog_out = " ".join(f"{name}_logic" if name == "settle" else name
                          for name in QUANTIZER_OUTPUTS)
    vvp = ROOT / "build" / "rtl" / "quantizer.vvp"
    return "\n".join([
        f"vclk clk_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:.6g} 1n 1n "
        f"{CLOCK_PERIOD / 2 - 1e-9:.6g} {CLOCK_PERIOD:.6g})",
        "rclk clk_source clk 50",
        "cclk clk 0 10f",
        f"vrst rst_n 0 pwl(0 0 {reset_release:.6g} 0 {reset_release + 1e-9:.6g} {{vdd}})",
        f"vtest test_mode 0 {{vdd*{test_mode}}}",
        f"vselect ring_select 0 {{vdd*{ring_select}}}",
        f"abridge_in [{' '.join(QUANTIZER_INPUTS)}] [{digital_in}] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p",
        f"aquantizer [{digital_in}] [{digital_out}] quantizer_rtl",
        f'.model quantizer_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        f"abridge_out [{digital_out}] [{analog_out}] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        "xsettle settle_logic settle vdd_logic 0 logic_driver",
    ])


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
