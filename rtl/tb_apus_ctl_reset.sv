// Reset test of apus_ctl in Icarus: counts samples of RUN that are unknown (x or z) once reset has
// been applied. The flops start unknown at power-up, as in silicon; the test first proves that it
// can see an unknown, then samples RUN during reset (with FC stopped, then running) and after the
// release, every half FC period. Prints "unknowns = N".
`timescale 1ns / 1ps
module tb_apus_ctl_reset;

  logic fc = 1'b0;
  logic rstb = 1'b1;
  logic run;
  logic never_driven;  // stays x: the probe must report it
  int unsigned samples = 0, unknowns = 0;

  apus_ctl dut (.fc(fc), .rstb(rstb), .run(run));

  function automatic bit unknown(input logic v);
    return (v === 1'bx) || (v === 1'bz);
  endfunction

  task automatic sample(input string where);
    samples++;
    if (unknown(run)) begin
      unknowns++;
      if (unknowns <= 10) $display("UNKNOWN %s at %0.3f ns: run=%b", where, $realtime, run);
    end
  endtask

  task automatic clock(input int n);
    repeat (n) begin
      #1.25 fc = 1'b1;
      #0.05 sample("after FC rise");
      #1.20 fc = 1'b0;
      #0.05 sample("after FC fall");
    end
  endtask

  initial begin
    if (!unknown(never_driven)) begin
      $display("ERROR: the unknown probe cannot see x");
      $fatal(1);
    end
    // power-up, no reset yet: RUN is whatever the flops hold
    #1.0;
    $display("before reset: run=%b", run);
    // reset with FC stopped
    rstb = 1'b0;
    #0.05 sample("reset asserted, FC stopped");
    #2.0 sample("reset held, FC stopped");
    // FC running under reset, then release in the low half and run
    clock(4);
    #0.6 rstb = 1'b1;
    #0.05 sample("reset released");
    clock(12);
    $display("samples: %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
