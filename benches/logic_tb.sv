// Self-checking testbench of the SAR controller around the analog model.

`timescale 1ns / 1ps

module logic_tb;

  localparam logic [9:0] MID_CODE = 10'd512;
  localparam real SENSOR_PF = 2.0;
  localparam integer RANDOM_CONVERSIONS = 300;
  localparam integer RESULT_CYCLES = 40;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       decision, meta;
  logic       reset, excite, latch;
  logic [9:0] dac, code;
  logic [6:0] trim = '0;
  logic       done;
  logic [3:0] decisions;
  logic       mts;
  real        avdd = 1.2;
  real        sensor_p = SENSOR_PF;
  real        sensor_n = SENSOR_PF;
  real        sense_p, sense_n;

  sar_controller controller (
    .clk, .rst_n, .start, .decision, .meta, .reset, .excite, .latch, .dac, .code, .done,
    .decisions, .mts
  );

  cdc_model analog (
    .avdd, .sensor_p, .sensor_n, .reset, .excite, .latch, .dac, .trim, .sense_p, .sense_n,
    .decision, .meta
  );

  // 1 MHz bit clock, rising at 500 ns and falling at 0 ns modulo 1 us
  always #500 clk = ~clk;

  // Counts
  integer failures = 0;
  integer checks = 0;
  integer conversions = 0;
  integer results_checked = 0;
  integer flagged = 0;
  string  case_name = "power-up";
  logic   noiseless;
  logic   monitoring = 1'b0;
  integer stimulus_seed = 11;

  task automatic check(input logic pass, input string what);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      $display("FAIL %0d ns [%s] %s", $time, case_name, what);
    end
  endtask

  // Scoreboard state
  logic       converting = 1'b0;
  logic       finished = 1'b0;
  logic       results_due = 1'b0;
  integer     cycle = 0;
  logic [9:0] trial = MID_CODE;
  logic       stopped = 1'b0;
  integer     taken = 0;
  integer     latch_rises = 0;
  logic [9:0] latched_code = MID_CODE;
  logic [9:0] flag_code = MID_CODE;
  logic [9:0] result_code = '0;
  integer     result_decisions = 0;
  logic       result_mts = 1'b0;
  realtime    reset_drop_time = -1.0;

  // Sequence, one step a rising edge
  // Decisions are taken from the model at the rising edge that ends the latch pulse, the same
  // edge at which the controller samples them.
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (converting) begin
        if (cycle >= 2 && !stopped) begin
          // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so
          // each signal is tested on its own.
          check(!$isunknown(decision) && !$isunknown(meta), "decision or meta unknown at the end of latch");
          taken++;
          if (meta === 1'b1) begin
            stopped = 1'b1;
            flag_code = latched_code;
          end else begin
            if (decision !== 1'b1) trial[11 - cycle] = 1'b0;
            if (cycle < 11) trial[10 - cycle] = 1'b1;
          end
        end
        if (cycle == 11) begin
          converting = 1'b0;
          finished = 1'b1;
          results_due = 1'b1;
          result_code = trial;
          result_decisions = taken;
          result_mts = stopped;
          trial = MID_CODE;
        end else begin
          cycle++;
        end
      end else if (start === 1'b1) begin
        converting = 1'b1;
        finished = 1'b0;
        cycle = 0;
        trial = MID_CODE;
        stopped = 1'b0;
        taken = 0;
        latch_rises = 0;
        conversions++;
      end
    end
  end

  // Asynchronous reset, checked 1 ps after rst_n falls
  always @(negedge rst_n) begin
    converting = 1'b0;
    finished = 1'b0;
    results_due = 1'b0;
    trial = MID_CODE;
    stopped = 1'b0;
    result_code = '0;
    result_decisions = 0;
    result_mts = 1'b0;
    #0.001;
    check(reset === 1'b1 && excite === 1'b0 && latch === 1'b0 && dac === MID_CODE && done === 1'b0
          && code === 10'd0 && decisions === 4'd0 && mts === 1'b0,
          $sformatf("outputs 1 ps after rst_n fell: reset %b excite %b latch %b dac %0d done %b code %0d decisions %0d mts %b",
                    reset, excite, latch, dac, done, code, decisions, mts));
  end

  // Output edges against the clock
  function automatic logic at_clock_edge(input logic rising);
    if ($realtime != $time) return 1'b0;
    return ($time % 1000) == (rising ? 500 : 0);
  endfunction

  function automatic logic at_reset_drop();
    return $realtime == reset_drop_time;
  endfunction

  always @(latch) if (monitoring) begin
    if (latch === 1'b1) begin
      check(at_clock_edge(1'b0), "latch rises off a falling clock edge");
      check(converting && cycle >= 2 && !stopped, $sformatf("latch pulse in cycle %0d with no decision due", cycle));
      check(latch_rises == taken, $sformatf("second latch pulse for decision %0d", taken + 1));
      check(dac === trial, $sformatf("dac %0d at latch, expected trial code %0d", dac, trial));
      latched_code = dac;
      latch_rises++;
    end else if (latch === 1'b0) begin
      check(at_clock_edge(1'b1) || at_reset_drop(), "latch falls off a rising clock edge");
    end else begin
      check(1'b0, "latch unknown");
    end
  end

  always @(reset) if (monitoring) check(at_clock_edge(1'b1) || at_reset_drop(), $sformatf("reset moves to %b off a rising clock edge", reset));

  always @(excite) if (monitoring) begin
    if (excite === 1'b1) check(at_clock_edge(1'b0), "excite rises off a falling clock edge");
    else check(at_clock_edge(1'b1) || at_reset_drop(), $sformatf("excite moves to %b off a rising clock edge", excite));
  end

  always @(dac) if (monitoring) check(at_clock_edge(1'b1) || at_reset_drop(), $sformatf("dac moves to %0d off a rising clock edge", dac));
  always @(done) if (monitoring) check(at_clock_edge(1'b1) || at_reset_drop(), $sformatf("done moves to %b off a rising clock edge", done));
  always @(code, decisions, mts) if (monitoring) check(at_clock_edge(1'b1) || at_reset_drop(), "result moves off a rising clock edge");

  // Levels in the middle of each half cycle
  task automatic check_levels(input logic high_half);
    logic       reset_expected, excite_expected, latch_expected, done_expected;
    logic [9:0] dac_expected;
    if (converting) begin
      reset_expected = cycle == 0;
      excite_expected = cycle >= 2 || (cycle == 1 && !high_half);
      latch_expected = !high_half && cycle >= 2 && !stopped;
      dac_expected = trial;
      done_expected = 1'b0;
    end else begin
      reset_expected = 1'b1;
      excite_expected = 1'b0;
      latch_expected = 1'b0;
      dac_expected = MID_CODE;
      done_expected = finished;
    end
    check(reset === reset_expected, $sformatf("reset %b in cycle %0d, expected %b", reset, cycle, reset_expected));
    check(excite === excite_expected, $sformatf("excite %b in cycle %0d, expected %b", excite, cycle, excite_expected));
    check(latch === latch_expected, $sformatf("latch %b in cycle %0d, expected %b", latch, cycle, latch_expected));
    check(dac === dac_expected, $sformatf("dac %0d in cycle %0d, expected %0d", dac, cycle, dac_expected));
    check(done === done_expected, $sformatf("done %b, expected %b", done, done_expected));
    check(code === result_code && decisions === result_decisions[3:0] && mts === result_mts,
          $sformatf("held result %0d/%0d/%b, expected %0d/%0d/%b", code, decisions, mts, result_code,
                    result_decisions, result_mts));
  endtask

  always @(posedge clk) if (monitoring) begin
    #250;
    check_levels(1'b1);
    if (results_due) begin
      results_due = 1'b0;
      check_results();
    end
  end

  always @(negedge clk) if (monitoring) begin
    #250;
    check_levels(1'b0);
  end

  // Conversion predicted from the model alone
  task automatic predict(output logic [9:0] code_predicted, output integer count, output logic flag);
    real residue;
    code_predicted = MID_CODE;
    count = 0;
    flag = 1'b0;
    for (int bit_index = 9; bit_index >= 0 && !flag; bit_index--) begin
      residue = analog.residue_v(code_predicted);
      count++;
      if (residue > -analog.flag_below_v && residue < analog.flag_above_v) begin
        flag = 1'b1;
      end else begin
        if (!(residue > 0.0)) code_predicted[bit_index] = 1'b0;
        if (bit_index > 0) code_predicted[bit_index - 1] = 1'b1;
      end
    end
  endtask

  function automatic logic in_window(input real residue);
    return residue > -analog.flag_below_v && residue < analog.flag_above_v;
  endfunction

  // Result of a conversion, checked in cycle 12
  task automatic check_results();
    logic [9:0] code_predicted;
    integer     count_predicted;
    logic       flag_predicted;
    real        here, above;

    check(code === result_code, $sformatf("code %0d, expected %0d", code, result_code));
    check(decisions === result_decisions[3:0], $sformatf("decisions %0d, expected %0d", decisions, result_decisions));
    check(mts === result_mts, $sformatf("mts %b, expected %b", mts, result_mts));
    check(latch_rises == result_decisions, $sformatf("%0d latch pulses for %0d decisions", latch_rises, result_decisions));
    if (result_mts) check(code === flag_code, $sformatf("flagged code %0d, trial code at the flag %0d", code, flag_code));

    if (noiseless) begin
      predict(code_predicted, count_predicted, flag_predicted);
      check(code === code_predicted && decisions === count_predicted[3:0] && mts === flag_predicted,
            $sformatf("result %0d/%0d/%b, the model alone gives %0d/%0d/%b", code, decisions, mts,
                      code_predicted, count_predicted, flag_predicted));
      here = analog.residue_v(code);
      if (mts === 1'b1) begin
        check(in_window(here), $sformatf("flagged code %0d has residue %g V, outside the window", code, here));
      end else begin
        // codes 0 and 1023 also stand for inputs beyond the range, so only their inner side is bracketed
        if (code != 10'd0) check(here >= 0.0, $sformatf("residue %g V at code %0d is negative", here, code));
        if (code != 10'd1023) begin
          above = analog.residue_v(code + 10'd1);
          check(above < 0.0, $sformatf("residue %g V at code %0d + 1 is not negative", above, code));
        end
      end
    end

    if (result_mts) flagged++;
    results_checked++;
  endtask

  // Stimulus
  // residue_v reads the model's own ports, so each change is given 1 ps to reach them before
  // the next call.
  task automatic set_inputs(input real difference, input integer trim_value);
    sensor_p = SENSOR_PF + difference / 2.0;
    sensor_n = SENSOR_PF - difference / 2.0;
    trim = trim_value[6:0];
    #0.001;
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(stimulus_seed, 0, 1_000_000) / 1.0e6;
  endfunction

  task automatic wait_results(input integer due);
    integer waited;
    waited = 0;
    while (results_checked < due && waited < RESULT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    check(results_checked >= due, $sformatf("no result within %0d cycles", RESULT_CYCLES));
  endtask

  // One conversion with start high for width rising edges, from a falling edge
  task automatic convert(input real difference, input integer trim_value, input integer width);
    integer due;
    @(negedge clk);
    set_inputs(difference, trim_value);
    due = results_checked + 1;
    #100 start = 1'b1;
    repeat (width) @(negedge clk);
    #100 start = 1'b0;
    wait_results(due);
  endtask

  task automatic expect_result(input logic [9:0] code_expected, input integer count_expected, input logic flag_expected);
    check(code === code_expected && decisions === count_expected[3:0] && mts === flag_expected,
          $sformatf("result %0d/%0d/%b, expected %0d/%0d/%b", code, decisions, mts, code_expected,
                    count_expected, flag_expected));
  endtask

  // Sensor difference whose residue at a trial code is aim, by bisection
  // The residue rises with the difference, because a larger sensor_p raises sense_p.
  task automatic place(input logic [9:0] target, input real aim, output real difference, output logic placed);
    real low, high, middle;
    low = -3.0;
    high = 3.0;
    set_inputs(low, 0);
    placed = analog.residue_v(target) < aim;
    set_inputs(high, 0);
    placed &= analog.residue_v(target) > aim;
    for (int step = 0; step < 48 && placed; step++) begin
      middle = (low + high) / 2.0;
      set_inputs(middle, 0);
      if (analog.residue_v(target) > aim) high = middle;
      else low = middle;
    end
    difference = (low + high) / 2.0;
    set_inputs(difference, 0);
    placed &= in_window(analog.residue_v(target));
  endtask

  // Directed cases
  task automatic zero_input();
    real residue;
    case_name = "zero input";
    set_inputs(0.0, 0);
    residue = analog.residue_v(MID_CODE);
    convert(0.0, 0, 1);
    if (noiseless && in_window(residue)) expect_result(MID_CODE, 1, 1'b1);
    else if (noiseless) $display("note: at 0 pF the residue at code 512 is %g V, outside the window", residue);
  endtask

  // An input flagged at a chosen trial code must also lie outside the window at every earlier
  // trial code. With a window near 1 LSB wide that fails at the window centre for bit 0, so
  // other aims across the window are tried before the case counts as a miss.
  task automatic flag_at_each_bit();
    localparam logic [9:0] PATTERN = 10'b10_1101_0110;
    logic [9:0] prefix, target, code_predicted;
    real        aim, difference, below, above;
    integer     count_predicted;
    logic       placed, flag_predicted;
    below = analog.flag_below_v;
    above = analog.flag_above_v;
    for (int pass = 0; pass < 2; pass++) begin
      prefix = pass == 0 ? PATTERN : ~PATTERN;
      for (int bit_index = 9; bit_index >= 0; bit_index--) begin
        target = (prefix & ~((10'd2 << bit_index) - 10'd1)) | (10'd1 << bit_index);
        case_name = $sformatf("flag at bit %0d, code %0d", bit_index, target);
        placed = 1'b0;
        for (int attempt = 0; attempt < 8 && !placed; attempt++) begin
          if (attempt > 0) aim = -below + (above + below) * attempt / 8.0;
          else if (pass == 0) aim = (above - below) / 2.0;
          else if (bit_index % 2 == 0) aim = 0.9 * above;
          else aim = -0.9 * below;
          place(target, aim, difference, placed);
          predict(code_predicted, count_predicted, flag_predicted);
          placed &= code_predicted == target && count_predicted == 10 - bit_index && flag_predicted;
        end
        check(placed, $sformatf("no sensor difference within +-3 pF flags code %0d alone", target));
        if (placed) begin
          convert(difference, 0, 1);
          if (noiseless) expect_result(target, 10 - bit_index, 1'b1);
        end
      end
    end
  endtask

  // start pulses inside a conversion, the last one over the edge that ends cycle 11
  task automatic start_during_conversion(input real difference);
    integer due, started, waited;
    case_name = $sformatf("start during a conversion, %.4f pF", difference);
    @(negedge clk);
    set_inputs(difference, 0);
    due = results_checked + 1;
    started = conversions + 1;
    #100 start = 1'b1;
    @(negedge clk) #100 start = 1'b0;
    repeat (3) @(negedge clk);
    #100 start = 1'b1;
    @(negedge clk) #100 start = 1'b0;
    repeat (2) @(negedge clk);
    #100 start = 1'b1;
    repeat (3) @(negedge clk);
    #100 start = 1'b0;
    waited = 0;
    while (!(converting && cycle == 11) && waited < RESULT_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    #100 start = 1'b1;
    @(posedge clk) #100 start = 1'b0;
    wait_results(due);
    check(!converting && done === 1'b1, "a start inside the conversion began another one");
    repeat (3) @(posedge clk);
    check(!converting && done === 1'b1 && conversions == started, "done fell or a conversion began after the result");
  endtask

  task automatic drop_reset(input integer at_cycle, input logic low_half, input real difference);
    case_name = $sformatf("rst_n low in cycle %0d, %s half", at_cycle, low_half ? "low" : "high");
    @(negedge clk);
    set_inputs(difference, 0);
    #100 start = 1'b1;
    @(posedge clk);
    if (at_cycle == 0 && !low_half) begin
      #300;
    end else begin
      @(negedge clk) #100 start = 1'b0;
      if (at_cycle == 0) begin
        #100;
      end else begin
        repeat (at_cycle) @(posedge clk);
        if (low_half) @(negedge clk);
        #300;
      end
    end
    start = 1'b0;
    reset_drop_time = $realtime;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #100 rst_n = 1'b1;

    case_name = $sformatf("conversion after rst_n low in cycle %0d", at_cycle);
    convert(uniform(-1.0, 1.0), 0, 1);
  endtask

  task automatic back_to_back(input integer count);
    integer due;
    case_name = $sformatf("%0d back-to-back conversions, start held", count);
    @(negedge clk);
    set_inputs(uniform(-1.2, 1.2), 0);
    due = results_checked + 1;
    #100 start = 1'b1;
    for (int index = 0; index < count; index++) begin
      wait_results(due);
      due++;
      if (index < count - 1) begin
        #100 set_inputs(uniform(-1.2, 1.2), 0);
        if (index == count - 2) start = 1'b0;
      end
    end

    // start raised in the low half of cycle 12, while done is high
    case_name = "start in cycle 12";
    @(negedge clk);
    set_inputs(uniform(-1.2, 1.2), 0);
    due = results_checked + 1;
    #100 start = 1'b1;
    @(negedge clk) #100 start = 1'b0;
    for (int waited = 0; !finished && waited < RESULT_CYCLES; waited++) @(negedge clk);
    set_inputs(uniform(-1.2, 1.2), 0);
    #100 start = 1'b1;
    @(negedge clk) #100 start = 1'b0;
    wait_results(due + 1);
  endtask

  // A large result, then a small input with start held, so the second conversion is taken at
  // the edge after the first one ends. A trial register left at the last result would try the
  // second input from there, and it has to start at mid code.
  task automatic large_then_small(input real first_pf, input real second_pf);
    integer     due;
    logic [9:0] first_code, code_predicted;
    integer     count_predicted;
    logic       flag_predicted;
    case_name = $sformatf("large then small, %.2f then %.2f pF", first_pf, second_pf);
    @(negedge clk);
    set_inputs(first_pf, 0);
    due = results_checked + 1;
    #100 start = 1'b1;
    wait_results(due);
    first_code = code;
    check(first_code >= 10'd900, $sformatf("first result %0d, expected above 900", first_code));

    #100 set_inputs(second_pf, 0);
    start = 1'b0;
    predict(code_predicted, count_predicted, flag_predicted);
    @(posedge latch) #1;
    check(dac === MID_CODE, $sformatf("second conversion tries %0d first, after a result of %0d", dac, first_code));
    wait_results(due + 1);
    // noise can move a flag by a few bits, so the noisy run takes 16 codes either side
    if (noiseless) expect_result(code_predicted, count_predicted, flag_predicted);
    else check(code <= code_predicted + 10'd16 && code + 10'd16 >= code_predicted,
               $sformatf("second result %0d, the model alone gives %0d", code, code_predicted));
  endtask

  task automatic random_conversions(input integer count);
    real    difference;
    integer trim_value, width;
    for (int index = 0; index < count; index++) begin
      difference = uniform(-1.3, 1.3);
      trim_value = $dist_uniform(stimulus_seed, 0, 3) == 0 ? $dist_uniform(stimulus_seed, -60, 60) : 0;
      width = $dist_uniform(stimulus_seed, 1, 3);
      case_name = $sformatf("random %0d, %.4f pF, trim %0d", index, difference, trim_value);
      repeat ($dist_uniform(stimulus_seed, 0, 2)) @(negedge clk);
      convert(difference, trim_value, width);
    end
  endtask

  initial begin
    noiseless = $test$plusargs("noiseless");
    void'($value$plusargs("stimulus_seed=%d", stimulus_seed));

    // wait for the model's parameters, then hold reset for two cycles
    #1;
    avdd = analog.fit_avdd_v;
    monitoring = 1'b1;
    reset_drop_time = $realtime;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #100 rst_n = 1'b1;
    $display("%0s run, avdd %.3f V, window -%g to +%g V", noiseless ? "noiseless" : "noisy", avdd,
             analog.flag_below_v, analog.flag_above_v);

    zero_input();
    flag_at_each_bit();

    case_name = "ends of the range";
    convert(-2.0, 0, 1);
    convert(2.0, 0, 1);

    start_during_conversion(0.37);
    start_during_conversion(0.0);

    drop_reset(0, 1'b0, 0.5);
    drop_reset(0, 1'b1, 0.5);
    drop_reset(1, 1'b1, -0.3);
    drop_reset(4, 1'b1, 0.8);
    drop_reset(4, 1'b0, 0.8);
    drop_reset(7, 1'b1, 0.0);
    drop_reset(11, 1'b1, -0.6);
    drop_reset(12, 1'b0, 0.2);

    back_to_back(4);
    large_then_small(1.0, 0.21);
    large_then_small(0.95, -0.4);

    random_conversions(RANDOM_CONVERSIONS);

    repeat (2) @(negedge clk);
    $display("conversions = %0d", conversions);
    $display("flagged = %0d", flagged);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
