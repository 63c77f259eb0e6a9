#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osscar import quantizer as model  # noqa: E402

RTL = ROOT / "rtl" / "quantizer.sv"
CHECK_PERIODS = 12
SEED = 11

TESTBENCH = """\
`timescale 1ps / 1ps
module reset_test;
  localparam int HALF_PERIOD = 166666;
  localparam logic [{bits}-1:0] STATES = {bits}'h{states};  // state s at bits 11 s upwards

  logic        clk = 1'b0, rst_n = 1'bx, rings_on = 1'b0;
  logic        en = 1'bx, test_mode = 1'bx, ring_select = 1'bx;
  logic [10:0] phase_p = 'x, phase_n = 'x;
  logic        settle, valid;
  logic [12:0] data;
  int          seed = {seed}, unknown = 0, step_p = 0, step_n = 0;

  quantizer dut (
      .clk(clk), .rst_n(rst_n), .en(en), .test_mode(test_mode), .ring_select(ring_select),
      .phase_p(phase_p), .phase_n(phase_n), .settle(settle), .data(data), .valid(valid));

  always #HALF_PERIOD clk = !clk;

  // RINGS AFTER RELEASE
  initial begin
    wait (rings_on);
    forever begin
      phase_p = STATES[11 * step_p +: 11];
      step_p = (step_p + 1) % {steps};
      #1517;
    end
  end

  initial begin
    wait (rings_on);
    #389;
    forever begin
      phase_n = STATES[11 * step_n +: 11];
      step_n = (step_n + 1) % {steps};
      #1373;
    end
  end

  task automatic count_unknown();
    logic [14:0] outputs;
    outputs = {{settle, valid, data}};
    for (int i = 0; i < 15; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  endtask

  initial begin
    // Reset asserted before the first clk edge, held with the inputs unknown, then toggling
    #100 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    repeat (400) begin
      #(1000 + $urandom(seed) % 2000);
      {{en, test_mode, ring_select}} = $urandom(seed);
      phase_p = $urandom(seed);
      phase_n = $urandom(seed);
    end

    // Release with the channel enabled and the rings running
    en = 1'b1;
    test_mode = 1'b0;
    ring_select = 1'b0;
    rings_on = 1'b1;
    @(negedge clk);
    #12345 rst_n = 1'b1;
    count_unknown();
    repeat ({periods}) begin
      @(posedge clk);
      #1000 count_unknown();
      @(negedge clk);
      count_unknown();
    end
    $display("unknown output bits after reset: %0d", unknown);
    $finish;
  end
endmodule
"""


def run(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} is not installed", file=sys.stderr)
            return None
    packed = sum(pattern << (model.STAGES * s) for s, pattern in enumerate(model.STATE_PATTERNS))
    bits = model.STAGES * model.STEPS
    bench = work / "reset_test.sv"
    bench.write_text(TESTBENCH.format(steps=model.STEPS, bits=bits, states=f"{packed:x}", seed=SEED,
                                      periods=CHECK_PERIODS))
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_test", "-o", str(work / "reset_test.vvp"),
         str(RTL), str(bench)], capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return None
    simulated = subprocess.run(["vvp", "-n", str(work / "reset_test.vvp")],
                               capture_output=True, text=True)
    (work / "reset_test.log").write_text(simulated.stdout + simulated.stderr)
    for line in simulated.stdout.splitlines():
        if line.startswith("unknown output bits after reset:"):
            return int(line.split(":")[1])
    print(simulated.stdout + simulated.stderr, file=sys.stderr)
    return None


def main():
    work_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(work_dir) if work_dir else Path(tempfile.mkdtemp(prefix="reset_test_"))
    work.mkdir(parents=True, exist_ok=True)
    unknown = run(work)
    if unknown is None:
        print("reset_test could not run", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
