// apus_ctl: reset synchroniser and run gate of apus-sampler (the architecture, Logic).
//
// RSTB (active low, asynchronous) clears both flops at once, so RUN falls with reset, whatever FC
// does. RSTB low is the stop (the architecture, Leaf blocks): an abort, so the last phase may be cut
// short, which is harmless since the outputs are not used while stopped. After RSTB rises, the
// first flop takes a constant 1 on the next rising edge of FC and the second passes it on one FC
// period later: RUN rises on the second rising edge of FC after the release. The first flop may
// resolve late when RSTB rises close to an FC edge; the second gives it a whole FC period (2.5 ns at
// 400 MHz) to settle, so RUN itself changes only just after an FC edge and never carries a runt
// pulse. FC rises as the divider of the phase generator enters the state of window 0, so RUN starts
// the phases with L0 on a whole carrier period.
//
// Same function as the hand-written netlist of kit cells (two sg13g2_dfrbp_1 and a tie-high).
module apus_ctl (
    input  logic fc,    // carrier clock from the phase generator's divider, up to 400 MHz
    input  logic rstb,  // reset pin, active low, asynchronous to fc
    output logic run    // phases enabled; high from the second fc edge after release
);

  logic sync1;  // first stage: may go metastable when rstb rises near an fc edge

  always_ff @(posedge fc or negedge rstb) begin
    if (!rstb) begin
      sync1 <= 1'b0;
      run   <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run   <= sync1;
    end
  end

endmodule
