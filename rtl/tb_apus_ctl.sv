// Self-checking bench of apus_ctl against its reference model (Icarus -g2012 or Verilator). The same
// bench runs on the RTL (bench seq_rtl) and on the routed gate-level netlist with the kit's cell
// models (bench seq_flow, figure gl_failures).
//
// FC runs at 400 MHz, then at 100 MHz (the band's ends). RSTB is driven by directed sequences
// (power-up, a reset shorter than half an FC period, a release cut short after one edge, a long
// reset, a reset with FC stopped) and then by random resets of random length and position. RSTB
// moves at least 0.1 ns away from a rising FC edge: in RTL a tie has no meaning, and the netlist's
// second flop is what covers a release near an edge.
//
// Checks, each counted: RUN against the model just after every rising FC edge and just after every
// fall of RSTB; and every change of RUN must happen at a rising FC edge with RSTB high (rise), or
// at a rising FC edge or a fall of RSTB (fall): any other change is a runt or a glitch.
// Prints "failures = N"; the driver rejects a run with no checks.
`timescale 1ns / 1ps
module tb_apus_ctl;

  logic fc = 1'b0;
  logic rstb = 1'b0;
  logic run, run_ref;
  realtime half = 1.25;  // half an FC period, ns
  bit fc_on = 1'b1;
  int unsigned checks = 0, failures = 0;
  bit checking = 1'b0;  // from the first assertion of RSTB on
  realtime t_fc_rise = -1.0, t_rstb_fall = -1.0;

  apus_ctl dut (.fc(fc), .rstb(rstb), .run(run));
  apus_ctl_model ref_model (.fc(fc), .rstb(rstb), .run(run_ref));

  always begin
    #(half);
    if (fc_on) fc = ~fc;
  end

  task automatic check(input string where);
    checks++;
    if (run !== run_ref) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %s at %0.3f ns: run=%b model=%b rstb=%b", where, $realtime, run, run_ref, rstb);
    end
  endtask

  always @(posedge fc) begin
    t_fc_rise = $realtime;
    if (checking) begin
      #0.05;
      check("after FC edge");
    end
  end

  always @(negedge rstb) begin
    t_rstb_fall = $realtime;
    checking = 1'b1;
    #0.05;
    check("after RSTB fall");
  end

  // no runt: RUN moves only at a rising FC edge (and rises only with RSTB high) or at a fall of RSTB
  always @(run) begin
    if (checking) begin
      checks++;
      if (!((run === 1'b1 && $realtime == t_fc_rise && rstb === 1'b1) ||
            (run === 1'b0 && ($realtime == t_fc_rise || $realtime == t_rstb_fall)))) begin
        failures++;
        if (failures <= 10) $display("FAIL runt: run=%b at %0.3f ns off an edge", run, $realtime);
      end
    end
  end

  // move RSTB to v at a point off the rising FC edges: frac of the way through the high (hi = 1)
  // or low half that follows the next FC edge of that kind
  task automatic set_rstb(input logic v, input bit hi, input real frac);
    if (hi) @(posedge fc);
    else @(negedge fc);
    #(0.1 + frac * (half - 0.2));
    rstb = v;
  endtask

  task automatic wait_edges(input int n);
    repeat (n) @(posedge fc);
  endtask

  task automatic directed();
    // power-up: RSTB low from time 0, released in the low half
    wait_edges(3);
    checking = 1'b1;
    set_rstb(1'b1, 1'b0, 0.5);
    wait_edges(6);
    // reset shorter than half a period, inside the low half: no FC edge sees it
    set_rstb(1'b0, 1'b0, 0.1);
    #(0.3) rstb = 1'b1;
    wait_edges(5);
    // release cut short after one edge: RUN must stay low throughout
    set_rstb(1'b0, 1'b1, 0.5);
    wait_edges(2);
    set_rstb(1'b1, 1'b1, 0.9);
    wait_edges(1);
    set_rstb(1'b0, 1'b0, 0.2);
    wait_edges(4);
    set_rstb(1'b1, 1'b1, 0.1);
    wait_edges(8);
    // long reset
    set_rstb(1'b0, 1'b1, 0.3);
    wait_edges(40);
    set_rstb(1'b1, 1'b0, 0.7);
    wait_edges(6);
    // reset with FC stopped: RUN must fall with no clock, and rise two edges after restart
    @(negedge fc);
    fc_on = 1'b0;
    #(3.0) rstb = 1'b0;
    #(0.05) check("reset with FC stopped");
    #(2.0) rstb = 1'b1;
    #(4.0) check("release with FC stopped");
    fc_on = 1'b1;
    wait_edges(6);
  endtask

  integer seed = 20240611;  // fixed seed; $urandom(seed) steps it

  function automatic int unsigned pick(input int unsigned top);  // 0 .. top
    return $urandom(seed) % (top + 1);
  endfunction

  task automatic random_resets(input int n);
    repeat (n) begin
      set_rstb(1'b0, pick(1), pick(1000) / 1000.0);
      wait_edges(pick(3));
      set_rstb(1'b1, pick(1), pick(1000) / 1000.0);
      wait_edges(pick(6));
    end
  endtask

  initial begin
    directed();
    random_resets(1500);
    half = 5.0;  // 100 MHz
    directed();
    random_resets(500);
    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
