// Real-number model of the analog top (cdc_analog) for top-level simulation.
//
// Each sense node is a charge balance. Reset empties it, and excite moves the sensor drive up by
// avdd, the baseline drive down and the DAC and trim plates to their code, so the node settles at
// avdd times the switched capacitance over its total capacitance. The comparator compares the two
// nodes against its trip point with Gaussian noise, and the detector flags a decision whose input
// lies inside its measured window, which may be wider on one side of the trip point than the other.
//
// Every parameter comes from a file named by the plusarg params=FILE, written by the convert bench
// at one corner, with its unit in its name. Capacitances are in pF referred to the sense node,
// and the sensor pair comes in as two reals in pF.

`timescale 1ns / 1ps

module cdc_model (
  input  real        avdd,
  input  real        sensor_p,
  input  real        sensor_n,
  input  logic       reset,
  input  logic       excite,
  input  logic       latch,
  input  logic [9:0] dac,
  input  logic [6:0] trim,
  output real        sense_p,
  output real        sense_n,
  output logic       decision,
  output logic       meta
);

  localparam logic [9:0] MID_CODE = 10'b10_0000_0000;

  // fitted parameters
  real fit_avdd_v;
  real offset_p_pf, offset_n_pf;
  real rest_p_pf, rest_n_pf;
  real weight_p_pf [10];
  real weight_n_pf [10];
  real trim_p_pf, trim_n_pf;
  real trip_v;
  real noise_v;
  real flag_below_v, flag_above_v;
  real decision_ns;

  integer seed;
  logic   noisy;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "cdc_model: no +params=FILE given");
    read_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noisy = !$test$plusargs("noiseless");
  end

  task automatic read_parameters(input string path);
    integer      file, index;
    logic [31:0] found;
    string       line, name;
    real         value;
    found = '0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cdc_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s = %f", name, value) != 2)
        $fatal(1, "cdc_model: unreadable line in %s: %s", path, line);
      index = assign_parameter(name, value);
      if (found[index]) $fatal(1, "cdc_model: %s sets %s twice", path, name);
      found[index] = 1'b1;
    end
    $fclose(file);
    if (found != '1) $fatal(1, "cdc_model: %s leaves out parameters (found %b)", path, found);
  endtask

  // Returns the parameter's place in the set, so that the reader can tell a repeat or a gap.
  function automatic integer assign_parameter(input string name, input real value);
    integer bit_index;
    string  index_text;
    if (name == "fit_avdd_v") begin fit_avdd_v = value; return 0; end
    else if (name == "offset_p_pf") begin offset_p_pf = value; return 1; end
    else if (name == "offset_n_pf") begin offset_n_pf = value; return 2; end
    else if (name == "rest_p_pf") begin rest_p_pf = value; return 3; end
    else if (name == "rest_n_pf") begin rest_n_pf = value; return 4; end
    else if (name == "trim_p_pf") begin trim_p_pf = value; return 5; end
    else if (name == "trim_n_pf") begin trim_n_pf = value; return 6; end
    else if (name == "trip_v") begin trip_v = value; return 7; end
    else if (name == "noise_v") begin noise_v = value; return 8; end
    else if (name == "flag_below_v") begin flag_below_v = value; return 9; end
    else if (name == "flag_above_v") begin flag_above_v = value; return 10; end
    else if (name == "decision_ns") begin decision_ns = value; return 11; end
    // bit weights, weightB_S_pf with B from 0 to 9 and S the side
    else if (name.len() == 12 && name.substr(0, 5) == "weight" && name.substr(9, 11) == "_pf") begin
      index_text = name.substr(6, 6);
      bit_index = index_text.atoi();
      if (name.substr(8, 8) == "p") begin
        weight_p_pf[bit_index] = value;
        return 12 + bit_index;
      end
      if (name.substr(8, 8) == "n") begin
        weight_n_pf[bit_index] = value;
        return 22 + bit_index;
      end
    end
    $fatal(1, "cdc_model: unknown parameter %s", name);
    return 0;
  endfunction

  // switched capacitance of each side at a code and the present trim
  function automatic real switched_p_pf(input logic [9:0] code);
    real total;
    total = sensor_p + offset_p_pf + trim_p_pf * $signed(trim);
    for (int bit_index = 0; bit_index < 10; bit_index++)
      total += weight_p_pf[bit_index] * (real'(code[bit_index]) - real'(MID_CODE[bit_index]));
    return total;
  endfunction

  function automatic real switched_n_pf(input logic [9:0] code);
    real total;
    total = sensor_n + offset_n_pf + trim_n_pf * $signed(trim);
    for (int bit_index = 0; bit_index < 10; bit_index++)
      total += weight_n_pf[bit_index] * (real'(code[bit_index]) - real'(MID_CODE[bit_index]));
    return total;
  endfunction

  // Comparator input less the trip point at a code, for the present sensors, trim and supply.
  // Testbenches call it to place an input at a chosen distance from a trial code.
  function automatic real residue_v(input logic [9:0] code);
    return avdd * (switched_p_pf(code) / (sensor_p + rest_p_pf) - switched_n_pf(code) / (sensor_n + rest_n_pf))
           - trip_v;
  endfunction

  // sense nodes
  always @(reset, excite, dac, trim, sensor_p, sensor_n, avdd) begin
    if (reset || !excite) begin
      sense_p = 0.0;
      sense_n = 0.0;
    end else begin
      sense_p = avdd * switched_p_pf(dac) / (sensor_p + rest_p_pf);
      sense_n = avdd * switched_n_pf(dac) / (sensor_n + rest_n_pf);
    end
  end

  // comparator and detector
  // Both act on the same noisy input, because the detector races the comparator's own latch.
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  real input_v;

  always @(posedge latch) begin
    input_v = excite ? residue_v(dac) : -trip_v;
    if (noisy) input_v += noise_v * gaussian();
    #(decision_ns);
    if (latch) begin
      decision = input_v > 0.0;
      meta     = input_v > -flag_below_v && input_v < flag_above_v;
    end
  end

  // The comparator and detector reset only once latch has fallen, so the controller still sees
  // the result at the clock edge that ends the pulse.
  always @(negedge latch) begin
    #1;
    decision = 1'b0;
    meta     = 1'b0;
  end

  initial begin
    decision = 1'b0;
    meta     = 1'b0;
  end

endmodule
