import math

import numpy as np
import pytest

from benches import model as bench
from osscar import measure, model
from osscar.model import ModelError

STEP = 1 / model.CLOCK_HZ


def linear_node(conductance=1e-9, capacitance=0.4e-12, rest=0.5):
    volts = np.round(np.arange(rest - 0.3, rest + 0.3001, 2e-3), 9)
    return model.InputNode(capacitance, volts, conductance * (volts - rest))


# INPUT NODE

def test_rest_is_where_the_current_crosses_zero():
    assert linear_node(rest=0.53).rest() == pytest.approx(0.53, abs=1e-9)


def test_a_current_that_never_crosses_fails():
    volts = np.linspace(0.2, 0.8, 301)
    with pytest.raises(ModelError):
        model.InputNode(0.4e-12, volts, np.full(volts.size, 1e-10)).rest()


def test_divider_of_the_source_capacitance():
    assert linear_node(capacitance=0.5e-12).divider == pytest.approx(0.8)
    assert linear_node(capacitance=2e-12).divider == pytest.approx(0.5)


def test_fast_step_divides_and_then_decays_with_the_node_time_constant():
    node = linear_node(conductance=1e-9, capacitance=0.5e-12)
    source = np.concatenate([[0.0], np.full(3000, 0.1)])
    volts = node.follow(source, STEP, node.rest())
    assert volts[1] - 0.5 == pytest.approx(0.08, rel=0.01)
    tau = (model.SOURCE_CAPACITANCE + 0.5e-12) / 1e-9
    expected = 0.08 * math.exp(-3000 * STEP / tau)
    assert volts[-1] - 0.5 == pytest.approx(expected, rel=0.01)


def test_corner_of_a_known_conductance():
    node = linear_node(conductance=2e-9, capacitance=0.5e-12)
    assert node.corner_hz() == pytest.approx(2e-9 / (2 * math.pi * 2.5e-12), rel=1e-6)
    assert linear_node(conductance=1e-9, capacitance=0.5e-12).corner_hz() == pytest.approx(
        node.corner_hz() / 2, rel=1e-6)


def test_averaged_level_of_an_odd_current_is_its_rest():
    node = linear_node()
    swing = 0.1 * np.sin(2 * np.pi * np.arange(1000) / 1000)
    assert node.averaged_level(swing) == pytest.approx(0.5, abs=1e-6)


def test_a_saturating_current_that_leans_one_way_shifts_the_level():
    volts = np.linspace(0.2, 0.8, 301)
    lean = np.where(volts > 0.5, 2e-10, 1e-10) * np.tanh((volts - 0.5) / 0.02)
    node = model.InputNode(0.4e-12, volts, lean)
    swing = 0.15 * np.sin(2 * np.pi * np.arange(1000) / 1000)
    assert node.averaged_level(swing) < 0.5
    mirrored = model.InputNode(0.4e-12, volts, -lean[::-1])
    assert mirrored.averaged_level(swing) > 0.5


def test_node_leaving_its_sweep_fails():
    node = linear_node()
    with pytest.raises(ModelError):
        node.follow(np.array([0.0, 1.0]), STEP, 0.5)


# RING

def power_law_ring(exponent=0.8):
    current = np.linspace(40e-6, 230e-6, 10)
    return model.Ring(current, 30e6 * (current / 120e-6) ** exponent, 0.3 + 1e3 * current)


def test_ring_fit_on_an_exact_power_law():
    ring = power_law_ring()
    assert ring.frequency_at(120e-6) == pytest.approx(30e6, rel=1e-9)
    assert ring.fit_error_pct() < 1e-6


def test_ring_refuses_a_current_outside_its_levels():
    with pytest.raises(ModelError):
        power_law_ring().frequency_at(300e-6)


def test_ring_whose_frequency_falls_with_current_fails():
    current = np.linspace(40e-6, 230e-6, 10)
    with pytest.raises(ModelError):
        model.Ring(current, 60e6 - 1e11 * current, np.full(10, 0.4))


def test_transconductor_meets_the_ring_supply():
    volts_in = np.linspace(0.3, 0.8, 51)
    drains = np.array([0.3, 0.6])
    # current falls with input and rises slightly with drain voltage
    current = np.array([(1e-3 * (0.9 - volts_in)) * (1 + 0.1 * drain) for drain in drains])
    transconductor = model.Transconductor(volts_in, drains, current)
    ring = power_law_ring()
    solved = model.ring_current(transconductor, ring, np.array([0.78]))[0]
    supply = 0.3 + 1e3 * solved
    assert solved == pytest.approx(1e-3 * 0.12 * (1 + 0.1 * supply), rel=1e-6)
    assert 0.3 + 1e3 * 1e-3 * 0.12 < supply


# RING NOISE

def edge(current, white, flicker_at_1k, gm=1e-3):
    freq = np.logspace(1, 7, 61)
    device = np.sqrt(white + flicker_at_1k * 1e3 / freq)
    return model.EdgeNoise(current, freq, device, device / gm, device)


def test_white_frequency_noise_known_answer():
    pmos = edge(100e-6, 4e-23, 0.0)
    nmos = edge(400e-6, 8e-23, 0.0)
    noise = model.RingNoise.from_stage(30e6, pmos, nmos, model.GateSensitivity(0.0, 0.0))
    expected = 30e6 ** 2 / 2 * (4e-23 / 100e-6 ** 2 + 8e-23 / 400e-6 ** 2)
    assert noise.white == pytest.approx(expected, rel=1e-6)
    swapped = model.RingNoise.from_stage(30e6, nmos, pmos, model.GateSensitivity(0.0, 0.0))
    assert swapped.white == pytest.approx(noise.white, rel=1e-6)


def test_flicker_goes_through_each_device_sensitivity():
    pmos = edge(100e-6, 1e-30, 1e-24, gm=2e-3)
    nmos = edge(400e-6, 1e-30, 4e-24, gm=4e-3)
    sensitivity = model.GateSensitivity(-5e6, 1e6)
    noise = model.RingNoise.from_stage(30e6, pmos, nmos, sensitivity)
    expected = 11 * (25e12 * 1e-24 / 4e-6 + 1e12 * 4e-24 / 16e-6)
    assert noise.density(np.array([1e3]), "flicker")[0] == pytest.approx(expected, rel=1e-3)
    assert noise.density(np.array([1e4]), "flicker")[0] == pytest.approx(expected / 10, rel=1e-3)


def test_edge_noise_with_a_zero_fails():
    freq = np.logspace(1, 7, 61)
    with pytest.raises(ModelError):
        model.EdgeNoise(100e-6, freq, np.zeros(61), np.ones(61), np.ones(61))


# QUANTIZER

def test_steady_rings_give_the_frequency_difference_in_steps():
    samples = np.arange(200)
    phase_p = 30e6 / model.CLOCK_HZ * samples
    phase_n = 33e6 / model.CLOCK_HZ * samples
    edges, words = model.quantize(phase_p, phase_n)
    assert len(words) > 150 and edges[-1] == 199
    assert set(words[10:].tolist()) == {22}
    assert set(model.quantize(phase_n, phase_p)[1][10:].tolist()) == {-22}


def test_noise_synthesis_has_the_asked_density():
    generator = np.random.default_rng(3)
    samples = model.synthesised_noise(lambda f: np.full(f.shape, 1e-6), 1 << 16, 3e6, generator)
    assert samples.std() == pytest.approx(1e-6 * math.sqrt(1.5e6), rel=0.03)


# BENCH NETLIST EDITS

RING = """.subckt ring supply node0 node1 vss
X1 node1 node0 supply supply sg13_lv_pmos w=10u l=0.2u m=24
X2 node1 node0 vss vss sg13_lv_nmos w=8u l=0.35u m=8
X3 node2 node1 supply supply sg13_lv_pmos w=10u l=0.2u m=24
.ends ring
"""


def test_gate_offsets_go_in_series_with_the_stage_gates():
    text = bench.with_gate_offsets(RING, {"pmos": "dc 0.01", "nmos": "dc 0"})
    lines = text.splitlines()
    assert "X1 node1 gate_offset_pmos supply supply" in text
    assert "X2 node1 gate_offset_nmos vss vss" in text
    assert "voffset_pmos gate_offset_pmos node0 dc 0.01" in lines
    assert lines.index("voffset_nmos gate_offset_nmos node0 dc 0") < lines.index(".ends ring")


def test_a_ring_without_its_stage_fails():
    with pytest.raises(bench.NetlistError):
        bench.stage_devices(RING.replace("X2 node1 node0", "X2 node3 node0"))
    with pytest.raises(bench.NetlistError):
        bench.stage_devices(RING + RING.replace(".subckt ring", ".subckt ring"))


def test_ring_schedule_holds_each_level_after_the_last():
    levels = bench.ring_schedule(120e-6)
    assert levels[0][2] == pytest.approx(120e-6)
    assert [level[3] for level in levels[:3]] == [0.0, bench.GATE_OFFSET, 0.0]
    assert [level[4] for level in levels[:3]] == [0.0, 0.0, bench.GATE_OFFSET]
    for previous, level in zip(levels, levels[1:]):
        assert level[0] == pytest.approx(previous[1])


def stepped_phases(samples=300, jump=150):
    freq_p = np.full(samples, 30e6)
    freq_n = np.where(np.arange(samples) < jump, 30.7e6, 40.3e6)
    step = 1 / model.CLOCK_HZ
    return np.cumsum(freq_p) * step, np.cumsum(freq_n) * step


def test_quantization_error_stays_within_two_steps_at_the_latency():
    phase_p, phase_n = stepped_phases()
    edges, words = model.quantize(phase_p, phase_n)
    error = model.quantization_error(edges, words, phase_p, phase_n)
    assert np.max(np.abs(error)) < 2
    assert abs(np.mean(error)) < 0.1
    # the N ring's jump of 9.6 MHz is 70 steps a sample, which a wrong latency shows
    for latency in (model.LATENCY - 1, model.LATENCY + 1):
        with pytest.raises(ModelError):
            model.quantization_error(edges, words, phase_p, phase_n, latency=latency)


def test_quantization_error_refuses_words_before_the_record():
    phase_p, phase_n = stepped_phases()
    edges, words = model.quantize(phase_p, phase_n)
    with pytest.raises(ModelError):
        model.quantization_error(edges - edges[0], words, phase_p, phase_n)


def test_input_grid_is_centred_and_uniform_whatever_the_level():
    for level in (0.543539, 0.758913, 0.3393, 0.5):
        grid = bench.input_grid(level)
        assert grid.size == bench.INPUT_POINTS
        assert abs(grid[bench.INPUT_POINTS // 2] - level) <= bench.INPUT_STEP / 2
        assert np.allclose(np.diff(grid), bench.INPUT_STEP, rtol=1e-9)


def test_sweep_stops_half_a_step_past_the_last_level():
    grid = bench.input_grid(0.758913)
    line = next(row for row in bench.sweep_deck(3, 3, grid).splitlines() if row.startswith("dc "))
    words = line.split()
    assert float(words[3]) == pytest.approx(grid[-1] + bench.INPUT_STEP / 2)
    assert float(words[7]) == pytest.approx(bench.DRAIN_VOLTS[-1] + 0.025)


# SUPPLY RIPPLE

def flat_transfer(referred=0.1, freq=(10.0, 100e3)):
    freq = np.asarray(freq, dtype=float)
    signal = np.full(freq.size, 400e-6 - 50e-6j)
    return model.SupplyTransfer(freq, referred * signal * 1j, signal)


def transfer_at(ripple_by_freq):
    """A transfer whose referred ripple is given at each frequency of its sweep."""
    freq = np.array(sorted(ripple_by_freq))
    signal = np.full(freq.size, 400e-6 + 0j)
    return model.SupplyTransfer(freq, signal * np.array([ripple_by_freq[f] for f in freq]), signal)


def test_referred_ripple_of_a_flat_transfer():
    assert flat_transfer(0.1).referred([217.0, 5e3]) == pytest.approx([0.1, 0.1], rel=1e-9)


def test_a_null_between_sweep_points_is_kept():
    transfer = transfer_at({100.0: 0.2, 400.0: -0.2})
    assert transfer.referred([200.0])[0] == pytest.approx(0.0, abs=1e-9)


def test_supply_transfer_refuses_bad_sweeps():
    freq = np.array([10.0, 100.0, 1e3])
    good = np.full(3, 1e-4 + 0j)
    with pytest.raises(ModelError):
        model.SupplyTransfer(freq[::-1], good, good)
    with pytest.raises(ModelError):
        model.SupplyTransfer(freq, np.array([1e-5, np.nan, 1e-5]) + 0j, good)
    with pytest.raises(ModelError):
        model.SupplyTransfer(freq, good, np.array([1e-4, 0, 1e-4]) + 0j)
    with pytest.raises(ModelError):
        flat_transfer(freq=(100.0, 1e3)).referred([50.0])


def test_square_wave_fundamental_alone():
    # only the fundamental lies in the band: 4/pi of half the peak to peak, at 1 kHz
    level = model.square_ripple_rms(flat_transfer(0.1), 0.1, 1e3, low=500, high=2e3)
    expected = 2 * 0.1 / math.pi * 0.1 * measure.a_weighting(1e3) / math.sqrt(2)
    assert level == pytest.approx(expected, rel=1e-9)
    assert measure.a_weighting(1e3) == pytest.approx(1.0, abs=2e-3)


def test_square_wave_third_harmonic_carries_a_third():
    transfer = transfer_at({10.0: 0.0, 400.0: 0.0, 651.0: 0.3, 900.0: 0.0, 100e3: 0.0})
    level = model.square_ripple_rms(transfer, 0.1, 217.0)
    expected = 2 * 0.1 / (3 * math.pi) * 0.3 * measure.a_weighting(651.0) / math.sqrt(2)
    assert level == pytest.approx(expected, rel=1e-9)


def test_square_wave_below_the_band_fails():
    with pytest.raises(ModelError):
        model.square_ripple_rms(flat_transfer(), 0.1, 8e3, low=9e3, high=20e3)


def test_ripple_limit_at_a_peak_of_the_transfer():
    transfer = transfer_at({10.0: 0.0, 900.0: 0.0, 1e3: 0.1, 1.1e3: 0.0, 100e3: 0.0})
    limit, hz = model.ripple_limit(transfer, 50e-6)
    # a sine of P peak to peak is P / (2 sqrt 2) rms
    assert limit == pytest.approx(50e-6 * 2 * math.sqrt(2) / 0.1, rel=0.01)
    assert hz == pytest.approx(1e3, rel=0.01)


def test_ripple_limit_falls_as_the_transfer_rises():
    low, _ = model.ripple_limit(flat_transfer(0.2), 50e-6)
    high, _ = model.ripple_limit(flat_transfer(0.1), 50e-6)
    assert high == pytest.approx(2 * low, rel=1e-9)
    with pytest.raises(ModelError):
        model.ripple_limit(flat_transfer(0.1), 0.0)


def test_supply_figures_take_the_worst_sample_in_either_order():
    quiet, loud = flat_transfer(0.05), flat_transfer(0.2)
    for transfers, seed in (({1: quiet, 2: loud}, 2), ({1: loud, 2: quiet}, 1)):
        found = model.supply_figures(transfers, 50e-6)
        assert found["supply_ripple_seed"] == seed
        assert found["ripple_limit_seed"] == seed
        assert found["supply_ripple_uvrms"] == pytest.approx(
            model.square_ripple_rms(loud) * 1e6, rel=1e-9)
        assert found["ripple_limit_mvpp"] == pytest.approx(
            model.ripple_limit(loud, 50e-6)[0] * 1e3, rel=1e-9)
    with pytest.raises(ModelError):
        model.supply_figures({}, 50e-6)


# MISMATCH HEADER

def libraries(folder):
    (folder / "corner_mos.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n"
                                           ".ENDL mos_tt_mismatch\n")
    (folder / "corner_dio.lib").write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    return (f"* nokit typical\n.lib {folder}/corner_mos.lib mos_tt\n"
            f".lib {folder}/corner_dio.lib dio_tt\n.option seed=1 \n.temp 27\n.param vdd=1.2\n")


def test_mismatch_header_takes_each_mismatch_section_and_the_seed(tmp_path):
    lines = bench.mismatch_header(libraries(tmp_path), 4).splitlines()
    assert f".lib {tmp_path}/corner_mos.lib mos_tt_mismatch" in lines
    assert f".lib {tmp_path}/corner_dio.lib dio_tt" in lines
    assert ".option seed=4" in lines
    assert ".temp 27" in lines and ".param vdd=1.2" in lines


def test_mismatch_header_without_a_seed_or_a_mismatch_section_fails(tmp_path):
    text = libraries(tmp_path)
    with pytest.raises(bench.spice.SimulationError):
        bench.mismatch_header(text.replace(".option seed=1 \n", ""), 2)
    with pytest.raises(bench.spice.SimulationError):
        bench.mismatch_header(text.replace("mos_tt\n.lib", "dio_tt\n.lib").replace(
            "corner_mos.lib", "corner_dio.lib"), 2)
    with pytest.raises(bench.spice.SimulationError):
        bench.mismatch_header(text.replace("corner_mos.lib", "absent.lib"), 2)


def test_supply_deck_sweeps_both_runs_at_the_part_codes():
    deck = bench.supply_deck(12, 3, 0.47)
    assert deck.count(bench.SUPPLY_SWEEP) == 2
    assert "ac lin" not in deck
    assert "gain_code=3" in deck and "freq_code=12" in deck and "ring_rest=0.47" in deck
    assert deck.rstrip().endswith(".endc")
