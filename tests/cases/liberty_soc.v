// SoC-side wrapper of the SIKLO macro for timing its Liberty view.

module liberty_soc (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en_request,
    input  wire [2:0] trim,
    output wire       ready_sync
);

  wire en;
  wire ready;

  sky130_fd_sc_hd__dfrtp_1 en_flop (
      .CLK(clk),
      .D(en_request),
      .RESET_B(rst_n),
      .Q(en)
  );

  siklo_macro macro (
      .TRIM0(trim[0]),
      .TRIM1(trim[1]),
      .TRIM2(trim[2]),
      .EN(en),
      .CLK(clk),
      .RST_N(rst_n),
      .READY(ready)
  );

  sky130_fd_sc_hd__dfrtp_1 ready_flop (
      .CLK(clk),
      .D(ready),
      .RESET_B(rst_n),
      .Q(ready_sync)
  );

endmodule
