// SoC-style start of the model: supply ramp under power-on reset, one burst at half-scale DC.

`timescale 1ns / 1ps

module siklo_tb;

  localparam real Period = 62.5;  // ns, 16 MHz
  localparam real EnableAt = 3000.0;  // ns

  real inp = 50e-6, inn = 50e-6, iref = 0.0;  // DAC at its common mode, reference off
  real vdd = 0.0, vss = 0.0;
  real outp, outn, idd;
  logic clk = 1'b0;
  logic rst_n = 1'b0;  // power-on reset from time zero
  logic en = 1'b0;
  logic [2:0] trim = 3'd3;
  logic ready;
  real ready_at = -1.0;

  siklo #(
      .PARAMETERS("model/parameters/tt.txt")
  ) macro (
      .inp  (inp),
      .inn  (inn),
      .iref (iref),
      .vdd  (vdd),
      .vss  (vss),
      .outp (outp),
      .outn (outn),
      .idd  (idd),
      .en   (en),
      .clk  (clk),
      .rst_n(rst_n),
      .trim (trim),
      .ready(ready)
  );

  always #(Period / 2) clk = ~clk;

  always @(posedge ready) if (ready_at < 0.0) ready_at = $realtime;

  // SUPPLY, RESET AND REFERENCE
  initial begin
    for (int step = 1; step <= 100; step++) #10 vdd = 1.8 * step / 100.0;
    #500 iref = 10e-6;
    #500 rst_n = 1'b1;
  end

  // BURST
  initial begin
    #(EnableAt - 1.0);
    $display("idd_off_ua = %.4f", idd * 1e6);
    $display("ready_before_en = %b", ready);
    #1.0;
    inp = 75e-6;
    inn = 25e-6;
    en = 1'b1;
    #600;
    $display("clamp_in_bias = %b", macro.clamp);
    $display("ready_in_bias = %b", ready);
    $display("idd_bias_ua = %.4f", idd * 1e6);
    #2000;
    $display("ready_in_settle = %b", ready);
    #3400;
    $display("ready_ns = %.3f", ready_at);
    $display("vd = %.6f", outp - outn);
    $display("vcm = %.6f", 0.5 * (outp + outn));
    $display("idd_active_ua = %.4f", idd * 1e6);
    en = 1'b0;
    inp = 50e-6;
    inn = 50e-6;
    #1000;
    $display("ready_after_en = %b", ready);
    $display("vd_off = %.6f", outp - outn);
    $finish;
  end

endmodule
