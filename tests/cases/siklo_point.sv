// Model parameters at one temperature and supply, and the differential output for a DC step.

`timescale 1ns / 1ps

module siklo_point #(
    parameter PARAMETERS = "",
    parameter real TEMPERATURE = 27.0,  // degrees C
    parameter real SUPPLY = 1.8  // V
);

  real inp = 50e-6, inn = 50e-6, iref = 10e-6;
  real vdd = SUPPLY, vss = 0.0;
  real outp, outn, idd;
  logic en = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic [2:0] trim = 3'd3;
  logic ready;

  siklo #(
      .PARAMETERS (PARAMETERS),
      .TEMPERATURE(TEMPERATURE)
  ) dut (
      .*
  );

  always #31.25 clk = ~clk;

  initial begin
    #200 rst_n = 1'b1;
    #1300 en = 1'b1;
    #4000;
    $display("ready = %b", ready);
    $display("gfb = %.15e", dut.gfb);
    $display("g1 = %.15e", dut.g1);
    inp = 52.5e-6;
    inn = 47.5e-6;
    #8000.25;
    $display("vd = %.9e", outp - outn);
    $finish;
  end

endmodule
