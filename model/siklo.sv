// Timed real-number model of the SIKLO filter macro for chip simulation.

`timescale 1ns / 1ps

module siklo #(
    parameter PARAMETERS = ""  // parameter file; empty keeps the built-in defaults
) (
    input  real        inp,    // current sunk from INP by the DAC (A)
    input  real        inn,
    input  real        iref,   // reference current into IREF (A)
    output real        outp,   // V
    output real        outn,
    input  logic       en,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] trim,
    output logic       ready
);

  // The model works on the differential half circuit, in which every P-side node carries half the
  // differential voltage. X is OA1's input (INP), V1 the first integrator's output (V1P), B is OA2's
  // input and O the output (OUTP). C1 joins INP to V1N and C2 joins OA2's input to OUTN, so both
  // appear between a node and the negative of the next one. Each amplifier is a Thevenin source,
  //   V1 = h21_first(s)*X - z_first(s)*I1,   O = h21_second(s)*B - z_second(s)*I2,
  // where I1 and I2 are the currents that the amplifiers drive into the network.

  localparam real Step = 0.5;  // ns
  localparam real StepSeconds = Step * 1e-9;
  localparam real Pi = 3.14159265358979;
  localparam real WarpHz = 16e6;

  // PARAMETERS
  real vcm = 0.99;  // output common mode, V
  real vpd_p = 0.0;  // outputs powered down, V
  real vpd_n = 0.0;
  real tau_bias = 300e-9;  // bias start-up lag, s
  real iref_min = 5e-6;  // reference below which the bias stays off, A
  real gfb = 1.0 / 5000.0, gff = 1.0 / 5000.0, g1 = 1.0 / 3540.0;
  real gx = 0.0, gv = 0.0, gb = 0.0, go = 0.0;  // conductance from each node to AC ground, S
  real cv = 0.0, co = 0.0;  // capacitance from V1 and O to AC ground, F
  real gclamp_first = 1e-3, gclamp_second = 1e-3;  // clamp across C1 and C2, S
  real c1[8], c2[8], cx[8], cb[8];  // at each trim code, F
  real dac_c = 2e-12, dac_r = 1e6;  // DAC port, each side
  real load_r = 20e3, load_c = 2e-12;  // differential resistance, capacitance a side

  rational h21_first ();
  rational z_first ();
  rational h21_second ();
  rational z_second ();

  // SEQUENCER
  logic bias_on, clamp;

  sequencer sequencer (
      .clk    (clk),
      .en     (en),
      .rst_n  (rst_n),
      .bias_on(bias_on),
      .clamp  (clamp),
      .ready  (ready)
  );

  // A reset level that is low from time zero gives no edge, so the flops stay unknown.
  always @(posedge en)
    if ($isunknown({bias_on, clamp, ready}))
      $warning("siklo: EN rose with the sequencer unknown; drive EN or RST_N low after time zero");

  // NETWORK STATE
  real k;  // bilinear s = k*(1 - 1/z)/(1 + 1/z), pre-warped at WarpHz
  real x = 0.0, v1 = 0.0, b = 0.0, o = 0.0, i1 = 0.0, i2 = 0.0;
  real c1_v = 0.0, c1_i = 0.0, c2_v = 0.0, c2_i = 0.0, cx_v = 0.0, cx_i = 0.0;
  real cv_v = 0.0, cv_i = 0.0, cb_v = 0.0, cb_i = 0.0, co_v = 0.0, co_i = 0.0;
  real bias, bias_step;
  real gc1, gc2, gcx, gcv, gcb, gco;  // capacitor companions at the present code
  real g_clamp1, g_clamp2, g_load;
  real m[4][8];  // nodal matrix beside the identity, inverted in place
  real inverse[4][4];
  real rhs[4], node[4];
  int  prepared = -1;  // trim code and clamp that the inverse belongs to

  // DEFAULTS
  // Ideal passives at the nominal 31.8 pF for code 3 and single-pole amplifiers of 100 MHz GBW.
  task automatic defaults();
    for (int code = 0; code < 8; code++) begin
      c1[code] = (19 + 2 * code) * 1.272e-12;
      c2[code] = c1[code];
      cx[code] = 0.0;
      cb[code] = 0.0;
    end
    h21_first.clear();
    z_first.clear();
    h21_second.clear();
    z_second.clear();
    h21_first.add_pole(-2.0 * Pi * 10e3, 0.0, 2.0 * Pi * 100e6, 0.0);
    h21_second.add_pole(-2.0 * Pi * 10e3, 0.0, 2.0 * Pi * 100e6, 0.0);
    z_first.direct = 50.0;
    z_second.direct = 50.0;
  endtask

  // PARAMETER FILE
  // One entry a line: "NAME VALUE", "NAME CODE VALUE" for the trim arrays, "direct FUNCTION VALUE"
  // and "pole FUNCTION P_RE P_IM R_RE R_IM" for the amplifiers, in rad/s.
  task automatic load(input string path);
    int file, found, code;
    string line, name, function_name;
    real value, p_re, p_im, r_re, r_im;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "siklo: cannot open %s", path);
    h21_first.clear();
    z_first.clear();
    h21_second.clear();
    z_second.clear();
    while ($fgets(line, file) > 0) begin
      found = $sscanf(line, "%s", name);
      if (found != 1 || name.substr(0, 0) == "#") continue;
      if (name == "pole") begin
        found = $sscanf(line, "%s %s %g %g %g %g", name, function_name, p_re, p_im, r_re, r_im);
        if (found != 6) $fatal(1, "siklo: bad pole line in %s: %s", path, line);
        if (function_name == "h21_first") h21_first.add_pole(p_re, p_im, r_re, r_im);
        else if (function_name == "z_first") z_first.add_pole(p_re, p_im, r_re, r_im);
        else if (function_name == "h21_second") h21_second.add_pole(p_re, p_im, r_re, r_im);
        else if (function_name == "z_second") z_second.add_pole(p_re, p_im, r_re, r_im);
        else $fatal(1, "siklo: unknown function %s in %s", function_name, path);
      end else if (name == "direct") begin
        found = $sscanf(line, "%s %s %g", name, function_name, value);
        if (found != 3) $fatal(1, "siklo: bad direct line in %s: %s", path, line);
        if (function_name == "h21_first") h21_first.direct = value;
        else if (function_name == "z_first") z_first.direct = value;
        else if (function_name == "h21_second") h21_second.direct = value;
        else if (function_name == "z_second") z_second.direct = value;
        else $fatal(1, "siklo: unknown function %s in %s", function_name, path);
      end else if (name == "c1" || name == "c2" || name == "cx" || name == "cb") begin
        found = $sscanf(line, "%s %d %g", name, code, value);
        if (found != 3 || code < 0 || code > 7) $fatal(1, "siklo: bad line in %s: %s", path, line);
        if (name == "c1") c1[code] = value;
        else if (name == "c2") c2[code] = value;
        else if (name == "cx") cx[code] = value;
        else cb[code] = value;
      end else begin
        found = $sscanf(line, "%s %g", name, value);
        if (found != 2) $fatal(1, "siklo: bad line in %s: %s", path, line);
        if (name == "vcm") vcm = value;
        else if (name == "vpd_p") vpd_p = value;
        else if (name == "vpd_n") vpd_n = value;
        else if (name == "tau_bias") tau_bias = value;
        else if (name == "iref_min") iref_min = value;
        else if (name == "gfb") gfb = value;
        else if (name == "gff") gff = value;
        else if (name == "g1") g1 = value;
        else if (name == "gx") gx = value;
        else if (name == "gv") gv = value;
        else if (name == "gb") gb = value;
        else if (name == "go") go = value;
        else if (name == "cv") cv = value;
        else if (name == "co") co = value;
        else if (name == "gclamp_first") gclamp_first = value;
        else if (name == "gclamp_second") gclamp_second = value;
        else if (name == "dac_c") dac_c = value;
        else if (name == "dac_r") dac_r = value;
        else if (name == "load_r") load_r = value;
        else if (name == "load_c") load_c = value;
        else $fatal(1, "siklo: unknown parameter %s in %s", name, path);
      end
    end
    $fclose(file);
  endtask

  task automatic equation(input int index, input real on_x, input real on_v1, input real on_b,
                          input real on_o);
    m[index][0] = on_x;
    m[index][1] = on_v1;
    m[index][2] = on_b;
    m[index][3] = on_o;
    for (int j = 0; j < 4; j++) m[index][4+j] = (j == index) ? 1.0 : 0.0;
  endtask

  // MATRIX INVERSE
  // Gauss-Jordan elimination with partial pivoting. The matrix changes only with the trim code
  // and the clamp, so each step costs one product with the inverse.
  task automatic invert();
    int pivot;
    real swap, factor, size;
    for (int col = 0; col < 4; col++) begin
      pivot = col;
      for (int row = col + 1; row < 4; row++)
        if ((m[row][col] < 0 ? -m[row][col] : m[row][col]) >
            (m[pivot][col] < 0 ? -m[pivot][col] : m[pivot][col])) pivot = row;
      for (int j = 0; j < 8; j++) begin
        swap = m[col][j];
        m[col][j] = m[pivot][j];
        m[pivot][j] = swap;
      end
      size = m[col][col];
      for (int j = 0; j < 8; j++) m[col][j] = m[col][j] / size;
      for (int row = 0; row < 4; row++)
        if (row != col) begin
          factor = m[row][col];
          for (int j = 0; j < 8; j++) m[row][j] = m[row][j] - factor * m[col][j];
        end
    end
    for (int row = 0; row < 4; row++) for (int j = 0; j < 4; j++) inverse[row][j] = m[row][4+j];
  endtask

  // NODAL EQUATIONS ON X, V1, B, O
  task automatic prepare(input int code, input logic clamped);
    real y1, y2, yx, yv, yb, yo, az, bz;
    g_clamp1 = clamped ? gclamp_first : 0.0;
    g_clamp2 = clamped ? gclamp_second : 0.0;
    g_load = 2.0 / load_r;
    gc1 = k * c1[code];
    gc2 = k * c2[code];
    gcx = k * (cx[code] + dac_c);
    gcv = k * cv;
    gcb = k * cb[code];
    gco = k * (co + load_c);
    y1 = gc1 + g_clamp1;
    y2 = gc2 + g1 + g_clamp2;
    yx = gfb + gcx + gx + 1.0 / dac_r;
    yv = gcv + gv;
    yb = gcb + gb;
    yo = gco + go + g_load;
    az = z_first.gain;
    bz = z_second.gain;
    equation(0, yx + y1, y1, 0.0, -gfb);
    equation(1, 0.0, gff, gff + y2 + yb, y2);
    equation(2, az * y1 - h21_first.gain, 1.0 + az * (y1 + gff + yv), az * gff, 0.0);
    equation(3, -bz * gfb, 0.0, bz * y2 - h21_second.gain, 1.0 + bz * (gfb + y2 + yo));
    invert();
    prepared = 2 * code + (clamped ? 1 : 0);
  endtask

  // ONE STEP
  // Every capacitor is a trapezoidal companion, i = K*C*v + J with J = -K*C*v_last - i_last, the
  // same bilinear map as the amplifier sections. This keeps the whole model one bilinear transform
  // of its equations, stable for the amplifiers' poles near 1 GHz at any step.
  task automatic advance();
    int code;
    logic clamped;
    real isig, jc1, jc2, jcx, jcv, jcb, jco;

    code = trim;
    clamped = (clamp === 1'b1);
    if (prepared != 2 * code + (clamped ? 1 : 0)) prepare(code, clamped);
    isig = 0.5 * (inp - inn);
    jc1 = -gc1 * c1_v - c1_i;
    jc2 = -gc2 * c2_v - c2_i;
    jcx = -gcx * cx_v - cx_i;
    jcv = -gcv * cv_v - cv_i;
    jcb = -gcb * cb_v - cb_i;
    jco = -gco * co_v - co_i;
    rhs[0] = -isig - jc1 - jcx;
    rhs[1] = -jc2 - jcb;
    rhs[2] = h21_first.history - z_first.history - z_first.gain * (jc1 + jcv);
    rhs[3] = h21_second.history - z_second.history - z_second.gain * (jc2 + jco);
    for (int row = 0; row < 4; row++)
      node[row] = inverse[row][0] * rhs[0] + inverse[row][1] * rhs[1] + inverse[row][2] * rhs[2] +
          inverse[row][3] * rhs[3];
    x = node[0];
    v1 = node[1];
    b = node[2];
    o = node[3];

    // BRANCH CURRENTS AND HISTORY
    c1_v = x + v1;
    c1_i = gc1 * c1_v + jc1;
    c2_v = b + o;
    c2_i = gc2 * c2_v + jc2;
    cx_v = x;
    cx_i = gcx * x + jcx;
    cv_v = v1;
    cv_i = gcv * v1 + jcv;
    cb_v = b;
    cb_i = gcb * b + jcb;
    co_v = o;
    co_i = gco * o + jco;
    i1 = c1_i + g_clamp1 * c1_v + gff * (v1 + b) + cv_i + gv * v1;
    i2 = gfb * (o - x) + c2_i + (g1 + g_clamp2) * c2_v + co_i + (go + g_load) * o;
    h21_first.advance(x);
    z_first.advance(i1);
    h21_second.advance(b);
    z_second.advance(i2);

    // BIAS AND OUTPUT PINS
    // The bias comes up and goes down as one first-order lag, and the pins move from the levels
    // that the transistors take powered down to the filter's output about the common mode.
    bias = bias + (((bias_on === 1'b1 && iref > iref_min) ? 1.0 : 0.0) - bias) * bias_step;
    outp = (1.0 - bias) * vpd_p + bias * (vcm + o);
    outn = (1.0 - bias) * vpd_n + bias * (vcm - o);
  endtask

  // START
  initial begin
    defaults();
    if (PARAMETERS != "") load(PARAMETERS);
    k = 2.0 * Pi * WarpHz / $tan(Pi * WarpHz * StepSeconds);
    h21_first.discretise(k);
    z_first.discretise(k);
    h21_second.discretise(k);
    z_second.discretise(k);
    bias = 0.0;
    bias_step = 1.0 - $exp(-StepSeconds / tau_bias);
    outp = vpd_p;
    outn = vpd_n;
    forever #(Step) advance();
  end

endmodule
