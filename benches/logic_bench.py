#!/usr/bin/env python3
import os
import random
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osscar import quantizer as model  # noqa: E402

RTL = ROOT / "rtl" / "quantizer.sv"
CLOCK_PERIOD_PS = 333332  # even half period keeps clk edges off the odd-picosecond ring edges
SEED = 7

TESTBENCH = """\
`timescale 1ps / 1ps
module logic_bench;
  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, test_mode = 1'b0, ring_select = 1'b0;
  logic [10:0] phase_p = '0, phase_n = '0;
  logic        settle, valid;
  logic [12:0] data;
  longint      when;
  int          code, value, events, log;
  string       events_name, log_name;
  logic [6:0]  counter_a_p = 7'd127, counter_b_p = 7'd127, counter_a_n = 7'd127, counter_b_n = 7'd127;

  quantizer dut (
      .clk(clk), .rst_n(rst_n), .en(en), .test_mode(test_mode), .ring_select(ring_select),
      .phase_p(phase_p), .phase_n(phase_n), .settle(settle), .data(data), .valid(valid));

  always @(posedge clk) #1 $fdisplay(log, "%b %b %b", settle, valid, data);

  initial begin
    if (!$value$plusargs("events=%s", events_name) || !$value$plusargs("log=%s", log_name))
      $fatal(1, "events and log files must be given");
    events = $fopen(events_name, "r");
    log = $fopen(log_name, "w");
    if (events == 0 || log == 0) $fatal(1, "cannot open the event or log file");
    if ($test$plusargs("force_counters")) begin
      force dut.ring_p.counter_a = counter_a_p;
      force dut.ring_p.counter_b = counter_b_p;
      force dut.ring_n.counter_a = counter_a_n;
      force dut.ring_n.counter_b = counter_b_n;
    end
    while ($fscanf(events, "%d %d %d", when, code, value) == 3) begin
      if (when > $time) #(when - $time);
      case (code)
        0: clk = value[0];
        1: rst_n = value[0];
        2: en = value[0];
        3: test_mode = value[0];
        4: ring_select = value[0];
        5: phase_p = value[10:0];
        6: phase_n = value[10:0];
        7: counter_a_p = value[6:0];
        8: counter_b_p = value[6:0];
        9: counter_a_n = value[6:0];
        10: counter_b_n = value[6:0];
        default: $fatal(1, "unknown event code %0d", code);
      endcase
    end
    #2 $fclose(log);
    $finish;
  end
endmodule
"""

CODES = {"clk": 0, "rst_n": 1, "en": 2, "test_mode": 3, "ring_select": 4, "p": 5, "n": 6}
COUNTER_CODES = {"p": (7, 8), "n": (9, 10)}

# Counter lag behind phase 0 in ring steps, where one run is ideal. The capture windows
# hold from 5 steps early to 6 steps late, and the two lags sit half a step inside that
# range, so a window moved by one state fails.
COUNTER_LAGS = (None, 5.5, -4.5)


# STIMULUS PLAN
# Each row holds for a number of clk periods: ring frequencies in MHz (0 stops the ring,
# as en low does) and the pins that change at the start of the row. Frequencies change
# a fraction of a period into the row, so steps land anywhere between clk edges.

def build_plan():
    plan = [
        (6, 30.0, 30.0, {"rst_n": 0, "en": 1}),
        (40, 30.0, 30.0, {"rst_n": 1}),
        (30, 27.3, 33.1, {}),
        (30, 33.1, 27.3, {}),
        (20, 24.0, 30.0, {}),
        (20, 36.0, 30.0, {}),
        (20, 12.0, 80.0, {}),
        (20, 0.0, 75.0, {}),
        (20, 75.0, 0.0, {}),
        (20, 95.0, 69.0, {}),
        (20, 69.82, 69.75, {}),
    ]

    generator = random.Random(SEED)
    for _ in range(16):
        plan.append((generator.randint(3, 12), round(generator.uniform(5, 80), 3),
                     round(generator.uniform(5, 80), 3), {}))

    for index in range(200):
        sweep = 10.0 + 60.0 * index / 199
        plan.append((0.2, sweep, 80.0 - sweep, {}))

    plan += [
        (52, 30.0, 33.3, {"test_mode": 1, "ring_select": 0}),
        (52, 30.0, 33.3, {"ring_select": 1}),
        (40, 75.0, 20.0, {}),
        (20, 30.0, 33.3, {"test_mode": 0}),
        (12, 0.0, 0.0, {"en": 0}),
        (30, 31.0, 29.0, {"en": 1}),
        (3, 31.0, 29.0, {"rst_n": 0}),
        (30, 31.0, 29.0, {"rst_n": 1}),
        (40, 45.0, 15.0, {"test_mode": 1, "ring_select": 1}),
        (2, 0.0, 0.0, {"en": 0}),
        (45, 45.0, 15.0, {"en": 1}),
        (20, 52.0, 47.0, {"test_mode": 0}),
        (5, 52.0, 47.0, {"ring_select": 0}),
        (20, 52.0, 47.0, {}),
    ]
    return plan


def ring_edges(segments, start_ps):
    """Edge times in odd picoseconds for a ring with piecewise-constant frequency.

    segments: (start time in ps, frequency in Hz). The ring rests in state 21 until
    start_ps, so its first edge is phase 0 rising.
    """
    edges = []
    phase = -0.5 / model.STEPS
    step = 0
    bounds = [(max(time, start_ps), frequency) for time, frequency in segments]
    for (begin, frequency), (end, _) in zip(bounds, bounds[1:]):
        if frequency <= 0 or end <= begin:
            continue
        period_ps = 1e12 / frequency
        while True:
            time = begin + (step / model.STEPS - phase) * period_ps
            if time >= end:
                break
            edges.append(2 * round((time - 1) / 2) + 1)
            step += 1
        phase += (end - begin) / period_ps
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise RuntimeError("ring edges out of order after rounding")
    return edges


def counter_events(ring, edges, lag):
    """Counter A and B values of a ring whose counters lag its phases by lag steps."""
    code_a, code_b = COUNTER_CODES[ring]

    def lagged(index):
        position = index + lag
        low = int(position // 1)
        if low < 0:
            return edges[0] - 2
        if low + 1 >= len(edges):
            return None
        when = edges[low] + (position - low) * (edges[low + 1] - edges[low])
        return 2 * round((when - 1) / 2) + 1

    events = []
    for index in range(0, len(edges), model.STEPS // 2):
        when = lagged(index)
        if when is not None:
            cycle = index // model.STEPS
            code = code_a if index % model.STEPS == 0 else code_b
            events.append((when, code, cycle % model.COUNTER_MODULUS))
    return events


def build_events(plan):
    events = [(0, CODES["clk"], 0)]
    pins = {"rst_n": 0, "en": 0, "test_mode": 0, "ring_select": 0}
    schedule = []  # pins in force before each clk edge
    segments = {"p": [], "n": []}
    generator = random.Random(SEED + 1)
    time = CLOCK_PERIOD_PS // 2
    edge = 1
    for periods, frequency_p, frequency_n, changes in plan:
        for name, value in changes.items():
            pins[name] = value
            events.append((time, CODES[name], value))
        offset = round(generator.uniform(0.1, 0.9) * CLOCK_PERIOD_PS * min(periods, 1))
        segments["p"].append((time + offset, frequency_p * 1e6))
        segments["n"].append((time + offset, frequency_n * 1e6))
        stop = time + round(periods * CLOCK_PERIOD_PS)
        while edge * CLOCK_PERIOD_PS < stop:
            schedule.append(dict(pins))
            edge += 1
        time = stop
    last_edge = edge - 1
    for index in range(1, last_edge + 1):
        events.append((index * CLOCK_PERIOD_PS, CODES["clk"], 1))
        events.append((index * CLOCK_PERIOD_PS + CLOCK_PERIOD_PS // 2, CODES["clk"], 0))
    end_ps = last_edge * CLOCK_PERIOD_PS + CLOCK_PERIOD_PS // 2

    edges = {}
    for ring, start in (("p", 123457), ("n", 401235)):
        segments[ring].append((end_ps, 0.0))
        edges[ring] = [t for t in ring_edges(segments[ring], start) if t < end_ps]
        events.append((0, CODES[ring], model.STATE_PATTERNS[model.STEPS - 1]))
        for index, when in enumerate(edges[ring]):
            events.append((when, CODES[ring], model.STATE_PATTERNS[index % model.STEPS]))
    return events, schedule, edges


def expected_outputs(schedule, edges):
    """Model outputs after each clk edge, with the mode in force at that edge."""
    quantizer = model.Quantizer()
    expected = []
    for index, pins in enumerate(schedule, start=1):
        when = index * CLOCK_PERIOD_PS
        test_mode = quantizer.test_shift[1]
        step = model.Inputs(pins["rst_n"], pins["en"], pins["test_mode"], pins["ring_select"],
                            model.phase_at(edges["p"], when), model.phase_at(edges["n"], when))
        expected.append((quantizer.step(step), test_mode))
    return expected


def simulate(work, name, events, force):
    event_file, log_file = work / f"{name}_events.txt", work / f"{name}_outputs.txt"
    event_file.write_text("".join(f"{t} {c} {v}\n" for t, c, v in sorted(events)))
    command = ["vvp", "-n", str(work / "logic_bench.vvp"), f"+events={event_file}",
               f"+log={log_file}"] + (["+force_counters"] if force else [])
    simulated = subprocess.run(command, capture_output=True, text=True)
    if simulated.returncode != 0 or not log_file.exists():
        print(simulated.stdout + simulated.stderr, file=sys.stderr)
        return None
    lines = log_file.read_text().split()
    return [lines[i:i + 3] for i in range(0, len(lines), 3)]


def compile_bench(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} is not installed", file=sys.stderr)
            return False
    (work / "logic_bench.sv").write_text(TESTBENCH)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "logic_bench", "-o", str(work / "logic_bench.vvp"),
         str(RTL), str(work / "logic_bench.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return False
    return True


def stimulus():
    """Events of every counter lag, and the model's outputs that each must give."""
    events, schedule, edges = build_events(build_plan())
    cases = []
    for lag in COUNTER_LAGS:
        name = "ideal" if lag is None else f"lag_{lag:+.1f}"
        run_events = list(events)
        if lag is not None:
            for ring in ("p", "n"):
                run_events += counter_events(ring, edges[ring], lag)
        cases.append((name, run_events, lag is not None))
    return cases, expected_outputs(schedule, edges)


def simulate_cases(work, cases, expected):
    """Mismatches summed over the cases, and each case's logged outputs, from the compiled bench."""
    failures = 0
    logs = {}
    for name, events, force in cases:
        observed = simulate(work, name, events, force)
        if observed is None:
            return None
        if len(observed) != len(expected):
            print(f"{name}: simulation logged {len(observed)} clk edges, expected "
                  f"{len(expected)}", file=sys.stderr)
            return None
        print(f"counters {name}:")
        failures += compare(observed, expected)
        logs[name] = observed
    return failures, logs


def run(work):
    if not compile_bench(work):
        return None
    result = simulate_cases(work, *stimulus())
    return None if result is None else result[0]


def compare(observed, expected):
    failures = 0
    words = full_scale = test_sums = 0
    for index, ((settle, valid, data), (want, test_mode)) in enumerate(
            zip(observed, expected), start=1):
        known = not any(c in "xXzZ" for c in settle + valid + data)
        got = (int(settle, 2), int(valid, 2), int(data, 2)) if known else None
        if got != (want.settle, want.valid, want.data):
            failures += 1
            if failures <= 10:
                print(f"clk edge {index}: settle valid data {settle} {valid} {data}, "
                      f"model {want.settle} {want.valid} {want.data:013b}")
        if want.valid and test_mode:
            test_sums += 1
        elif want.valid:
            words += 1
            full_scale += abs(model.to_signed(want.data)) == model.WORD_MAX
    print(f"  compared {len(expected)} clk edges: {words} words ({full_scale} at full scale) "
          f"and {test_sums} test sums, {failures} mismatches")
    return failures


def main():
    work_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="logic_bench_"))
    work.mkdir(parents=True, exist_ok=True)
    failures = run(work)
    if failures is None:
        print("logic_bench could not run", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
