import subprocess
import sys

import pytest

from benches import supply_rejection as bench
from osscar.measure import MeasureError
from osscar.spice import ROOT

# rings' currents in uA/V at 217 Hz and 1 kHz; the differences are 400 and 444 uA/V
# of signal against 40 and 4.44 uA/V of ripple, so 20 and 40 dB
SIGNAL = {217.0: (-200 + 0j, 200 + 0j), 1000.0: (-222 - 10j, 222 - 10j)}
RIPPLE = {217.0: (380 + 30j, 404 + 62j), 1000.0: (460 + 5j, 464.44 + 5j)}


def write(path, rows, order=(217.0, 1000.0)):
    with open(path, "w") as handle:
        for hz in order:
            ring_p, ring_n = (value * 1e-6 for value in rows[hz])
            handle.write(f" {hz:e} {ring_p.real:e} {ring_p.imag:e}"
                         f" {hz:e} {ring_n.real:e} {ring_n.imag:e}\n")
    return path


@pytest.fixture
def files(tmp_path):
    return (write(tmp_path / bench.SIGNAL_FILE, SIGNAL), write(tmp_path / bench.RIPPLE_FILE, RIPPLE))


def test_known_rejection_at_each_frequency(files):
    found = bench.figures(*files)
    assert found["rejection_217hz_db"] == pytest.approx(20.0, abs=1e-4)
    assert found["rejection_1khz_db"] == pytest.approx(40.0, abs=1e-4)
    assert found["signal_217hz_ua_per_v"] == pytest.approx(400, rel=1e-5)
    assert found["ripple_difference_1khz_ua_per_v"] == pytest.approx(4.44, rel=1e-5)


def test_each_half_transfer_from_the_supply(files):
    found = bench.figures(*files)
    assert found["ripple_p_217hz_ua_per_v"] == pytest.approx(abs(380 + 30j), rel=1e-5)
    assert found["ripple_n_217hz_ua_per_v"] == pytest.approx(abs(404 + 62j), rel=1e-5)
    assert found["ripple_n_1khz_ua_per_v"] == pytest.approx(abs(464.44 + 5j), rel=1e-5)


def test_rows_in_either_order_give_the_same_figures(tmp_path, files):
    reversed_signal = write(tmp_path / "signal_reversed.txt", SIGNAL, order=(1000.0, 217.0))
    reversed_ripple = write(tmp_path / "ripple_reversed.txt", RIPPLE, order=(1000.0, 217.0))
    assert bench.figures(reversed_signal, reversed_ripple) == pytest.approx(bench.figures(*files))


def test_swapped_runs_turn_the_sign(files):
    signal, ripple = files
    assert bench.figures(ripple, signal)["rejection_217hz_db"] == pytest.approx(-20.0, abs=1e-4)


def test_the_rings_difference_is_taken_and_not_their_sum(tmp_path):
    # the sum of the signal currents is zero, and the sum of the ripple is 6 dB off
    signal = write(tmp_path / "signal.txt", {hz: (-100 + 0j, 100 + 0j) for hz in (217.0, 1000.0)})
    ripple = write(tmp_path / "ripple.txt", {hz: (90 + 0j, 110 + 0j) for hz in (217.0, 1000.0)})
    assert bench.figures(signal, ripple)["rejection_1khz_db"] == pytest.approx(20.0, abs=1e-4)


def test_missing_file_fails(tmp_path, files):
    with pytest.raises(MeasureError):
        bench.figures(files[0], tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path, files):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Error: no such vector\n")
    with pytest.raises(MeasureError):
        bench.figures(files[0], garbled)


def test_wrong_column_count_fails(tmp_path, files):
    short = tmp_path / "short.txt"
    short.write_text(" 2.17e2 1e-4 0 2.17e2 1e-4\n 1e3 1e-4 0 1e3 1e-4\n")
    with pytest.raises(MeasureError):
        bench.figures(files[0], short)


def test_scales_that_differ_fail(files):
    text = files[1].read_text().splitlines()
    words = text[0].split()
    words[3] = "2.18e2"
    text[0] = " ".join(words)
    files[1].write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        bench.figures(*files)


def test_nan_fails(files):
    files[1].write_text(files[1].read_text().replace("4.600000e-04", "nan", 1))
    with pytest.raises(MeasureError):
        bench.figures(*files)


def test_missing_or_repeated_frequency_fails(tmp_path, files):
    only_low = write(tmp_path / "low.txt", RIPPLE, order=(217.0,))
    with pytest.raises(MeasureError):
        bench.figures(files[0], only_low)
    twice = write(tmp_path / "twice.txt", RIPPLE, order=(217.0, 217.0, 1000.0))
    with pytest.raises(MeasureError):
        bench.figures(files[0], twice)


def test_no_ripple_in_the_difference_fails(tmp_path, files):
    equal = write(tmp_path / "equal.txt", {hz: (400 + 0j, 400 + 0j) for hz in (217.0, 1000.0)})
    with pytest.raises(MeasureError):
        bench.figures(files[0], equal)


def test_post_prints_figures_and_fails_without_its_files(tmp_path, files):
    run = subprocess.run([sys.executable, "-m", "benches.supply_rejection"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "rejection_217hz_db = 20" in run.stdout
    files[1].unlink()
    run = subprocess.run([sys.executable, "-m", "benches.supply_rejection"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                         capture_output=True, text=True)
    assert run.returncode != 0
