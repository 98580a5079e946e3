// Sequencer with one input and one output vector for ngspice d_cosim.

module sequencer_cosim (
    input  logic [2:0] din,  // {rst_n, en, clk}
    output logic [2:0] dout  // {ready, clamp, bias_on}
);

  sequencer sequencer (
      .clk    (din[0]),
      .en     (din[1]),
      .rst_n  (din[2]),
      .bias_on(dout[0]),
      .clamp  (dout[1]),
      .ready  (dout[2])
  );

endmodule
