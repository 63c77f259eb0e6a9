#!/usr/bin/env python3
import contextlib
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402

FLOW = ROOT / "flow"
RTL = ROOT / "rtl" / "quantizer.sv"
WORK = ROOT / "build" / "flow"
RECORD = WORK / "sources.sha256"  # digest of the sources of the finished build
LOCK = ROOT / "build" / "flow.lock"
PLATFORM = "ihp-sg13g2"
DESIGN = "quantizer"
NUM_CORES = 4
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TOOLS = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")

# Power workload: both rings swing +-2 MHz about their 30 MHz rest in antiphase, about
# 13% of full scale, over 48 clk periods after settle has fallen.
WORKLOAD_PERIODS = 48
WORKLOAD_SWING_MHZ = 2.0
DUMP_FROM_PERIOD = 12

POWER_BENCH = """\
`timescale 1ps / 1ps
module power_bench;
  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, test_mode = 1'b0, ring_select = 1'b0;
  logic [10:0] phase_p = '0, phase_n = '0;
  wire         settle, valid;
  wire  [12:0] data;
  longint      when, dump_from;
  int          code, value, events, log;
  string       events_name, log_name, vcd_name;

  quantizer dut (
      .clk(clk), .rst_n(rst_n), .en(en), .test_mode(test_mode), .ring_select(ring_select),
      .phase_p(phase_p), .phase_n(phase_n), .settle(settle), .data(data), .valid(valid));

  always @(posedge clk) #1 $fdisplay(log, "%b %b %b", settle, valid, data);

  initial begin
    if (!$value$plusargs("events=%s", events_name) || !$value$plusargs("log=%s", log_name)
        || !$value$plusargs("vcd=%s", vcd_name) || !$value$plusargs("dump_from=%d", dump_from))
      $fatal(1, "events, log, vcd and dump_from must be given");
    events = $fopen(events_name, "r");
    log = $fopen(log_name, "w");
    if (events == 0 || log == 0) $fatal(1, "cannot open the event or log file");
    fork
      #(dump_from) begin
        $dumpfile(vcd_name);
        $dumpvars(0, dut);
      end
    join_none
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
        default: $fatal(1, "unknown event code %0d", code);
      endcase
    end
    #2 $fclose(log);
    $dumpflush;
    $finish;
  end
endmodule
"""


class FlowError(Exception):
    pass


def run(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")
    return Path(log).read_text()


def flow_dirs():
    return {kind: WORK / kind / PLATFORM / DESIGN / "base"
            for kind in ("logs", "objects", "reports", "results")}


# ROUTING AND DRC

def routing_violations(dirs):
    metrics = json.loads((dirs["logs"] / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError("detailed route reported no violation count")
    report = dirs["reports"] / "5_route_drc.rpt"
    listed = report.read_text().count("violation type:") if report.exists() else 0
    if listed != metrics[key]:
        raise FlowError(f"route report lists {listed} violations, metrics say {metrics[key]}")
    return int(metrics[key])


# Density rules are left to the chip, whose fill covers the block, so they are run
# apart and reported without counting.

def drc_violations(dirs, platform_dir, density):
    name = "drc_density" if density else "drc"
    report = WORK / f"{name}.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={dirs['results'] / '6_final.gds'}",
         "-rd", f"report_file={report}", "-rd", "threads=1",
         "-rd", f"densityRules={'true' if density else 'false'}",
         "-r", str(platform_dir / "drc" / "sg13g2_minimal.lydrc")], WORK / f"{name}.log")
    if not report.exists():
        raise FlowError("KLayout wrote no DRC report")
    return report.read_text().count("<item>")


# PARASITICS
# read_spef of this OpenROAD does not find the clock tree cells whose names carry the
# escaped ring clock bit (clkbuf_0_phase_p\[0\]_regs), so the bus brackets are unescaped
# in the name map of a copy. Any name still not found fails the run.

def readable_spef(dirs):
    text = (dirs["results"] / "6_final.spef").read_text()
    head, mark, rest = text.partition("*PORTS")
    if not mark:
        raise FlowError("SPEF has no port section")
    spef = WORK / f"{DESIGN}.spef"
    spef.write_text(re.sub(r"\\\[(\d+)\\\]", r"[\1]", head) + mark + rest)
    return spef


def check_annotation(log, name):
    if re.search(r"STA-16(48|50)", log):
        raise FlowError(f"{name}: SPEF names not found in the design")


# TIMING

def corner_slack(dirs, platform_dir, spef, corner):
    env = dict(os.environ, RESULTS_DIR=str(dirs["results"]), SPEF=str(spef),
               FLOW_SDC=str(FLOW / "constraint.sdc"),
               CORNER_LIB=str(platform_dir / "lib" / CORNER_LIBS[corner]))
    log = run(["openroad", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
              WORK / f"timing_{corner}.log", env=env)
    check_annotation(log, f"timing at {corner}")
    slacks = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^{kind}_slack_ns (\S+)$", log, re.M)
        if not match or not math.isfinite(float(match.group(1))):
            raise FlowError(f"no {kind} slack at {corner}")
        slacks[kind] = float(match.group(1))
    skews = [float(value) for value in re.findall(r"^capture_skew_[pn]_ns (\S+)$", log, re.M)]
    if len(skews) != 2:
        raise FlowError(f"no phase capture skew at {corner}")
    return min(slacks.values()), max(skews)


# POWER

def cell_models(netlist, platform_dir):
    """The kit's cell models that the netlist uses, with every primitive."""
    used = set(re.findall(r"^\s*(sg13g2_\w+)\s", netlist.read_text(), re.M))
    source = (platform_dir / "verilog" / "sg13g2_stdcell.v").read_text()
    kept = []
    for block in re.finditer(r"(?:`timescale[^\n]*\n)?(?:`celldefine\n)?"
                             r"(module|primitive)\s+(\w+).*?end\1\n(?:`endcelldefine\n)?",
                             source, re.S):
        if block.group(1) == "primitive" or block.group(2) in used:
            kept.append(block.group(0))
    missing = used - set(re.findall(r"module\s+(\w+)", "".join(kept)))
    if missing:
        raise FlowError(f"no cell model for {sorted(missing)}")
    models = WORK / "cell_models.v"
    models.write_text("".join(kept))
    return models


def workload_plan():
    plan = [(6, 30.0, 30.0, {"rst_n": 0, "en": 1}), (1, 30.0, 30.0, {"rst_n": 1})]
    for period in range(WORKLOAD_PERIODS + DUMP_FROM_PERIOD):
        swing = WORKLOAD_SWING_MHZ * math.sin(2 * math.pi * period / 24)
        plan.append((1, 30.0 - swing, 30.0 + swing, {}))
    return plan


def activity_vcd(dirs, platform_dir):
    """Simulates the routed netlist under the workload and checks its words."""
    netlist = dirs["results"] / "6_final.v"
    models = cell_models(netlist, platform_dir)
    bench = WORK / "power_bench.sv"
    bench.write_text(POWER_BENCH)
    run(["iverilog", "-g2012", "-gspecify", "-s", "power_bench", "-o",
         str(WORK / "power_bench.vvp"), str(models), str(netlist), str(bench)],
        WORK / "power_bench_compile.log")

    events, schedule, edges = logic_bench.build_events(workload_plan())
    event_file, log_file, vcd = WORK / "workload.txt", WORK / "workload_outputs.txt", WORK / "workload.vcd"
    event_file.write_text("".join(f"{t} {c} {v}\n" for t, c, v in sorted(events)))
    dump_from = (6 + 1 + DUMP_FROM_PERIOD) * logic_bench.CLOCK_PERIOD_PS
    run(["vvp", "-n", str(WORK / "power_bench.vvp"), f"+events={event_file}", f"+log={log_file}",
         f"+vcd={vcd}", f"+dump_from={dump_from}"], WORK / "power_bench.log")

    lines = log_file.read_text().split()
    observed = [lines[i:i + 3] for i in range(0, len(lines), 3)]
    expected = logic_bench.expected_outputs(schedule, edges)
    if len(observed) != len(expected):
        raise FlowError("routed netlist simulation ended early")
    mismatches = logic_bench.compare(observed, expected)
    if mismatches:
        raise FlowError(f"routed netlist differs from the model in {mismatches} clk edges")
    return vcd


def logic_power(dirs, platform_dir, spef):
    vcd = activity_vcd(dirs, platform_dir)
    env = dict(os.environ, RESULTS_DIR=str(dirs["results"]), SPEF=str(spef),
               FLOW_SDC=str(FLOW / "constraint.sdc"), VCD=str(vcd),
               VCD_SCOPE="power_bench/dut",
               CORNER_LIB=str(platform_dir / "lib" / CORNER_LIBS["typical"]))
    log = run(["openroad", "-no_splash", "-exit", str(FLOW / "power.tcl")],
              WORK / "power.txt", env=env)
    check_annotation(log, "power")
    vcd.unlink()


def build(flow_home, platform_dir):
    """The routed logic and its power report, recorded with the digest of their sources."""
    digest = source_digest()
    RECORD.unlink(missing_ok=True)
    dirs = flow_dirs()
    for folder in dirs.values():
        shutil.rmtree(folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={NUM_CORES}", "finish"], WORK / "flow.log")
    logic_power(dirs, platform_dir, readable_spef(dirs))
    partial = RECORD.with_suffix(".partial")
    partial.write_text(digest + "\n")
    partial.replace(RECORD)


# BUILD ON DEMAND
# The signoff bench and the power bench's post both need the routed logic, and whichever
# comes first builds it under an exclusive lock while the other waits. Readers hold a
# shared lock so that no build starts under them.

def source_digest():
    digest = hashlib.sha256()
    for path in [RTL] + sorted(FLOW.iterdir()):
        if path.is_file():
            content = path.read_bytes()
            name = path.relative_to(ROOT).as_posix().encode()
            digest.update(f"{len(name)} {len(content)}\n".encode() + name + content)
    return digest.hexdigest()


def is_current():
    products = (flow_dirs()["results"] / "6_final.gds", WORK / "power.txt")
    if not RECORD.exists() or not all(path.exists() for path in products):
        return False
    return RECORD.read_text().strip() == source_digest()


def flow_setup():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = os.environ.get("FLOW_HOME")
    if missing or not flow_home or not Path(flow_home, "Makefile").exists():
        raise FlowError(f"flow cannot run: missing {missing or 'FLOW_HOME'}")
    return flow_home, Path(flow_home) / "platforms" / PLATFORM


@contextlib.contextmanager
def current_build(force=False):
    """Holds a shared lock on a build of the present sources, building it first if needed."""
    LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(LOCK, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_SH)
        if force or not is_current():
            fcntl.flock(handle, fcntl.LOCK_UN)
            fcntl.flock(handle, fcntl.LOCK_EX)
            if force or not is_current():
                flow_home, platform_dir = flow_setup()
                start = time.monotonic()
                build(flow_home, platform_dir)
                print(f"flow built in {time.monotonic() - start:.0f} s of wall time")
            fcntl.flock(handle, fcntl.LOCK_SH)
        yield


def read_power():
    report = WORK / "power.txt"
    if not report.exists():
        raise FlowError(f"{report} is missing")
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report.read_text(), re.M)
    if not match:
        raise FlowError("no total in the power report")
    return float(match.group(1)) * 1e6


def reported_power():
    """Logic power in uW, from a build of the present sources."""
    with current_build():
        return read_power()


def main():
    try:
        _, platform_dir = flow_setup()
        with current_build(force="--build" in sys.argv[1:]):
            if "--build" in sys.argv[1:]:
                return 0
            start = time.monotonic()
            dirs = flow_dirs()
            layout = drc_violations(dirs, platform_dir, False)
            violations = routing_violations(dirs) + layout
            density = drc_violations(dirs, platform_dir, True) - layout
            spef = readable_spef(dirs)
            slow, skew_slow = corner_slack(dirs, platform_dir, spef, "slow")
            fast, skew_fast = corner_slack(dirs, platform_dir, spef, "fast")
            power = read_power()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"checks took {time.monotonic() - start:.0f} s of wall time")
    print(f"density rules, left to the chip and not counted: {density} violations")
    print(f"spread of the phases at their capture registers: {skew_slow:.3f} ns slow, "
          f"{skew_fast:.3f} ns fast")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"violations = {violations}")
    print(f"logic_uw = {power:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
