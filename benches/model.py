"""Behavioural model of the channel, with its parameters from block runs at the corner."""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from benches import supply_rejection
from osscar import channel, measure, model, spice, trim

RING_REST = 0.45  # ring supply guess for the first operating point
INPUT_POINTS = 301  # 0.3 V each way of the input's DC level
INPUT_STEP = 2e-3
DRAIN_VOLTS = np.round(0.20 + 0.05 * np.arange(12), 3)

# RING STAIRCASE
# Multiples of the rest current, from the full-scale trough to past the peak, each
# held for 40 ns plus six periods.
CURRENT_STEPS = (0.25, 0.36, 0.48, 0.62, 0.78, 0.95, 1.12, 1.32, 1.58, 1.95)
WARM_UP = 0.45e-6
OFFSET_HOLD = 0.30e-6
STEP_SETTLE = 40e-9
STEP_PERIODS = 6
GATE_OFFSET = 10e-3  # volts in series with one stage device's gate
REST_GUESS_HZ = 30e6

# SUPPLY RUNS
SUPPLY_SEEDS = (1, 2, 3, 4, 5)  # the seeds of signoff's five samples
SUPPLY_SWEEP = "ac dec 50 10 100k"


class NetlistError(ValueError):
    """The ring netlist does not hold the stage devices that the bench expects."""


# RING NETLIST

def stage_devices(netlist, cell="ring"):
    """Lines of the pull-up and pull-down of the stage that drives node1 from node0."""
    inside = False
    found = {}
    for index, line in enumerate(netlist.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[1:3] == ["node1", "node0"]:
            if words[3:6] == ["supply", "supply", "sg13_lv_pmos"]:
                found.setdefault("pmos", []).append(index)
            elif words[3:6] == ["vss", "vss", "sg13_lv_nmos"]:
                found.setdefault("nmos", []).append(index)
    for kind in ("pmos", "nmos"):
        if len(found.get(kind, [])) != 1:
            raise NetlistError(f"{len(found.get(kind, []))} {kind} drive node1 from node0 in {cell}")
    return found["pmos"][0], found["nmos"][0]


def with_gate_offsets(netlist, offsets):
    """The netlist with a source in series with each stage device's gate.

    offsets maps "pmos" and "nmos" to a PWL value; the sources sit inside the ring
    cell, so they reach the extracted devices as the deck cannot.
    """
    lines = netlist.splitlines()
    pmos, nmos = stage_devices(netlist)
    added = []
    for kind, index in (("pmos", pmos), ("nmos", nmos)):
        words = lines[index].split()
        words[2] = f"gate_offset_{kind}"
        lines[index] = " ".join(words)
        added.append(f"voffset_{kind} gate_offset_{kind} node0 {offsets[kind]}")
    ends = next(i for i in range(max(pmos, nmos), len(lines))
                if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends")
    lines[ends:ends] = added
    return "\n".join(lines) + "\n"


def stage_lines(netlist):
    """The stage's two device lines, split into words, for the stage noise deck."""
    lines = netlist.splitlines()
    pmos, nmos = stage_devices(netlist)
    return lines[pmos].split(), lines[nmos].split()


# DECKS

def trim_pins(freq_code, gain_code):
    return "\n".join([channel.code_sources("freq_trim", freq_code),
                      channel.code_sources("gain_trim", gain_code)])


def front_end(freq_code, gain_code, forced):
    """Transconductor, mirror and bias, each ring held at a source of its rest voltage.

    With forced, inp is driven by vforce instead of its 2 pF source.
    """
    source_p = ("vforce inp 0 dc {input_rest}" if forced
                else "vmic_p mic_p 0 dc 0 ac 1\ncmic_p mic_p inp 2p")
    return "\n".join([
        ".include parts.sp",
        "vboard board_vdd 0 {vdd}\nxpackage board_vdd 0 vdd vss package",
        "vbench vdd_bench 0 {vdd}\nxreference iref vdd_bench 0 reference",
        trim_pins(freq_code, gain_code),
        "ven en 0 {vdd}\nvsettle settle 0 0",
        "xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor",
        "xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror",
        "xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias",
        f".param ring_rest={RING_REST} input_rest=0.5",
        "vring_p ring_p vss {ring_rest}\nvring_n ring_n vss {ring_rest}",
        source_p,
        "vmic_n mic_n 0 0\ncmic_n mic_n inn 2p",
        "cw_inp inp vss 5f\ncw_inn inn vss 5f\ncw_vcm vcm vss 10f\ncw_irep irep vss 10f",
    ])


def operating_point_deck(freq_code, gain_code):
    return "\n".join([
        front_end(freq_code, gain_code, forced=False),
        ".control",
        "op",
        "let ring_ua = i(vring_p)*1e6",
        'echo "input_rest_v = $&v(inp)"',
        'echo "vcm_v = $&v(vcm)"',
        'echo "rest_current_ua = $&ring_ua"',
        "ac lin 1 100k 100k",
        "let divider = mag(v(inp)/v(mic_p))",
        'echo "divider = $&divider"',
        ".endc",
    ])


def input_grid(input_rest):
    """The swept input levels, centred on the 2 mV step nearest the input's DC level."""
    centre = round(input_rest / INPUT_STEP) * INPUT_STEP
    return np.round(centre + INPUT_STEP * (np.arange(INPUT_POINTS) - INPUT_POINTS // 2), 9)


def sweep_deck(freq_code, gain_code, inputs):
    # Each stop lies half a step past the last level, so that rounding in the
    # sweep can neither add a level nor drop one.
    drain_step = DRAIN_VOLTS[1] - DRAIN_VOLTS[0]
    return "\n".join([
        front_end(freq_code, gain_code, forced=True),
        ".control",
        f"dc vforce {inputs[0]:.9g} {inputs[-1] + INPUT_STEP / 2:.9g} {INPUT_STEP:.9g} "
        f"vring_p {DRAIN_VOLTS[0]:.9g} {DRAIN_VOLTS[-1] + drain_step / 2:.9g} {drain_step:.9g}",
        "let node_current = -i(vforce)",
        "wrdata sweep.txt i(vring_p) node_current",
        ".endc",
    ])


def ring_schedule(rest_current):
    """(start, stop, current, pmos offset, nmos offset) of each level of the ring run."""
    levels = []
    start = 0.0
    levels.append((start, WARM_UP, rest_current, 0.0, 0.0))
    start = WARM_UP
    for pmos, nmos in ((GATE_OFFSET, 0.0), (0.0, GATE_OFFSET)):
        levels.append((start, start + OFFSET_HOLD, rest_current, pmos, nmos))
        start += OFFSET_HOLD
    for factor in CURRENT_STEPS:
        hold = STEP_SETTLE + STEP_PERIODS / (REST_GUESS_HZ * factor ** 0.75)
        levels.append((start, start + hold, rest_current * factor, 0.0, 0.0))
        start += hold
    return levels


def pwl(levels, column, edge=2e-9):
    points = [(0.0, levels[0][column])]
    for previous, level in zip(levels, levels[1:]):
        points += [(level[0], previous[column]), (level[0] + edge, level[column])]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def ring_deck(levels):
    stop = levels[-1][1]
    return "\n".join([
        "vvdd bench_vdd 0 pwl(0 0 20n {vdd})",
        "vshift shift_vdd 0 pwl(0 0 20n {vdd})",
        "vload load_vdd 0 pwl(0 0 20n {vdd})",
        # the ring's current from a PMOS mirror, so its supply node sees a drain as in the channel
        f"iref bias 0 {pwl(levels, 2)}",
        "xdiode bias bias bench_vdd bench_vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u",
        "xsource feed bias bench_vdd bench_vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u",
        "vsense feed supply 0",
        "cw_supply supply 0 20f",
        "xring supply " + channel.bus("phase", channel.PHASES) + " shift_vdd shift_vdd 0 ring",
        ".include parts.sp",
        "\n".join(f"xload{index} phase{index} load_vdd 0 capture_load"
                  for index in range(channel.PHASES)),
        ".save v(phase0) v(supply) i(vsense)",
        ".control",
        "set num_threads=1",
        f"tran 0.2n {stop:.6g} 0 0.2n uic",
        "wrdata ring.txt v(phase0) v(supply) i(vsense)",
        ".endc",
    ])


# rising node: the input is low, so the pull-up drives it; falling node: the reverse
EDGES = (("rise", "pmos", "0"), ("fall", "nmos", "{ring_volts}"))


def stage_deck(pmos, nmos, ring_volts):
    """Each stage device as it drives a node through the next stage's threshold.

    The node is held at half the ring supply by a source whose current is the
    output, and a source in series with the driving device's gate is the input.
    """
    devices = {"pmos": (pmos, "supply"), "nmos": (nmos, "0")}
    lines = [f".param ring_volts={ring_volts:.6g}", "vsupply supply 0 {ring_volts}"]
    control = [".control", "set num_threads=1", "op"]
    analyses = []
    for plot, (edge, driver, level) in enumerate(EDGES):
        lines.append(f"vinput_{edge} input_{edge} 0 {level}")
        lines.append(f"vgate_{edge} gate_{edge} input_{edge} dc 0 ac 1")
        for kind, (words, source) in devices.items():
            gate = f"gate_{edge}" if kind == driver else f"input_{edge}"
            lines.append(" ".join([f"x{edge}_{kind}", edge, gate, source, source] + words[5:]))
        lines.append(f"vhold_{edge} {edge} 0 {{ring_volts/2}}")
        lines.append(f"hsense_{edge} sense_{edge} 0 vhold_{edge} 1")
        # current into the held node, positive for the pull-up and negative for the pull-down
        sign = "" if driver == "pmos" else "-"
        control += [f"let {edge}_ua = {sign}i(vhold_{edge})*1e6",
                    f'echo "{edge}_current_ua = $&{edge}_ua"']
        analyses += [
            f"noise v(sense_{edge}) vgate_{edge} dec 10 10 10meg 1",
            # each noise run adds a spectrum plot and a total plot
            f"setplot noise{2 * plot + 1}",
            f"wrdata stage_{edge}.txt onoise_spectrum inoise_spectrum "
            f"onoise_n.x{edge}_{driver}.nsg13_lv_{driver}",
        ]
    return "\n".join(lines + control + analyses + [".endc"])


def noise_deck(freq_code, gain_code, ring_volts):
    """The front-end noise bench at this part's codes and ring voltage."""
    text = (spice.ROOT / "benches" / "front_end_noise.sp").read_text()
    lines = text.splitlines()
    if len(lines) < 3 or lines[-1].strip().lower() != ".end":
        raise spice.SimulationError("benches/front_end_noise.sp must end with .end")
    body = "\n".join(lines[1:-1])
    for name, value in (("gain_code", gain_code), ("freq_code", freq_code),
                        ("ring_rest", ring_volts)):
        body = _replace_param(body, name, value)
    return body


def _replace_param(body, name, value, source="benches/front_end_noise.sp"):
    pattern = re.compile(rf"(?im)^(\.param\b.*?\b{name}=)([-+0-9.eE]+)")
    found = pattern.findall(body)
    if len(found) != 1:
        raise spice.SimulationError(f"{source} sets {name} {len(found)} times")
    return pattern.sub(lambda match: f"{match.group(1)}{value:.6g}", body)


def supply_deck(freq_code, gain_code, ring_volts):
    """The supply-rejection bench at this part's codes and ring voltage, swept over the band."""
    source = "benches/supply_rejection.sp"
    lines = (spice.ROOT / source).read_text().splitlines()
    if len(lines) < 3 or lines[-1].strip().lower() != ".end":
        raise spice.SimulationError(f"{source} must end with .end")
    body = "\n".join(lines[1:-1])
    for name, value in (("gain_code", gain_code), ("freq_code", freq_code),
                        ("ring_rest", ring_volts)):
        body = _replace_param(body, name, value, source)
    body, count = re.subn(r"(?im)^ac\s.*$", SUPPLY_SWEEP, body)
    if count != 2:
        raise spice.SimulationError(f"{source} runs {count} .ac analyses, expected two")
    return body


# MISMATCH HEADER

LIBRARY_LINE = re.compile(r"(?i)^\s*\.lib\s+(\S+)\s+(\S+)\s*$")
SEED_LINE = re.compile(r"(?i)^\s*\.option\s+seed\s*=.*$")


def has_section(path, section):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from error
    return re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}\s*$", text) is not None


def mismatch_header(text, seed):
    """The corner's header as signoff writes it for the mismatch sample of this seed.

    A sampled run of signoff takes SECTION_mismatch in place of each library's
    SECTION wherever the library holds one, and sets .option seed to the sample's
    number.
    """
    lines = text.splitlines()
    libraries = seeds = 0
    for index, line in enumerate(lines):
        match = LIBRARY_LINE.match(line)
        if match and has_section(match.group(1), f"{match.group(2)}_mismatch"):
            lines[index] = f"{line.rstrip()}_mismatch"
            libraries += 1
        elif SEED_LINE.match(line):
            lines[index] = f".option seed={seed}"
            seeds += 1
    if libraries == 0 or seeds != 1:
        raise spice.SimulationError(f"the header has {libraries} libraries with mismatch "
                                    f"and {seeds} seed lines, expected some and one")
    return "\n".join(lines) + "\n"


# RUNS

def run_front_end(corner, freq_code, gain_code):
    point = spice.run(corner, "model_point", operating_point_deck(freq_code, gain_code))
    for key in ("input_rest_v", "vcm_v", "rest_current_ua", "divider"):
        if key not in point:
            raise spice.SimulationError(f"model_point printed no {key}")
    inputs = input_grid(point["input_rest_v"])
    spice.run(corner, "model_sweep", sweep_deck(freq_code, gain_code, inputs), files=["sweep.txt"])
    data = np.loadtxt(corner.folder / "sweep.txt", ndmin=2)
    if data.shape[1] != 4:
        raise spice.SimulationError("sweep.txt must hold four columns")
    if data.shape[0] != inputs.size * DRAIN_VOLTS.size:
        raise spice.SimulationError(f"sweep.txt holds {data.shape[0]} points, "
                                    f"expected {inputs.size * DRAIN_VOLTS.size}")
    swept = data[:, 0].reshape(DRAIN_VOLTS.size, inputs.size)
    if not np.allclose(swept, inputs[None, :], atol=1e-6):
        raise spice.SimulationError("sweep.txt does not hold the swept input levels")
    current = data[:, 1].reshape(DRAIN_VOLTS.size, inputs.size)
    node = data[:, 3].reshape(DRAIN_VOLTS.size, inputs.size)
    capacitance = model.SOURCE_CAPACITANCE * (1 / point["divider"] - 1)
    return point, model.Transconductor(inputs, DRAIN_VOLTS.copy(), current), \
        model.InputNode(capacitance, inputs, node[DRAIN_VOLTS.size // 2])


def run_ring(corner, rest_current):
    levels = ring_schedule(rest_current)
    netlist = with_gate_offsets(corner.netlist.read_text(),
                                {"pmos": pwl(levels, 3), "nmos": pwl(levels, 4)})
    offset_netlist = corner.folder / "ring_offsets.spice"
    offset_netlist.write_text(netlist)
    run = dataclasses.replace(corner, netlist=offset_netlist)
    spice.run(run, "model_ring", ring_deck(levels), files=["ring.txt"])
    return ring_levels(corner, levels)


def ring_levels(corner, levels):
    """The ring's frequency, supply and current over each level of its run."""
    time, columns = spice.read_columns(corner.folder / "ring.txt", ["phase0", "supply", "sense"])
    edges = measure.crossings(time, columns["phase0"], corner.vdd / 2)
    windows = []
    for start, stop, _, _, _ in levels:
        begin = start + (WARM_UP - 0.2e-6 if start == 0 else STEP_SETTLE)
        stop = min(stop, time[-1])
        windows.append((measure.frequency(edges, begin, stop),
                        measure.average(time, columns["supply"], begin, stop),
                        measure.average(time, columns["sense"], begin, stop)))
    rest, pmos, nmos = windows[:3]
    staircase = np.array(windows[3:])
    ring = model.Ring(staircase[:, 2], staircase[:, 0], staircase[:, 1])
    sensitivity = model.GateSensitivity((pmos[0] - rest[0]) / GATE_OFFSET,
                                        (nmos[0] - rest[0]) / GATE_OFFSET)
    return ring, sensitivity, rest


def run_stage(corner, ring_volts):
    pmos, nmos = stage_lines(corner.netlist.read_text())
    figures = spice.run(corner, "model_stage", stage_deck(pmos, nmos, ring_volts),
                        files=["stage_rise.txt", "stage_fall.txt"])
    parts = {}
    for edge, device, _ in EDGES:
        key = f"{edge}_current_ua"
        if key not in figures:
            raise spice.SimulationError(f"model_stage printed no {key}")
        data = np.loadtxt(corner.folder / f"stage_{edge}.txt", ndmin=2)
        if data.shape[1] != 6:
            raise spice.SimulationError(f"stage_{edge}.txt must hold six columns")
        parts[device] = model.EdgeNoise(figures[key] * 1e-6, data[:, 0], data[:, 1], data[:, 3],
                                        data[:, 5])
    return parts["pmos"], parts["nmos"]


def run_noise(corner, freq_code, gain_code, ring_volts):
    spice.run(corner, "model_noise", noise_deck(freq_code, gain_code, ring_volts),
              files=["noise_spectrum.txt"])
    data = np.loadtxt(corner.folder / "noise_spectrum.txt", ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise spice.SimulationError("noise_spectrum.txt must hold two columns")
    return data[:, 0], data[:, 1]


def run_supply(corner, freq_code, gain_code, ring_volts):
    """The front end's supply transfer in each mismatch sample, keyed by seed."""
    deck = supply_deck(freq_code, gain_code, ring_volts)
    files = [supply_rejection.SIGNAL_FILE, supply_rejection.RIPPLE_FILE]
    transfers = {}
    for seed in SUPPLY_SEEDS:
        header = corner.folder / f"model_supply{seed}.mismatch.spice"
        header.write_text(mismatch_header(corner.header.read_text(), seed))
        spice.run(dataclasses.replace(corner, header=header), f"model_supply{seed}", deck,
                  files=files)
        signal_freq, signal_p, signal_n = supply_rejection.read_transfer(corner.folder / files[0])
        ripple_freq, ripple_p, ripple_n = supply_rejection.read_transfer(corner.folder / files[1])
        if not np.array_equal(signal_freq, ripple_freq):
            raise spice.SimulationError(f"model_supply{seed}: the two sweeps' frequencies differ")
        transfers[seed] = model.SupplyTransfer(signal_freq, ripple_n - ripple_p,
                                               signal_n - signal_p)
    return transfers


def run_gain(corner, freq_code, gain_code):
    gain = trim.measure_gain(corner, freq_code, gain_code, vdd=None, temp=None,
                             name="model_gain")
    return gain, trim.input_level(corner)


def main():
    corner = spice.Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    channel.parts(corner.folder)

    # a trimmed part, with the codes that the production trim picks at this process
    codes = trim.search(corner)
    freq_code, gain_code = codes.freq, codes.gain

    point, transconductor, node = run_front_end(corner, freq_code, gain_code)
    ring, sensitivity, rest = run_ring(corner, point["rest_current_ua"] * 1e-6)
    pmos, nmos = run_stage(corner, rest[1])
    noise_freq, noise_density = run_noise(corner, freq_code, gain_code, rest[1])

    # SUPPLY RIPPLE
    # Identical halves would cancel the ripple, so the difference between the rings
    # exists only through mismatch. The bench forms the headers of signoff's five
    # sampled runs for its own .ac runs and keeps the worst sample.
    transfers = run_supply(corner, freq_code, gain_code, rest[1])
    transistor_gain, gain_input = run_gain(corner, freq_code, gain_code)

    channel_model = model.Channel(node, transconductor, ring,
                                  model.RingNoise.from_stage(rest[0], pmos, nmos, sensitivity),
                                  noise_freq, noise_density)
    figures = model.report(channel_model, transistor_gain, gain_input, trim.GAIN_LEVEL,
                           corner.folder)
    figures.update(model.supply_figures(transfers, figures["front_end_uvrms"] * 1e-6))
    print(f"ring_alone_mhz = {rest[0] / 1e6:.6g}")
    print(f"ring_volts = {rest[1]:.6g}")
    print(f"pmos_sensitivity_mhz_per_v = {sensitivity.pmos / 1e6:.6g}")
    print(f"nmos_sensitivity_mhz_per_v = {sensitivity.nmos / 1e6:.6g}")
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, model.ModelError, spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
