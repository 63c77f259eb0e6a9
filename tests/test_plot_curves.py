import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import freq_code_sweep as sweep
from osscar.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("plot_curves", ROOT / "doc" / "plot_curves.py")
curves = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(curves)

VDD = 1.2


def run_folder(tmp_path, bench, corner="typical", ring="* ring, extracted by the project"):
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice\n")
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.include cells.spice\n")
    (folder / "cells.spice").write_text(
        f"* The cells of bench {bench}\n{ring}\n.subckt ring a\n.ends\n")
    return folder


def sweep_log(freq_mhz):
    return "".join(f"freq_code{code}_mhz = {value}\n" for code, value in enumerate(freq_mhz))


# LINEARITY

def test_linearity_levels_sorted_with_signs(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("difference_p340mv_mhz = 40\ndifference_m340mv_mhz = -40\n"
                    "difference_0mv_mhz = 0.5\ndifference_m10mv_mhz = -1.2\nnote = text\n"
                    "gain_mhz_per_v = 117\n")
    level, freq = curves.read_linearity(path)
    assert level.tolist() == [-340, -10, 0, 340]
    assert freq.tolist() == [-40, -1.2, 0.5, 40]


def test_line_fit_slope_and_deviation():
    level = np.array([-300.0, -100.0, 0.0, 100.0, 300.0])
    freq = 0.12 * level
    freq[2] += 0.72  # 1% of the 72 MHz span
    slope, _, deviation = curves.line_fit(level, freq)
    assert slope == pytest.approx(0.12, rel=1e-3)
    assert deviation[2] == pytest.approx(0.8, abs=0.01)  # the fit takes 0.144 of the bump
    assert deviation[0] < 0


@pytest.mark.parametrize("text", [
    "difference_p10mv_mhz = fast\ndifference_m10mv_mhz = -1\ndifference_0mv_mhz = 0\n",
    "difference_p10mv_mhz = nan\ndifference_m10mv_mhz = -1\ndifference_0mv_mhz = 0\n",
    "difference_p10mv_mhz = 1\ndifference_m10mv_mhz = -1\n",
    "difference_10mv_mhz = 1\ndifference_m10mv_mhz = -1\ndifference_0mv_mhz = 0\n",
    "difference_p10mv_mhz = 1\ndifference_p10mv_mhz = 2\ndifference_m10mv_mhz = -1\n"
    "difference_0mv_mhz = 0\n",
])
def test_linearity_garbled_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_linearity(path)


def test_linearity_missing_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_linearity(tmp_path / "post.log")


# TRIM SWEEP LOG

def test_sweep_log_in_code_order(tmp_path):
    path = tmp_path / "post.log"
    values = [24 + 0.75 * code for code in range(16)]
    path.write_text("".join(reversed(sweep_log(values).splitlines(True))) + "step_pct_max = 3\n")
    code, freq = curves.read_sweep(path)
    assert code.tolist() == list(range(16))
    assert freq.tolist() == values


@pytest.mark.parametrize("text", [
    sweep_log(range(20, 35)),
    sweep_log(range(20, 36)).replace("freq_code7_mhz = 27", "freq_code7_mhz = --"),
    sweep_log(range(20, 36)) + "freq_code16_mhz = 40\n",
    sweep_log(range(20, 36)).replace("= 20", "= 0"),
])
def test_sweep_log_garbled_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_sweep(path)


# NOISE SPECTRUM

def test_noise_spectrum_known_answer(tmp_path):
    freq = np.geomspace(10, 100e3, 201)
    path = tmp_path / "noise_spectrum.txt"
    np.savetxt(path, np.column_stack([freq, 200e-9 / np.sqrt(freq / 10)]))
    read_freq, density = curves.read_noise(path)
    assert read_freq[0] == pytest.approx(10)
    assert density[0] == pytest.approx(200e-9)
    assert density[-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("rows", [
    "10 1e-7 3\n100000 1e-8 3\n",
    "10 1e-7\n1000 1e-8\n",
    "10 1e-7\n100000 x\n",
    "10 1e-7\n",
    "10 1e-7\n100000 -1e-8\n",
])
def test_noise_spectrum_garbled_fails(tmp_path, rows):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(rows)
    with pytest.raises(curves.CurveError):
        curves.read_noise(path)


def test_noise_spectrum_missing_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_noise(tmp_path / "noise_spectrum.txt")


# MODEL SPECTRUM

def test_model_spectrum_skips_comments_and_trims_range(tmp_path):
    freq = np.arange(0, 2 ** 10 + 1) * 3e6 / 2 ** 11
    power = -120 + 0 * freq
    power[100] = -3.0
    path = tmp_path / "spectrum_full_scale.txt"
    path.write_text("# model output, 240 mVrms\n# frequency_hz power_dbfs\n"
                    + "".join(f"{f:.9g} {p:.6g}\n" for f, p in zip(freq, power)))
    read_freq, read_power = curves.read_spectrum(path)
    assert read_freq[0] == pytest.approx(freq[1])
    assert read_freq[-1] == pytest.approx(1.5e6)
    assert read_power[99] == -3.0
    assert read_power.max() == -3.0


@pytest.mark.parametrize("rows", [
    "# header\n0 -120\n1000 -100 5\n1500000 -100\n",
    "# header\n0 -120\n1000 nan\n1500000 -100\n",
    "# header\n0 -120\n1000 -100\n20000 -100\n",
    "# header\n0 -120\n1000 -100\n1000 -90\n1500000 -100\n",
    "# only comments\n",
])
def test_model_spectrum_garbled_fails(tmp_path, rows):
    path = tmp_path / "spectrum_12mv.txt"
    path.write_text(rows)
    with pytest.raises(curves.CurveError):
        curves.read_spectrum(path)


def test_model_spectrum_missing_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_spectrum(tmp_path / "spectrum_12mv.txt")


# RUN FOLDERS AND FOOTER

def test_footer_names_bench_corner_and_source(tmp_path):
    extracted = curves.run_folder(run_folder(tmp_path / "a", "linearity"), "linearity")
    schematic = curves.run_folder(run_folder(tmp_path / "b", "front_end_noise", "typical_temp_85",
                                             ring="* bias"), "front_end_noise")
    assert extracted.source == "schematic with the extracted ring"
    assert schematic.source == "schematic"
    footer = extracted.footer()
    assert "doc/plot_curves.py" in footer and "bench linearity" in footer
    assert "typical (tt, 1.2 V, 27 C)" in footer
    assert "typical_temp_85" in schematic.footer()


def test_run_folder_of_another_bench_fails(tmp_path):
    folder = run_folder(tmp_path, "front_end_noise")
    with pytest.raises(curves.CurveError):
        curves.run_folder(folder, "linearity")


def test_out_folder_instead_of_run_folder_fails(tmp_path):
    run_folder(tmp_path, "linearity")
    with pytest.raises(curves.CurveError, match="spec/linearity/typical"):
        curves.run_folder(tmp_path, "linearity")


def test_main_writes_only_the_given_curve(tmp_path):
    folder = run_folder(tmp_path / "runs", "freq_code_sweep")
    (folder / "post.log").write_text(sweep_log([24 + 0.75 * code for code in range(16)]))
    out = tmp_path / "png"
    assert curves.main(["--sweep", str(folder), "--out", str(out)]) == 0
    assert [path.name for path in out.iterdir()] == ["rest_frequency_code.png"]
    assert (out / "rest_frequency_code.png").read_bytes()[:4] == b"\x89PNG"


def test_main_garbled_input_writes_nothing(tmp_path):
    good = run_folder(tmp_path / "sweep", "freq_code_sweep")
    (good / "post.log").write_text(sweep_log([24 + 0.75 * code for code in range(16)]))
    bad = run_folder(tmp_path / "noise", "front_end_noise")
    (bad / "noise_spectrum.txt").write_text("10 1e-7\n100000 1e-8 2\n")
    out = tmp_path / "png"
    assert curves.main(["--sweep", str(good), "--noise", str(bad), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.iterdir())


# TRIM SWEEP POST

def stepped_ring(freq_of_code, hold=0.4e-6, first=1.2e-6, step=0.25e-9):
    """Pins and a sine ring phase that steps through codes 0..15 as the deck does."""
    time = np.arange(0, first + 15 * hold, step)
    code = np.clip(np.floor((time - first) / hold) + 1, 0, 15).astype(int)
    phase = np.cumsum(np.asarray(freq_of_code)[code]) * step
    columns = {"phase_p0": VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase)}
    for bit in range(4):
        columns[f"freq_trim{bit}"] = VDD * ((code >> bit) & 1)
    return time, columns


def test_sweep_recovers_each_code_frequency():
    freq = 24e6 + 0.75e6 * np.arange(16)
    time, columns = stepped_ring(freq)
    assert sweep.sweep(time, columns, VDD) == pytest.approx(freq, rel=2e-4)


def test_sweep_with_too_few_edges_fails():
    freq = 24e6 + 0.75e6 * np.arange(16)
    freq[9] = 12e6  # two or three edges in the 0.2 us window
    time, columns = stepped_ring(freq)
    with pytest.raises(MeasureError):
        sweep.sweep(time, columns, VDD)


def test_sweep_with_short_steps_fails():
    time, columns = stepped_ring(24e6 + 0.75e6 * np.arange(16), hold=0.3e-6)
    with pytest.raises(MeasureError):
        sweep.sweep(time, columns, VDD)


def test_sweep_with_a_missing_code_fails():
    time, columns = stepped_ring(24e6 + 0.75e6 * np.arange(16))
    columns["freq_trim3"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        sweep.sweep(time, columns, VDD)


def test_steps_signed_in_percent_of_the_lower_code():
    assert sweep.steps_pct([10.0, 11.0, 10.45]) == pytest.approx([10.0, -5.0])


@pytest.mark.parametrize("freq", [[10.0, 11.0, 11.55], [10.0, 10.5, 11.55]])
def test_largest_step_either_order(freq):
    assert sweep.largest_step_pct(freq) == pytest.approx(10.0)


def test_largest_step_counts_a_fall():
    assert sweep.largest_step_pct([10.0, 10.2, 9.0]) == pytest.approx(100 * 1.2 / 10.2)


@pytest.mark.parametrize("freq", [[10.0], [10.0, 0.0], [10.0, np.nan]])
def test_steps_refuse_bad_input(freq):
    with pytest.raises(MeasureError):
        sweep.steps_pct(freq)
