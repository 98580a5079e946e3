// Step response of the model at every trim code, for its frequency response.

`timescale 1ns / 1ps

module model_response #(
    parameter PARAMETERS = "",
    parameter PREFIX = "response",
    parameter real STEP_AMPS = 5e-6,  // differential step on top of the 50 uA common mode
    parameter int SAMPLES = 16000,  // 8 us at the model's 0.5 ns step
    parameter real SETTLE = 8000.0  // ns at each code before its step
);

  real inp = 50e-6, inn = 50e-6, iref = 10e-6;
  real outp, outn;
  logic en = 1'b1, clk = 1'b0, rst_n = 1'b1;
  logic [2:0] trim = 3'd3;
  logic ready;
  int file;

  siklo #(.PARAMETERS(PARAMETERS)) dut (.*);

  always #31.25 clk = ~clk;

  // RST_N gets an edge with EN high, because a reset level that is already low at time zero
  // resets no flop.
  initial begin
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #5000;
    if (ready !== 1'b1) $fatal(1, "model_response: READY did not rise within 5 us of reset");

    // Samples fall midway between the model's steps, so each one reads a settled step.
    #0.25;
    for (int code = 0; code < 8; code++) begin
      trim = code;
      #(SETTLE);
      file = $fopen($sformatf("%s_code%0d.txt", PREFIX, code), "w");
      $fdisplay(file, "vd");
      $fdisplay(file, "%.12e", outp - outn);
      inp = 50e-6 + 0.5 * STEP_AMPS;
      inn = 50e-6 - 0.5 * STEP_AMPS;
      for (int n = 0; n < SAMPLES; n++) begin
        #0.5;
        $fdisplay(file, "%.12e", outp - outn);
      end
      $fclose(file);
      inp = 50e-6;
      inn = 50e-6;
    end
    $finish;
  end

endmodule
