// Rational transfer function as pole-residue sections, stepped by the pre-warped bilinear transform.

`timescale 1ns / 1ps

module rational #(
    parameter int SIZE = 16
);

  // h(s) = direct + sum of residue / (s - pole). A complex pair is stored once (imag > 0) and
  // counts twice through its real part. Each section steps as
  //   y[n] = a*y[n-1] + g*(u[n] + u[n-1]),  a = (k + p)/(k - p),  g = r/(k - p),
  // so the output is gain*u[n] + history, and history depends on u up to n-1 only.

  real direct;
  int  count;
  real pole_re[SIZE], pole_im[SIZE], residue_re[SIZE], residue_im[SIZE];
  real a_re[SIZE], a_im[SIZE], g_re[SIZE], g_im[SIZE];
  real state_re[SIZE], state_im[SIZE];
  real weight[SIZE];
  int  slowest;  // section nearest the origin, which holds the amplifier's large-signal state
  real last_input;
  real gain;     // coefficient of the present input
  real history;  // output part fixed by past inputs

  task automatic clear();
    direct = 0.0;
    count = 0;
    reset();
  endtask

  task automatic add_pole(input real p_re, input real p_im, input real r_re, input real r_im);
    if (count == SIZE) $fatal(1, "rational: more than %0d poles", SIZE);
    pole_re[count] = p_re;
    pole_im[count] = p_im;
    residue_re[count] = r_re;
    residue_im[count] = r_im;
    count = count + 1;
  endtask

  // DISCRETISE
  task automatic discretise(input real k);
    real den_re, den_im, den, num_re, num_im;
    gain = direct;
    slowest = 0;
    for (int i = 0; i < count; i++) begin
      if (pole_re[i] * pole_re[i] + pole_im[i] * pole_im[i] <
          pole_re[slowest] * pole_re[slowest] + pole_im[slowest] * pole_im[slowest]) slowest = i;
      den_re = k - pole_re[i];
      den_im = -pole_im[i];
      den = den_re * den_re + den_im * den_im;
      num_re = k + pole_re[i];
      num_im = pole_im[i];
      a_re[i] = (num_re * den_re + num_im * den_im) / den;
      a_im[i] = (num_im * den_re - num_re * den_im) / den;
      g_re[i] = (residue_re[i] * den_re + residue_im[i] * den_im) / den;
      g_im[i] = (residue_im[i] * den_re - residue_re[i] * den_im) / den;
      weight[i] = (pole_im[i] > 0.0) ? 2.0 : 1.0;
      gain = gain + weight[i] * g_re[i];
    end
  endtask

  task automatic reset();
    for (int i = 0; i < SIZE; i++) begin
      state_re[i] = 0.0;
      state_im[i] = 0.0;
    end
    last_input = 0.0;
    history = 0.0;
  endtask

  // STEP
  task automatic advance(input real u);
    real next_re, next_im;
    history = 0.0;
    for (int i = 0; i < count; i++) begin
      next_re = a_re[i] * state_re[i] - a_im[i] * state_im[i] + g_re[i] * (u + last_input);
      next_im = a_re[i] * state_im[i] + a_im[i] * state_re[i] + g_im[i] * (u + last_input);
      state_re[i] = next_re;
      state_im[i] = next_im;
      history = history + weight[i] * (a_re[i] * next_re - a_im[i] * next_im + g_re[i] * u);
    end
    last_input = u;
  endtask

  // SATURATION
  // Moves the last output by delta through the slowest section, so that a clipped amplifier
  // leaves its overload from the clipped level instead of from a wound-up integrator.
  task automatic shift(input real delta);
    if (count == 0) return;
    state_re[slowest] = state_re[slowest] + delta / weight[slowest];
    history = history + a_re[slowest] * delta;
  endtask

endmodule
