// One burst of the model at half-scale DC with one operating condition broken, named by +case=NAME.

`timescale 1ns / 1ps

module siklo_rules #(
    parameter PARAMETERS = ""
);

  localparam real EnableAt = 1500.0;  // ns
  localparam real Settled = 6400.0;  // ns, after READY
  localparam real EventAt = 6500.0;  // ns, where a burst's broken condition starts

  real inp = 75e-6, inn = 25e-6, iref = 10e-6;
  real vdd = 1.8, vss = 0.0;
  real outp, outn, idd;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [2:0] trim = 3'd3;
  logic ready;
  string name;
  bit normal_clock = 1'b1, slow_clock = 1'b0;
  bit long_run = 1'b0;
  real ready_at = -1.0, bias_at = -1.0;
  real outp_high = -1e9, outn_low = 1e9, held = 0.0;
  real vd_ready = 0.0, recovered = -1.0;

  siklo #(.PARAMETERS(PARAMETERS)) dut (.*);

  always #31.25 if (normal_clock) clk = ~clk;
  always #50 if (slow_clock) clk = ~clk;

  always @(posedge ready) if (ready_at < 0.0) ready_at = $realtime;
  always @(posedge dut.bias_on) if (bias_at < 0.0) bias_at = $realtime;

  // START
  initial begin
    if (!$value$plusargs("case=%s", name)) name = "good";
    if (name == "iref_open" || name == "iref_late") iref = 0.0;
    if (name == "iref_low") iref = 4e-6;
    if (name == "iref_high") iref = 25e-6;
    if (name == "iref_unsettled") iref = 8e-6;
    if (name == "supply_low") vdd = 1.5;
    if (name == "supply_high") vdd = 2.1;
    if (name == "dac_common_mode") begin
      inp = 90e-6;
      inn = 40e-6;
    end
    if (name == "clk_slow") begin
      normal_clock = 1'b0;
      slow_clock = 1'b1;
    end
    if (name == "power_on") begin
      rst_n = 1'b1;
      vdd = 0.0;
      for (int step = 1; step <= 100; step++) #10 vdd = 1.8 * step / 100.0;
    end
    if (name == "en_unknown") begin
      rst_n = 1'b1;
      en = 1'bx;
    end
    if (name == "no_reset") begin
      rst_n = 1'b1;
      en = 1'b1;
    end
    long_run = (name == "overload" || name == "hold");
  end

  initial begin
    #200 rst_n = 1'b1;
    #(EnableAt - 200.0 - 500.0);
    if (name == "iref_unsettled") iref = 10e-6;
    #500 en = 1'b1;
    #500;
    if (name == "iref_late") iref = 10e-6;
    if (name == "clk_stop") normal_clock = 1'b0;
  end

  // BROKEN CONDITION DURING THE BURST
  initial begin
    #(EnableAt + EventAt);
    if (name == "trim_change") trim = 3'd7;
    if (name == "trim_unknown") trim = 3'bxxx;
    if (name == "rst_unknown") rst_n = 1'bx;
    if (name == "clk_unknown") begin
      normal_clock = 1'b0;
      clk = 1'bx;
    end
    if (name == "overload") begin
      inp = 1e-3;
      for (int step = 0; step < 6000; step++) begin
        #0.5;
        if (outp > outp_high) outp_high = outp;
        if (outn < outn_low) outn_low = outn;
      end
      inp = 75e-6;
      for (int step = 0; step < 10000 && recovered < 0.0; step++) begin
        #0.5;
        if ((outp - outn - vd_ready) < 0.01 * vd_ready && (vd_ready - outp + outn) < 0.01 * vd_ready)
          recovered = 0.5 * (step + 1);
      end
    end

    // The DAC stays at half scale while EN is low, which the powered-down model must not see.
    if (name == "hold") begin
      en = 1'b0;
      #0.25;
      for (int step = 0; step < 6000; step++) begin
        #0.5;
        if (dut.o > held || -dut.o > held) held = dut.o < 0.0 ? -dut.o : dut.o;
      end
      en = 1'b1;
    end
  end

  // BIAS START-UP
  // BIAS_ON rises on a CLK edge, a quarter step off the model's grid, so the samples read settled steps.
  initial begin
    @(posedge dut.bias_on);
    for (int sample = 1; sample <= 8; sample++) begin
      #50;
      $display("vcm_%0dns = %.6f", 50 * sample, 0.5 * (outp + outn));
    end
  end

  // FIGURES
  initial begin
    #(EnableAt + 1.0);
    $display("idd_off_ua = %.6f", idd * 1e6);
    #500;
    $display("idd_bias_ua = %.6f", idd * 1e6);
    #(Settled - 501.0);
    vd_ready = outp - outn;
    $display("vd_ready = %.6f", vd_ready);
    $display("vcm_ready = %.6f", 0.5 * (outp + outn));
    $display("idd_active_ua = %.6f", idd * 1e6);
    if (long_run) #(16000.0 - EnableAt - Settled);
    else #(9000.0 - EnableAt - Settled);
    $display("case = %s", name);
    $display("ready = %b", ready);
    $display("ready_ns = %.3f", ready_at);
    $display("bias_ns = %.3f", bias_at);
    $display("vd_end = %.6f", outp - outn);
    $display("outp_high = %.6f", outp_high);
    $display("outn_low = %.6f", outn_low);
    $display("held = %.9f", held);
    $display("recovered_ns = %.3f", recovered);
    $finish;
  end

endmodule
