// Controller with one input and one output vector for d_cosim through Verilator.
//
// vlnggen lists ports in its own order, so the controller pins are packed into two vectors.
// d_cosim connects the first node of each bracket to the most significant bit.
//
// | vector        | bits, MSB first                                                 |
// |---------------|-----------------------------------------------------------------|
// | inputs[4:0]   | clk rst_n start decision meta                                   |
// | outputs[28:0] | ~reset excite latch ~dac[9] dac[8:0] code[9:0] done decisions[3:0] mts |
//
// reset and dac[9] go out inverted so that the reset state is the all-zero vector, and the
// include file inverts them back.

module sar_cosim (
  input  logic [4:0]  inputs,
  output logic [28:0] outputs
);

  logic       reset;
  logic       excite;
  logic       latch;
  logic [9:0] dac;
  logic [9:0] code;
  logic       done;
  logic [3:0] decisions;
  logic       mts;

  sar_controller controller (
    .clk      (inputs[4]),
    .rst_n    (inputs[3]),
    .start    (inputs[2]),
    .decision (inputs[1]),
    .meta     (inputs[0]),
    .reset    (reset),
    .excite   (excite),
    .latch    (latch),
    .dac      (dac),
    .code     (code),
    .done     (done),
    .decisions(decisions),
    .mts      (mts)
  );

  // Resynchronise after a reset
  // ngspice's Verilator shim keeps the last output bits in a static table that survives a
  // reset between two transients, and it only sends bits that differ from that table. We hold
  // the vector at zero, the reset state, until the first rising clock edge, so every bit that
  // the table got wrong is sent once.
  logic settled;

  initial settled = 1'b0;

  always_ff @(posedge inputs[4]) settled <= 1'b1;

  assign outputs = settled ? {~reset, excite, latch, ~dac[9], dac[8:0], code, done, decisions, mts}
                           : 29'd0;

endmodule
