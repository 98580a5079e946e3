// Step response of one pole-residue section pair, stepped as the model steps its amplifiers.

`timescale 1ns / 1ps

module section_step #(
    parameter real POLE_RE = -4.442882938e6,
    parameter real POLE_IM = 4.442882938e6,
    parameter real RESIDUE_RE = 0.0,
    parameter real RESIDUE_IM = -4.442882938e6,
    parameter real STEP = 0.5,  // ns
    parameter int SAMPLES = 20000
);

  localparam real Pi = 3.14159265358979;

  rational section ();
  int file;
  real k;

  initial begin
    section.clear();
    section.add_pole(POLE_RE, POLE_IM, RESIDUE_RE, RESIDUE_IM);
    k = 2.0 * Pi * 16e6 / $tan(Pi * 16e6 * STEP * 1e-9);
    section.discretise(k);
    file = $fopen("section_step.txt", "w");
    $fdisplay(file, "%.15e", 0.0);
    for (int n = 0; n < SAMPLES; n++) begin
      $fdisplay(file, "%.15e", section.gain + section.history);
      section.advance(1.0);
    end
    $fclose(file);
    $finish;
  end

endmodule
