// Wake-up sequencer that biases the filter, releases its clamp and asserts ready.

module sequencer (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    output logic bias_on,
    output logic clamp,
    output logic ready
);

  localparam int BiasCycles = 16;
  localparam int SettleCycles = 40;

  logic       gated_clock;
  logic       reset_n;
  logic       sync_first;
  logic [5:0] count;

  // CLOCK GATE AND RESET

  // A plain AND gate is enough because EN is glitch-free and EN low holds every flop in reset.
  // A runt edge as EN rises can change only the first synchroniser stage, the one flop whose D
  // then differs from its reset value.
  sky130_fd_sc_hd__and2_1 clock_gate (
      .A(clk),
      .B(en),
      .X(gated_clock)
  );

  assign reset_n = en & rst_n;

  // RESET SYNCHRONISER

  // The second stage is BIAS_ON itself, because the bias is on in every state but OFF.
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) begin
      sync_first <= 1'b0;
      bias_on    <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      bias_on    <= sync_first;
    end
  end

  // BIAS, SETTLE AND READY

  // The output flops hold the state. OFF has bias_on low, BIAS has clamp high, SETTLE has
  // neither clamp nor ready, and READY has ready. The count stops in READY, so nothing but
  // the clock pins toggles during a burst.
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
      clamp <= 1'b1;
      ready <= 1'b0;
    end else if (bias_on && !ready) begin
      count <= count + 1'b1;
      if (count == 6'(BiasCycles - 1)) clamp <= 1'b0;
      if (count == 6'(BiasCycles + SettleCycles - 1)) ready <= 1'b1;
    end
  end

endmodule
