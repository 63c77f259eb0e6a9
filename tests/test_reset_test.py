import shutil

import pytest

from benches import reset_test
from osscar import quantizer as q

SETTLE_RESET = "      settle       <= 1'b1;\n"


@pytest.fixture(scope="module")
def tools():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"


def settle_edge(work):
    for line in (work / "reset_test.log").read_text().splitlines():
        if line.startswith("settle fell on clk edge"):
            return int(line.split()[5])
    return None


# KNOWN ANSWERS

def test_rtl_has_no_unknown_outputs_through_the_release(tools, tmp_path):
    assert reset_test.run(tmp_path) == 0
    # Edges 1 and 2 release reset, edge 3 first samples en, and settle falls 32771 later.
    assert settle_edge(tmp_path) == 3 + 32768 + 3


def test_unreset_settle_gives_unknown_outputs(tools, tmp_path, monkeypatch):
    source = reset_test.RTL.read_text()
    assert SETTLE_RESET in source
    mutant = tmp_path / "quantizer.sv"
    mutant.write_text(source.replace(SETTLE_RESET, ""))
    monkeypatch.setattr(reset_test, "RTL", mutant)
    assert reset_test.run(tmp_path) > 0


def test_hold_reaches_past_the_release():
    assert reset_test.HOLD_PERIODS + reset_test.CHECK_PERIODS > q.SETTLE_PERIODS + 6


# MISSING AND GARBLED INPUT

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset_test.run(tmp_path) is None


def test_missing_result_line_fails(tools, tmp_path, monkeypatch):
    source = reset_test.TESTBENCH.replace('$display("unknown output bits after reset: %0d", unknown);',
                                          "")
    assert source != reset_test.TESTBENCH
    monkeypatch.setattr(reset_test, "TESTBENCH", source)
    assert reset_test.run(tmp_path) is None
