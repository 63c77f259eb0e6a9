import shutil
import subprocess

import pytest

from benches import logic_bench
from osscar import quantizer as q

REPEATS = 3

NEAREST_BENCH = """\
module nearest_bench;
  logic [10:0] phase = '0;
  logic [8:0]  count;

  quantizer_ring ring (.clk(1'b0), .reset_n(1'b0), .phase(phase), .count(count));

  initial begin
    for (int p = 0; p < 2048; p++) $display("%0d %0d", p, ring.nearest_state(11'(p)));
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    work = tmp_path_factory.mktemp("logic_repeat")
    assert logic_bench.compile_bench(work)
    return work


@pytest.fixture(scope="module")
def stimulus():
    return logic_bench.stimulus()


def logged(expected):
    return [[str(o.settle), str(o.valid), f"{o.data:013b}"] for o, _ in expected]


# REPEATED RUNS

def test_compiled_bench_gives_the_same_words_every_run(compiled, stimulus):
    cases, expected = stimulus
    runs = []
    for _ in range(REPEATS):
        result = logic_bench.simulate_cases(compiled, cases, expected)
        assert result is not None
        failures, logs = result
        assert failures == 0
        assert set(logs) == {name for name, _, _ in cases}
        runs.append(logs)
    assert all(logs == runs[0] for logs in runs)


# NEAREST STATE
# Every 11-bit pattern goes through the RTL's own function, where Icarus's $countones got
# one or two patterns wrong in each run.

def test_rtl_nearest_state_matches_the_model_for_every_pattern(compiled):
    bench = compiled / "nearest_bench.sv"
    bench.write_text(NEAREST_BENCH)
    binary = compiled / "nearest_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "nearest_bench", "-o", str(binary),
                    str(logic_bench.RTL), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            check=True).stdout
    states = dict(tuple(map(int, line.split())) for line in output.splitlines()
                  if line[:1].isdigit())
    assert len(states) == 1 << q.STAGES
    wrong = [p for p in range(1 << q.STAGES) if states[p] != q.fine_state(p)]
    assert wrong == []


# COMPARISON

def test_model_outputs_compare_clean(stimulus):
    _, expected = stimulus
    assert logic_bench.compare(logged(expected), expected) == 0


def test_words_in_multiples_of_22_are_caught(stimulus):
    _, expected = stimulus
    observed = logged(expected)
    changed = 0
    for row, (want, test_mode) in zip(observed, expected):
        word = q.to_signed(want.data)
        if want.valid and not test_mode and word % 22:
            row[2] = f"{q.to_unsigned(22 * round(word / 22)):013b}"
            changed += 1
    assert changed > 0
    assert logic_bench.compare(observed, expected) == changed


@pytest.mark.parametrize("field", [0, 1, 2])
def test_one_flipped_output_bit_is_one_mismatch(stimulus, field):
    _, expected = stimulus
    observed = logged(expected)
    index = next(i for i, (o, t) in enumerate(expected) if o.valid and not t and o.data)
    value = observed[index][field]
    observed[index][field] = value[:-1] + ("1" if value[-1] == "0" else "0")
    assert logic_bench.compare(observed, expected) == 1


def test_unknown_output_bits_are_mismatches(stimulus):
    _, expected = stimulus
    observed = logged(expected)
    observed[-1][2] = "x" * 13
    observed[-2][0] = "z"
    assert logic_bench.compare(observed, expected) == 2


# MISSING AND GARBLED INPUT

def test_truncated_events_fail(compiled, stimulus):
    cases, expected = stimulus
    name, events, force = cases[0]
    short = sorted(events)[:len(events) // 2]
    assert logic_bench.simulate_cases(compiled, [(name, short, force)], expected) is None


def test_missing_binary_fails(tmp_path, stimulus):
    cases, expected = stimulus
    assert logic_bench.simulate_cases(tmp_path, cases[:1], expected) is None


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert not logic_bench.compile_bench(tmp_path)
    assert logic_bench.run(tmp_path) is None
