// SAR controller with metastable-then-set for the capacitance converter. A start taken while idle
// runs one conversion of 13 bit cycles: two to sample, ten trial bits and one to hand over the
// code with done. When the detector flags a decision, the trial code stands as the result and the
// rest of the conversion is gated off, and every register is clocked only on the edges where it
// can change.

module sar_controller (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       decision,
  input  logic       meta,
  output logic       reset,
  output logic       excite,
  output logic       latch,
  output logic [9:0] dac,
  output logic [9:0] code,
  output logic       done,
  output logic [3:0] decisions,
  output logic       mts
);

  localparam logic [9:0] MID_CODE = 10'b10_0000_0000;
  localparam logic [3:0] LAST_CYCLE = 4'd11;

  logic       busy;
  logic [3:0] cycle;
  logic       cycle_low;
  logic [2:0] cycle_high;
  logic       released;
  logic       excite_armed;
  logic       strobe;
  logic       stopped;
  logic [9:0] trial;
  logic [4:0] code_high;
  logic [4:0] code_low;
  logic       valid;

  logic       state_clk;
  logic       sequence_clk;
  logic       search_clk;
  logic       count_clk;
  logic [1:0] result_clk;
  logic [4:0] trial_clk;
  logic       sequence_enable;
  logic       search_enable;
  logic       count_enable;
  logic [9:0] trial_reach;
  logic [4:0] trial_enable;
  logic       start_taken;
  logic       deciding;
  logic       finishing;
  logic [9:0] pointer;
  logic [9:0] trial_next;
  logic       stopped_next;

  // Clock gates
  // The state gate is the only cell on the free-running clock. Every other gate is behind it,
  // so that no gate latch toggles while idle.
  sar_clock_gate state_gate (
    .clk      (clk),
    .enable   (busy | start),
    .gated_clk(state_clk)
  );

  // The flags move when a start is taken, in the first two cycles, at a flag and at the end.
  assign sequence_enable = start_taken | (busy & ((cycle < 4'd2) | finishing)) | (stopped_next & ~stopped);

  sar_clock_gate sequence_gate (
    .clk      (state_clk),
    .enable   (sequence_enable),
    .gated_clk(sequence_clk)
  );

  // The trial gates follow a search gate, which runs from the first decision to the end of the
  // conversion or to a flag.
  assign search_enable = (deciding & ~stopped) | finishing;

  sar_clock_gate search_gate (
    .clk      (state_clk),
    .enable   (search_enable),
    .gated_clk(search_clk)
  );

  // A trial bit is set when the bit above it is decided, may be cleared when it is decided
  // itself, and returns to mid code at the edge that ends the conversion. Without that last
  // edge the next conversion would start from the last result. Each gate serves two bits.
  assign trial_reach = pointer | (pointer >> 1);

  for (genvar pair = 0; pair < 5; pair++) begin : trial_gates
    assign trial_enable[pair] = finishing | (|trial_reach[2*pair+1 -: 2]);

    sar_clock_gate gate (
      .clk      (search_clk),
      .enable   (trial_enable[pair]),
      .gated_clk(trial_clk[pair])
    );
  end

  // The result registers take the sequence clock, which runs at the end of every conversion.
  // They are split over two gates of six, so that each gate drives its registers without a
  // buffer tree, like the trial gates, and both sides of the paths from the trial bits to the
  // results are clocked through the same number of gates.
  for (genvar half = 0; half < 2; half++) begin : result_gates
    sar_clock_gate gate (
      .clk      (sequence_clk),
      .enable   (finishing),
      .gated_clk(result_clk[half])
    );
  end

  // Search step
  // decision and meta are sampled on the rising edge that ends the latch pulse. They are still
  // valid there because the comparator and detector only reset once latch has fallen.
  assign start_taken = start & ~busy;
  assign deciding    = busy & (cycle >= 4'd2);
  assign finishing   = busy & (cycle == LAST_CYCLE);
  assign pointer     = MID_CODE >> (cycle - 4'd2);

  always_comb begin
    trial_next   = trial;
    stopped_next = stopped;
    if (deciding && !stopped) begin
      if (meta) begin
        stopped_next = 1'b1;
      end else begin
        if (!decision) trial_next = trial_next & ~pointer;
        trial_next = trial_next | (pointer >> 1);
      end
    end
  end

  // Cycle count
  // Bit 0 counts on the state clock. The bits above it only move on a carry or when a start is
  // taken, so they have a gate of their own.
  assign count_enable = start_taken | (busy & cycle_low);

  sar_clock_gate count_gate (
    .clk      (state_clk),
    .enable   (count_enable),
    .gated_clk(count_clk)
  );

  always_ff @(posedge state_clk or negedge rst_n) begin
    if (!rst_n)           cycle_low <= 1'b0;
    else if (start_taken) cycle_low <= 1'b0;
    else if (busy)        cycle_low <= ~cycle_low;
  end

  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n)           cycle_high <= 3'd0;
    else if (start_taken) cycle_high <= 3'd0;
    else if (busy)        cycle_high <= cycle_high + 3'd1;
  end

  assign cycle = {cycle_high, cycle_low};

  // Sequence flags
  always_ff @(posedge sequence_clk or negedge rst_n) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      released <= 1'b0;
      strobe   <= 1'b0;
      stopped  <= 1'b0;
    end else if (start_taken) begin
      busy    <= 1'b1;
      stopped <= 1'b0;
    end else if (busy) begin
      busy     <= ~finishing;
      released <= (cycle < LAST_CYCLE);
      strobe   <= (cycle >= 4'd1) && (cycle < LAST_CYCLE) && !stopped_next;
      stopped  <= stopped_next;
    end
  end

  // Trial register
  for (genvar pair = 0; pair < 5; pair++) begin : trial_pairs
    logic [1:0] bits;

    always_ff @(posedge trial_clk[pair] or negedge rst_n) begin
      if (!rst_n)         bits <= MID_CODE[2*pair+1 -: 2];
      else if (finishing) bits <= MID_CODE[2*pair+1 -: 2];
      else                bits <= trial_next[2*pair+1 -: 2];
    end

    assign trial[2*pair+1 -: 2] = bits;
  end

  // Excitation edge
  // The excitation must move half a cycle after reset opens, so it is armed on the falling
  // edge and cleared through released on the rising edge that ends the conversion. The
  // sequence clock has a falling edge after every rising edge where released moves.
  always_ff @(negedge sequence_clk or negedge rst_n) begin
    if (!rst_n) excite_armed <= 1'b0;
    else        excite_armed <= released;
  end

  // Result registers
  always_ff @(posedge result_clk[1] or negedge rst_n) begin
    if (!rst_n) begin
      code_high <= 5'd0;
      mts       <= 1'b0;
    end else begin
      code_high <= trial_next[9:5];
      mts       <= stopped_next;
    end
  end

  always_ff @(posedge result_clk[0] or negedge rst_n) begin
    if (!rst_n) begin
      code_low <= 5'd0;
      valid    <= 1'b0;
    end else begin
      code_low <= trial_next[4:0];
      valid    <= 1'b1;
    end
  end

  assign code = {code_high, code_low};

  // done is high from the end of a conversion until the next start is taken, which is exactly
  // while a result is held and the controller is not busy.
  assign done = valid & ~busy;

  // Decision count
  always_comb begin
    decisions = valid ? 4'd10 : 4'd0;
    if (mts) begin
      for (int bit_index = 9; bit_index >= 0; bit_index--)
        if (code[bit_index]) decisions = 4'(10 - bit_index);
    end
  end

  // Outputs
  // strobe only changes just after a rising edge, when the inverted clock already holds latch
  // low, so latch cannot glitch as long as the state clock reaches this gate before the strobe
  // register. While the gate is shut the state clock rests low and strobe is low.
  assign reset  = ~released;
  assign excite = released & excite_armed;
  assign latch  = strobe & ~state_clk;
  assign dac    = trial;

endmodule

// Latch-based clock gate. Synthesis takes the kit's integrated gate, which the platform leaves out
// of its own mapping, so that the latch and the AND are one cell with its gating checks inside.
module sar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 integrated (
    .CLK (clk),
    .GATE(enable),
    .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
