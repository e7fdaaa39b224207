`timescale 1ps / 1fs

// A bench whose cycle limit ends the run.
module lo6g_trim_tb;

  initial begin
    #100000;
    $fatal(1, "time-out: the bench ran 5 reference cycles");
  end

endmodule
