// The burst bench's stimulus on the model: half-scale DC until READY, then a full-scale 200 kHz tone.

`timescale 1ns / 1ps

module model_burst #(
    parameter PARAMETERS = "",
    parameter real STOP = 100000.0  // ns
);

  localparam real Pi = 3.14159265358979;
  localparam real DacPeriod = 62.5;  // ns
  localparam real Edge = 1.0;  // ns

  real inp = 75e-6, inn = 25e-6, iref = 0.0;
  real vdd = 1.8, vss = 0.0;
  real outp, outn, idd;
  logic en = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic [2:0] trim = 3'd3;
  logic ready;
  real ready_time = -1.0, vmax = -1.0, vmin = 1.0;

  siklo #(.PARAMETERS(PARAMETERS)) dut (.*);

  // The DAC sample at time t, a 16 MS/s staircase with linear 1 ns edges.
  function automatic real staircase(input real t);
    real sample, previous, fraction;
    sample = $floor(t / DacPeriod);
    previous = $sin(2.0 * Pi * 200e3 * (sample - 1.0) * DacPeriod * 1e-9);
    fraction = (t - sample * DacPeriod) / Edge;
    if (fraction > 1.0) fraction = 1.0;
    return previous + ($sin(2.0 * Pi * 200e3 * sample * DacPeriod * 1e-9) - previous) * fraction;
  endfunction

  initial begin
    #100;
    forever begin
      clk = 1'b1;
      #31.25 clk = 1'b0;
      #31.25;
    end
  end

  // The transistor bench switches IREF on exactly 1 us before EN. Here it comes 100 ns earlier, so
  // that the model's IREF_SETTLED check does not hang on the order of two events at one time.
  initial begin
    #200 rst_n = 1'b1;
    #200 iref = 10e-6;
    #1100 en = 1'b1;
  end

  initial begin
    forever begin
      #0.25;
      if (ready === 1'b1 && ready_time < 0.0) ready_time = $realtime;
      if (ready_time >= 0.0) begin
        inp = 50e-6 + 50e-6 * staircase($realtime);
        inn = 50e-6 - 50e-6 * staircase($realtime);
        if ($realtime > ready_time + 3000.0 && $realtime < ready_time + 8000.0) begin
          if (outp - outn > vmax) vmax = outp - outn;
          if (outp - outn < vmin) vmin = outp - outn;
        end
      end
      if ($realtime >= STOP) begin
        if (ready_time < 0.0) $fatal(1, "model_burst: READY never rose");
        $display("ready_us = %.4f", (ready_time - 1500.0) / 1000.0);
        $display("vout_vppd = %.5f", vmax - vmin);
        $finish;
      end
      #0.25;
    end
  end

endmodule
