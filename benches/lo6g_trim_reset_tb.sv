`timescale 1ps / 1fs

module lo6g_trim_reset_tb;

  localparam real CLOCK_PS = 20000.0;
  localparam real DIV_CLOCK_PS = 2666.667;
  localparam int RELEASED_CYCLES = 100;

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic running_div_clk = 1'b0;

  logic [5:0] idle_code, running_code;
  logic idle_done, idle_busy, idle_error;
  logic running_done, running_busy, running_error;

  // div_clk held low
  lo6g_trim idle (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .div_clk(1'b0),
      .code(idle_code),
      .done(idle_done),
      .busy(idle_busy),
      .error(idle_error)
  );

  // div_clk at 375 MHz
  lo6g_trim running (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .div_clk(running_div_clk),
      .code(running_code),
      .done(running_done),
      .busy(running_busy),
      .error(running_error)
  );

  always #(CLOCK_PS / 2) if (clock_running) clk = ~clk;
  always #(DIV_CLOCK_PS / 2) running_div_clk = ~running_div_clk;

  // outputs of each copy found unknown at any check: code, done, busy, error
  bit [3:0] idle_unknown = '0, running_unknown = '0;

  task automatic check(input string when);
    bit [3:0] idle_now, running_now;
    idle_now = {$isunknown(idle_code), $isunknown(idle_done), $isunknown(idle_busy), $isunknown(idle_error)};
    running_now = {$isunknown(running_code), $isunknown(running_done), $isunknown(running_busy),
                   $isunknown(running_error)};
    if (idle_now || running_now)
      $display("unknown %s: div_clk idle code %b done %b busy %b error %b, %s", when, idle_code, idle_done,
               idle_busy, idle_error, $sformatf("div_clk running code %b done %b busy %b error %b", running_code,
                                                running_done, running_busy, running_error));
    idle_unknown |= idle_now;
    running_unknown |= running_now;
  endtask

  initial begin
    // reset asserted with clk stopped
    #100000;
    rst_n = 1'b0;
    #1000;
    check("in reset, clk stopped");
    clock_running = 1'b1;
    repeat (8) @(negedge clk);
    check("in reset, clk running");
    // released away from a clk edge
    #3000;
    rst_n = 1'b1;
    for (int cycle = 0; cycle < RELEASED_CYCLES; cycle++) begin
      @(negedge clk);
      check($sformatf("%0d cycles after reset", cycle + 1));
    end
    $display("unknown_outputs = %0d", $countones(idle_unknown) + $countones(running_unknown));
    $finish;
  end

endmodule
