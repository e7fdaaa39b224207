`timescale 1ps / 1fs

module lo6g_trim_tb;

  localparam real CLOCK_PS = 20000.0;
  localparam real TARGET_HZ = 6.0e9;
  // one count of the 512-cycle window
  localparam real COUNT_HZ = 1.5625e6;
  localparam int TARGET_COUNT = 3840;
  localparam int SETTLE_CYCLES = 64;
  localparam int WINDOW_CYCLES = 512;
  localparam int LONGEST_CYCLES = 4075;
  localparam int TIMEOUT_CYCLES = 1088;
  localparam int WAIT_CYCLES = 2 * LONGEST_CYCLES;
  localparam int RUN_CYCLES = 100000;
  // enable leads start by 1 us
  localparam int ENABLE_CYCLES = 50;

  typedef enum logic [1:0] {
    MODEL,
    HELD_LOW,
    HELD_HIGH,
    LOCKED
  } source_type;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic enable = 1'b0;
  source_type source = MODEL;
  logic model_div_clk, locked_div_clk = 1'b0, div_clk;
  logic [5:0] code;
  logic done, busy, error;

  lo6g_model model (
      .enable(enable),
      .code(code),
      .div_clk(model_div_clk)
  );

  lo6g_trim dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .div_clk(div_clk),
      .code(code),
      .done(done),
      .busy(busy),
      .error(error)
  );

  always #(CLOCK_PS / 2) clk = ~clk;

  always_comb begin
    case (source)
      MODEL: div_clk = model_div_clk;
      HELD_LOW: div_clk = 1'b0;
      HELD_HIGH: div_clk = 1'b1;
      default: div_clk = locked_div_clk;
    endcase
  end

  // Locked source: exactly 3840 + offset + 12 (32 - code) rising edges in any 512 reference
  // cycles, spread by an accumulator and placed inside each cycle, clear of the clk edges.
  int locked_offset = 0;
  int locked_phase = 0;

  always @(posedge clk) begin
    int edges;
    if (source == LOCKED) begin
      locked_phase += TARGET_COUNT + locked_offset + 12 * (32 - int'(code));
      edges = locked_phase / 512;
      locked_phase %= 512;
      for (int index = 0; index < edges; index++) begin
        #(index == 0 ? 400 : 1200) locked_div_clk = 1'b1;
        #800 locked_div_clk = 1'b0;
      end
    end
  end

  // Watchdog
  int cycles_run = 0;

  always @(posedge clk) begin
    cycles_run++;
    if (cycles_run > RUN_CYCLES) $fatal(1, "time-out: the bench ran %0d reference cycles", RUN_CYCLES);
  end

  // Checks

  int failures = 0;
  string case_name;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  function automatic real offset_hz(input int trial);
    return model.frequency(trial) - TARGET_HZ;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int nearest_code();
    int best = 0;
    for (int trial = 1; trial < 64; trial++)
      if (magnitude(offset_hz(trial)) < magnitude(offset_hz(best))) best = trial;
    return best;
  endfunction

  // Sets cs0 so that the model's frequency at one code is the given one.
  task automatic set_frequency(input int trial, input real frequency);
    real low = model.cs0 - 300e-15;
    real high = model.cs0 + 300e-15;
    model.cs0 = low;
    check(model.frequency(trial) > frequency, "the bisection's lower cs0 gives too low a frequency");
    model.cs0 = high;
    check(model.frequency(trial) < frequency, "the bisection's upper cs0 gives too high a frequency");
    for (int iteration = 0; iteration < 60; iteration++) begin
      model.cs0 = (low + high) / 2.0;
      if (model.frequency(trial) > frequency) low = model.cs0;
      else high = model.cs0;
    end
  endtask

  task automatic reset_dut();
    @(negedge clk) rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  // One search, with the cycles from the edge that takes start to the edge that sets done, and
  // each code shown while busy. Another start may be pulsed midway, and div_clk may stop.
  int search_cycles;
  bit search_ended;
  int trials[$];

  task automatic search(input int again_at = 0, input bit with_enable = 1'b0, input int stop_at = 0);
    bit busy_held = 1'b1;
    trials.delete();
    @(negedge clk);
    start = 1'b1;
    if (with_enable) enable = 1'b1;
    @(negedge clk);
    start = 1'b0;
    search_cycles = 0;
    trials.push_back(code);
    while (!done && search_cycles < WAIT_CYCLES) begin
      busy_held &= busy === 1'b1;
      if (code != trials[$]) trials.push_back(code);
      @(negedge clk);
      search_cycles++;
      if (search_cycles == again_at) start = 1'b1;
      else start = 1'b0;
      if (search_cycles == stop_at) source = HELD_LOW;
    end
    search_ended = done === 1'b1;
    check(search_ended, $sformatf("no done within %0d cycles", WAIT_CYCLES));
    check(busy_held, "busy fell before done");
    check(busy === 1'b0, "busy is high after done");
  endtask

  function automatic string trial_list();
    string text = "";
    foreach (trials[index]) text = {text, index ? " " : "", $sformatf("%0d", trials[index])};
    return text;
  endfunction

  task automatic report_search();
    $display("%s: code %0d at %.4f GHz, %+.3f MHz, nearest code %0d at %+.3f MHz, error %0b, %0d cycles, trials %s",
             case_name, code, model.frequency(code) / 1e9, offset_hz(code) / 1e6, nearest_code(),
             offset_hz(nearest_code()) / 1e6, error, search_cycles, trial_list());
  endtask

  task automatic check_nearest();
    check(magnitude(offset_hz(code)) <= magnitude(offset_hz(nearest_code())) + COUNT_HZ,
          $sformatf("code %0d is %.3f MHz off, the nearest code %0d %.3f MHz", code, offset_hz(code) / 1e6,
                    nearest_code(), offset_hz(nearest_code()) / 1e6));
  endtask

  task automatic check_found();
    check(error === 1'b0, "error is set");
    check(search_cycles <= LONGEST_CYCLES,
          $sformatf("the search took %0d cycles, more than %0d", search_cycles, LONGEST_CYCLES));
    check_nearest();
  endtask

  // Cases

  real cs0_fitted, startup_fitted;
  int first_code, first_cycles;

  task automatic corner_search();
    case_name = "corner";
    enable = 1'b1;
    repeat (ENABLE_CYCLES) @(negedge clk);
    search();
    report_search();
    check_found();
    first_code = code;
    first_cycles = search_cycles;
  endtask

  task automatic start_while_busy();
    case_name = "start_while_busy";
    search(1000);
    report_search();
    check_found();
    check(code == first_code && search_cycles == first_cycles,
          $sformatf("code %0d in %0d cycles, where the plain search gave code %0d in %0d cycles", code,
                    search_cycles, first_code, first_cycles));
  endtask

  task automatic idle(input source_type held, input string name);
    case_name = name;
    reset_dut();
    source = held;
    search();
    $display("%s: done %0b, error %0b, code %0d, %0d cycles", case_name, done, error, code, search_cycles);
    check(error === 1'b1, "error is not set");
    check(search_cycles <= TIMEOUT_CYCLES,
          $sformatf("done came after %0d cycles, later than the time-out of %0d", search_cycles, TIMEOUT_CYCLES));
    source = MODEL;
  endtask

  task automatic stalled_handshake();
    case_name = "stalled_handshake";
    reset_dut();
    // div_clk stops after the first acknowledge rises and before it falls
    search(0, 1'b0, SETTLE_CYCLES + WINDOW_CYCLES + 1);
    $display("%s: done %0b, error %0b, code %0d, %0d cycles", case_name, done, error, code, search_cycles);
    check(error === 1'b1, "error is not set");
    check(search_cycles <= TIMEOUT_CYCLES,
          $sformatf("done came after %0d cycles, later than the time-out of %0d", search_cycles, TIMEOUT_CYCLES));
    search();
    $display("%s again: done %0b, error %0b, code %0d, %0d cycles", case_name, done, error, code, search_cycles);
    check(error === 1'b1, "error is not set on a start with the acknowledge still high");
    check(search_cycles <= SETTLE_CYCLES,
          $sformatf("with the acknowledge still high done came after %0d cycles, later than the settle",
                    search_cycles));
    source = MODEL;
  endtask

  task automatic late_start();
    case_name = "late_start";
    enable = 1'b0;
    reset_dut();
    // let the model see enable low before the start-up delay is set
    repeat (2) @(negedge clk);
    set_frequency(32, 6.025e9);
    // as long a start-up as the 1 us by which enable must lead start
    model.startup_ns = 1000.0;
    search(0, 1'b1);
    report_search();
    check_found();
    check(trials.size() >= 2 && trials[1] == 48, $sformatf("the MSB was dropped, trials %s", trial_list()));
    check(trials.size() >= 6 && trials[5] == 33, $sformatf("the SAR did not end at 33, trials %s", trial_list()));
    model.startup_ns = startup_fitted;
    model.cs0 = cs0_fitted;
  endtask

  task automatic reset_in_window();
    case_name = "reset_in_window";
    reset_dut();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    // the middle of the first window
    repeat (SETTLE_CYCLES + WINDOW_CYCLES / 2) @(negedge clk);
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    check(busy === 1'b0 && done === 1'b0 && error === 1'b0 && code === 6'd32,
          $sformatf("outputs in reset are busy %b, done %b, error %b, code %b", busy, done, error, code));
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    search();
    report_search();
    check_found();
  endtask

  task automatic outside(input int trial, input real frequency, input string name);
    case_name = name;
    reset_dut();
    set_frequency(trial, frequency);
    check(magnitude(offset_hz(trial)) > magnitude(model.frequency(62) - model.frequency(63))
          && magnitude(offset_hz(trial)) > magnitude(model.frequency(0) - model.frequency(1)),
          "the target is not outside the range by more than a step");
    search();
    report_search();
    check(error === 1'b1, "error is not set");
    check(code == trial, $sformatf("code %0d, expected %0d", code, trial));
    model.cs0 = cs0_fitted;
  endtask

  // The count at code 32 is 3840 + offset, and 12 counts a code away from it.
  task automatic locked(input int offset, input int second_trial, input int expected, input string name);
    case_name = name;
    reset_dut();
    source = LOCKED;
    locked_offset = offset;
    search();
    $display("%s: code %0d, error %0b, %0d cycles, trials %s", case_name, code, error, search_cycles, trial_list());
    check(error === 1'b0, "error is set");
    check(trials.size() >= 2 && trials[0] == 32 && trials[1] == second_trial,
          $sformatf("a count of %0d at code 32 gave the second trial %0d, expected %0d, trials %s",
                    TARGET_COUNT + offset, trials.size() >= 2 ? trials[1] : -1, second_trial, trial_list()));
    check(code == expected, $sformatf("code %0d, expected %0d", code, expected));
    source = MODEL;
  endtask

  initial begin
    string cases;
    if (!$value$plusargs("lo6g_cases=%s", cases)) cases = "all";
    if (cases != "all" && cases != "search") $fatal(1, "+lo6g_cases=%s is neither all nor search", cases);
    #1;
    cs0_fitted = model.cs0;
    startup_fitted = model.startup_ns;
    reset_dut();
    corner_search();
    if (cases == "all") begin
      start_while_busy();
      idle(HELD_LOW, "idle_low");
      idle(HELD_HIGH, "idle_high");
      stalled_handshake();
      late_start();
      reset_in_window();
      outside(63, TARGET_HZ + 40e6, "above_range");
      outside(0, TARGET_HZ - 40e6, "below_range");
      locked(0, 16, 32, "exact_target");
      locked(1, 48, 32, "one_above_target");
      // 3846 at code 31 and 3834 at code 32, six counts either side
      locked(-6, 16, 31, "tie");
      // 8 counts beyond the last code, less than its 12-count step
      locked(380, 48, 63, "near_above_range");
      locked(-392, 16, 0, "near_below_range");
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
