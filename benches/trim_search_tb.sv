// One trim search of lo6g_trim on the frequency model at one corner, for the model bench
`timescale 1ps / 1fs

module trim_search_tb;

  localparam real REFERENCE_PERIOD_PS = 20000.0;
  localparam int CYCLE_LIMIT = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic enable = 1'b0;
  logic div_clk, done, busy, error;
  logic [5:0] code;
  int cycles;

  lo6g_model model (
      .enable (enable),
      .code   (code),
      .div_clk(div_clk)
  );

  lo6g_trim trim (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .div_clk(div_clk),
      .code   (code),
      .done   (done),
      .busy   (busy),
      .error  (error)
  );

  always #(REFERENCE_PERIOD_PS / 2) clk = ~clk;

  initial begin
    #1;
    for (int i = 0; i < 64; i++) $display("model_hz %0d %.6f", i, model.frequency(i));

    // enable 1 us (50 cycles) ahead of start
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    enable <= 1'b1;
    repeat (50) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    cycles = 1;
    while (!done) begin
      @(posedge clk);
      cycles++;
      if (cycles > CYCLE_LIMIT) $fatal(1, "no done after %0d reference cycles", CYCLE_LIMIT);
    end
    $display("code = %0d", code);
    $display("error = %0d", error);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
