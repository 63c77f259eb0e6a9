"""The whole channel with its quantizer, in one transient at a corner."""

import numpy as np

from osscar import channel, measure, spice

WORD_BITS = [f"data{bit}" for bit in range(13)]
LATENCY = 2  # clk edges from the last capture to the output register


class Run:
    """The saved waveforms of one whole-channel transient."""

    def __init__(self, corner, time, columns):
        self.corner = corner
        self.time = time
        self.columns = columns

    def edges(self, ring):
        return measure.crossings(self.time, self.columns[f"phase_{ring}0"], self.corner.vdd / 2)

    def frequency(self, ring, start, stop):
        return measure.frequency(self.edges(ring), start, stop)

    def clock_edges(self):
        return measure.crossings(self.time, self.columns["clk"], self.corner.vdd / 2, "rise")

    def words(self, periods=1):
        """(word, first capture edge, last capture edge) for each valid word.

        A word read after clk edge m spans the captures at edges m - 2 - periods
        and m - 2: one edge captures, one resynchronises, one registers the word.
        """
        rising = self.clock_edges()
        found = []
        for sample, word in channel.sampled_words(self.time, self.columns["clk"],
                                                  [self.columns[name] for name in WORD_BITS],
                                                  self.columns["valid"], self.corner.vdd,
                                                  signed=periods == 1):
            last = np.searchsorted(rising, sample) - 1 - LATENCY
            first = last - periods
            if first < 0:
                continue
            found.append((word, rising[first], rising[last]))
        return found

    def words_within(self, start, stop, periods=1):
        return [word for word, first, last in self.words(periods)
                if first >= start and last <= stop]


def run(corner, name, codes, differential, stop, test_mode=0, ring_select=0, ring=None,
        logic=True):
    """Simulate the channel from its operating point; differential is a list of (start,
    volts) levels.

    en is high and the bias's settle pin low from the start (channel.running), and the
    co-simulated quantizer's own settle output drives a load. With ring "p" or "n" only
    that side's ring is simulated, and the quantizer sees the other ring's phases held
    low. Without logic the quantizer is left out; it costs about three times the CPU
    time of the rings.
    """
    rings = channel.RINGS if ring is None else (ring,)
    saved = [f"phase_{side}0" for side in rings]
    if logic:
        saved += ["clk", "valid"] + WORD_BITS
    vectors = [f"v({node})" for node in saved]
    corner.folder.mkdir(parents=True, exist_ok=True)
    deck = "\n".join([
        channel.parts(corner.folder),
        channel.SOLVER,
        channel.supplies(),
        channel.running(),
        channel.ring_start(["xdut.xrp", "xdut.xrn"] if ring is None else ["xring"]),
        channel.microphone(channel.steps(differential)),
        channel.code_sources("freq_trim", codes.freq),
        channel.code_sources("gain_trim", codes.gain),
        channel.channel_instance() if ring is None else channel.half_channel_instance(ring),
        channel.phase_loads() if ring is None else "",
        channel.quantizer(test_mode, ring_select, settle="settle_quantizer") if logic else "",
        ".save " + " ".join(vectors),
        ".control",
        f"tran 1n {stop:.6g} 0 {channel.MAX_STEP:.6g}",
        "wrdata waves.txt " + " ".join(vectors),
        ".endc",
    ])
    spice.run(corner, name, deck, files=["waves.txt"])
    time, columns = spice.read_columns(corner.folder / "waves.txt", saved)
    return Run(corner, time, columns)
