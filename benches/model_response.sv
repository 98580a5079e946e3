// Step response of the model at every trim code, for its frequency response.

`timescale 1ns / 1ps

module model_response #(
    parameter PARAMETERS = "",
    parameter PREFIX = "response",
    parameter real TEMPERATURE = 27.0,  // degrees C
    parameter real SUPPLY = 1.8,  // V
    parameter real STEP_AMPS = 5e-6,  // differential step on top of the 50 uA common mode
    parameter int SAMPLES = 16000,  // 8 us at the model's 0.5 ns step
    parameter real SETTLE = 8000.0  // ns after READY at each code before its step
);

  localparam int ReadyLimit = 10000;  // steps of 0.5 ns from EN

  real inp = 50e-6, inn = 50e-6, iref = 10e-6;
  real vdd = SUPPLY, vss = 0.0;
  real outp, outn, idd;
  logic en = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic [2:0] trim = 3'd0;
  logic ready;
  int file;

  siklo #(
      .PARAMETERS (PARAMETERS),
      .TEMPERATURE(TEMPERATURE)
  ) dut (
      .*
  );

  always #31.25 clk = ~clk;

  // Each code gets its own burst, because TRIM is set while EN is low.
  initial begin
    #100 rst_n = 1'b1;
    for (int code = 0; code < 8; code++) begin
      #100 trim = 3'(code);
      #100 en = 1'b1;
      for (int waited = 0; waited < ReadyLimit && ready !== 1'b1; waited++) #0.5;
      if (ready !== 1'b1) $fatal(1, "model_response: READY did not rise within 5 us of EN at code %0d", code);

      // EN and the polling keep to the model's 0.5 ns grid, so the samples fall midway between its
      // steps and each one reads a settled step.
      #(SETTLE);
      #0.25;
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
      en = 1'b0;
      inp = 50e-6;
      inn = 50e-6;
    end
    $finish;
  end

endmodule
