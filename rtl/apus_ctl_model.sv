// Reference model of apus_ctl for its benches (not synthesised).
//
// Written from the definition rather than from the flops: RUN is high once FC has risen twice
// since RSTB was last released, and low whenever RSTB is low, at once and with no clock.
module apus_ctl_model (
    input  logic fc,
    input  logic rstb,
    output logic run
);

  int unsigned edges_since_release = 0;  // rising FC edges seen with RSTB high, saturating at 2

  always @(posedge fc or negedge rstb) begin
    if (!rstb) edges_since_release = 0;
    else if (edges_since_release < 2) edges_since_release = edges_since_release + 1;
  end

  assign run = (edges_since_release >= 2);

endmodule
