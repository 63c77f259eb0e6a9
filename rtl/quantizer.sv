// Coarse-fine phase quantizer for the two ring oscillators.
`timescale 1ns / 1ps

module quantizer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        test_mode,
    input  logic        ring_select,
    input  logic [10:0] phase_p,
    input  logic [10:0] phase_n,
    output logic        settle,
    output logic [12:0] data,
    output logic        valid
);

  localparam int TEST_PERIODS = 16;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ENABLE AND SETTLE
  // Two stages synchronise en and two more let vcm settle, so settle falls on the fourth clk
  // edge after en rises. It rises again on the third edge after en falls.
  logic [2:0] enable_shift;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable_shift <= '0;
      settle       <= 1'b1;
    end else begin
      enable_shift <= {enable_shift[1:0], en};
      settle       <= !(enable_shift[1] && enable_shift[2]);
    end

  // MODE SYNCHRONISER
  logic [1:0] test_shift, select_shift;
  logic       test_last, select_last;
  logic       mode_changed;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test_shift   <= '0;
      select_shift <= '0;
      test_last    <= 1'b0;
      select_last  <= 1'b0;
    end else begin
      test_shift   <= {test_shift[0], test_mode};
      select_shift <= {select_shift[0], ring_select};
      test_last    <= test_shift[1];
      select_last  <= select_shift[1];
    end

  assign mode_changed = (test_shift[1] != test_last) || (select_shift[1] != select_last);

  // RINGS
  logic [8:0] count_p, count_n;

  quantizer_ring ring_p (
      .clk    (clk),
      .reset_n(reset_n),
      .phase  (phase_p),
      .count  (count_p)
  );

  quantizer_ring ring_n (
      .clk    (clk),
      .reset_n(reset_n),
      .phase  (phase_n),
      .count  (count_n)
  );

  // WORD VALIDITY
  // A count spans the capture interval two edges back, so it is good only once settle has
  // been low over that whole interval.
  logic [1:0] live;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) live <= '0;
    else          live <= {live[0], !settle};

  // OUTPUT WORD AND TEST SUM
  // A change of test_mode or ring_select restarts the 16-period sum and drops one word.
  logic signed [12:0] word;
  logic        [8:0]  count_selected;
  logic        [12:0] test_sum;
  logic        [3:0]  slot;
  logic        [12:0] partial_sum;

  // Both counts are at most 511, so the difference is always within +-511.
  assign word           = $signed({4'b0, count_n}) - $signed({4'b0, count_p});
  assign count_selected = select_shift[1] ? count_n : count_p;
  assign test_sum       = partial_sum + {4'b0, count_selected};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      slot        <= '0;
      partial_sum <= '0;
      data        <= '0;
      valid       <= 1'b0;
    end else if (!live[1] || mode_changed) begin
      slot        <= '0;
      partial_sum <= '0;
      valid       <= 1'b0;
    end else begin
      slot        <= slot + 1'b1;
      partial_sum <= (slot == TEST_PERIODS - 1) ? '0 : test_sum;
      if (!test_shift[1]) begin
        data  <= word;
        valid <= 1'b1;
      end else if (slot == TEST_PERIODS - 1) begin
        data  <= test_sum;
        valid <= 1'b1;
      end else begin
        valid <= 1'b0;
      end
    end

endmodule

module quantizer_ring (
    input  logic        clk,
    input  logic        reset_n,  // released on clk
    input  logic [10:0] phase,
    output logic [8:0]  count
);

  localparam int STAGES = 11;
  localparam int STEPS = 2 * STAGES;
  localparam int COUNT_MAX = 511;
  localparam logic [11:0] PHASE_MODULUS = 12'd2816;

  // EDGE ORDER
  // Edge j of a ring cycle drives phase edge_phase(j) to edge_level(j), and edge 0 is phase 0
  // rising. Each node is the inverse of the one before it, one stage delay later.
  function automatic int edge_phase(int j);
    return j % STAGES;
  endfunction

  function automatic logic edge_level(int j);
    return (j % 2) == 0;
  endfunction

  // Replaying one whole cycle that ends with edge s leaves every phase at its latest level.
  function automatic logic [10:0] state_pattern(int s);
    logic [10:0] pattern;
    pattern = '0;
    for (int i = 1; i <= STEPS; i++) pattern[edge_phase((s + i) % STEPS)] = edge_level((s + i) % STEPS);
    return pattern;
  endfunction

  // A pattern outside the sequence takes the nearest state, and the earliest one on a tie.
  // The distance adds the differing bits in a loop, because $countones in Icarus gave wrong
  // counts in some runs of one compiled bench.
  function automatic logic [4:0] nearest_state(logic [10:0] pattern);
    int best_distance;
    int distance;
    logic [10:0] mismatch;
    logic [4:0] best;
    best_distance = STAGES + 1;
    best = '0;
    for (int s = 0; s < STEPS; s++) begin
      mismatch = pattern ^ state_pattern(s);
      distance = 0;
      for (int i = 0; i < STAGES; i++) distance += int'(mismatch[i]);
      if (distance < best_distance) begin
        best_distance = distance;
        best = 5'(s);
      end
    end
    return best;
  endfunction

  // RING CLOCK DOMAIN
  // The counters leave reset on clk, asynchronously to phase 0, without a synchroniser
  // of their own, which would clock two more registers at the ring's rate. From reset
  // the first edge changes only counter_a[0] (and B then copies a settled A half a ring
  // period later), so a release next to an edge gives a count of 0 or 1, both valid,
  // and the capture stage already resynchronises whatever is read.
  logic [6:0] counter_a;  // rising edges of phase 0
  logic [6:0] counter_b;  // counter_a at the last falling edge

  always_ff @(posedge phase[0] or negedge reset_n)
    if (!reset_n) counter_a <= '0;
    else          counter_a <= counter_a + 1'b1;

  always_ff @(negedge phase[0] or negedge reset_n)
    if (!reset_n) counter_b <= '0;
    else          counter_b <= counter_a;

  // CAPTURE AND SYNCHRONISER
  // The first stage samples the free-running phases and counters, so it can go metastable.
  // Nothing but the second stage reads it.
  logic [10:0] phase_capture, phase_sync;
  logic [6:0]  a_capture, a_sync, b_capture, b_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase_capture <= '0;
      a_capture     <= '0;
      b_capture     <= '0;
      phase_sync    <= '0;
      a_sync        <= '0;
      b_sync        <= '0;
    end else begin
      phase_capture <= phase;
      a_capture     <= counter_a;
      b_capture     <= counter_b;
      phase_sync    <= phase_capture;
      a_sync        <= a_capture;
      b_sync        <= b_capture;
    end

  // RING PHASE
  // Counter A may be changing for six steps after phase 0 rises and counter B for six steps
  // after it falls, so each window reads the counter that is still.
  logic [4:0]  fine;
  logic [6:0]  coarse;
  logic [11:0] ring_phase, previous_phase;
  logic [12:0] difference;
  logic [11:0] advance;

  assign fine = nearest_state(phase_sync);

  always_comb
    if (fine <= 5'd5)       coarse = b_sync + 1'b1;
    else if (fine <= 5'd16) coarse = a_sync;
    else                    coarse = b_sync;

  assign ring_phase = 12'd22 * {5'b0, coarse} + {7'b0, fine};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) previous_phase <= '0;
    else          previous_phase <= ring_phase;

  // COUNT
  assign difference = {1'b0, ring_phase} - {1'b0, previous_phase};
  assign advance    = difference[12] ? difference[11:0] + PHASE_MODULUS : difference[11:0];
  assign count      = (advance > 12'(COUNT_MAX)) ? 9'(COUNT_MAX) : advance[8:0];

endmodule
