// Timed real-number model of the SIKLO filter macro for chip simulation.

`timescale 1ns / 1ps

module siklo #(
    parameter PARAMETERS = "",  // parameter file from the simulator's working directory; empty keeps the defaults
    parameter real TEMPERATURE = 27.0  // degrees C
) (
    input  real        inp,    // current sunk from INP by the DAC (A)
    input  real        inn,
    input  real        iref,   // reference current into IREF (A)
    input  real        vdd,    // V
    input  real        vss,
    output real        outp,   // V
    output real        outn,
    output real        idd,    // current drawn from VDD (A)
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
  localparam real StartHold = 0.001;  // ns

  // OPERATING CONDITIONS
  localparam real IrefLow = 9e-6, IrefHigh = 11e-6;  // A
  localparam real IrefSettling = 0.01;
  localparam int HistorySteps = 2000;  // 1 us of IREF before EN
  localparam real ClockShortest = 52.0, ClockLongest = 78.0;  // ns
  localparam real SupplyLow = 1.62, SupplyHigh = 1.98;  // V
  localparam real CommonLow = 0.0, CommonHigh = 60e-6;  // A

  localparam int TrimKnown = 0, EnKnown = 1, RstKnown = 2, ClkKnown = 3, TrimStatic = 4;
  localparam int IrefRange = 5, IrefSettled = 6, ClkPeriod = 7, SupplyRange = 8, PowerOn = 9;
  localparam int DacCommonMode = 10, Rules = 11;

  // PARAMETER NAMES
  localparam int Vcm = 0, VpdP = 1, VpdN = 2, TauBias = 3, IrefMin = 4, Gfb = 5, Gff = 6, G1 = 7;
  localparam int Gx = 8, Gv = 9, Gb = 10, Go = 11, Cv = 12, Co = 13, GclampFirst = 14;
  localparam int GclampSecond = 15, DacC = 16, DacR = 17, LoadR = 18, LoadC = 19, VoutMax = 20;
  localparam int VoutMin = 21, IddOff = 22, IddBias = 23, IddActive = 24, TBiasDelay = 25;
  localparam int V1Max = 26, V1Min = 27, Scalars = 28;
  localparam int C1 = 0, C2 = 1, Cx = 2, Cb = 3;
  localparam int H21First = 0, ZFirst = 1, H21Second = 2, ZSecond = 3;
  localparam int Points = 8, Sections = 16;

  // PARAMETER FILE CONTENTS
  real preset[Scalars];
  int  point_total;
  real point_temperature[Points], point_supply[Points];
  real point_value[Points][Scalars];
  real point_trim[Points][4][8];  // c1, c2, cx, cb at each trim code, F
  real point_direct[Points][4];
  int  point_count[Points][4];
  real point_pole[Points][4][Sections][4];  // pole and residue, rad/s
  real weight[Points];

  // ACTIVE PARAMETERS
  real vcm, vpd_p, vpd_n;  // output common mode and powered-down outputs, V
  real tau_bias, t_bias_delay;  // bias start-up, s
  real iref_min;  // reference below which the bias stays off, A
  real gfb, gff, g1;
  real gx, gv, gb, go;  // conductance from each node to AC ground, S
  real cv, co;  // capacitance from V1 and O to AC ground, F
  real gclamp_first, gclamp_second;  // clamp across C1 and C2, S
  real c1[8], c2[8], cx[8], cb[8];  // at each trim code, F
  real dac_c, dac_r;  // DAC port, each side
  real load_r, load_c;  // differential resistance, capacitance a side
  real vout_max, vout_min;  // output clipping levels, V
  real v1_max, v1_min;  // OA1's clipping levels, V
  real idd_off, idd_bias, idd_active;  // A
  real limit_first, limit_second;  // clipping levels of V1 and O about the common mode, V

  // Three points can meet in one triangle, each with its own poles.
  rational #(.SIZE(3 * Sections)) h21_first ();
  rational #(.SIZE(3 * Sections)) z_first ();
  rational #(.SIZE(3 * Sections)) h21_second ();
  rational #(.SIZE(3 * Sections)) z_second ();

  // SEQUENCER
  // The sequencer's EN and RST_N are held high for the first picosecond. A level that is low from
  // time zero then reaches its flops as a falling edge, which both Icarus and Verilator act on.
  logic starting = 1'b1;
  logic sequencer_en, sequencer_rst_n;
  logic bias_on, clamp;

  assign sequencer_en = starting ? 1'b1 : en;
  assign sequencer_rst_n = starting ? 1'b1 : rst_n;

  sequencer sequencer (
      .clk    (clk),
      .en     (sequencer_en),
      .rst_n  (sequencer_rst_n),
      .bias_on(bias_on),
      .clamp  (clamp),
      .ready  (ready)
  );

  // RULE STATE
  bit reported[Rules];  // one message a rule and burst
  bit burst_open = 1'b0;
  bit en_was_low = 1'b0;  // a step has seen EN other than high
  int en_rises = 0, en_rises_seen = 0;
  real en_rise_time = 0.0, en_time = 0.0;
  logic [2:0] burst_trim;
  real supply = 0.0;
  real clock_last = -1.0e9, clock_previous = -1.0e9;
  int clock_edges = 0, clock_judged = 0;
  real iref_history[HistorySteps];
  int history_next = 0, history_count = 0;
  bit temperature_told = 1'b0;

  // NETWORK STATE
  real k;  // bilinear s = k*(1 - 1/z)/(1 + 1/z), pre-warped at WarpHz
  real x = 0.0, v1 = 0.0, b = 0.0, o = 0.0, i1 = 0.0, i2 = 0.0;
  real c1_v = 0.0, c1_i = 0.0, c2_v = 0.0, c2_i = 0.0, cx_v = 0.0, cx_i = 0.0;
  real cv_v = 0.0, cv_i = 0.0, cb_v = 0.0, cb_i = 0.0, co_v = 0.0, co_i = 0.0;
  real bias = 0.0, bias_step, bias_time = 0.0;
  real gc1, gc2, gcx, gcv, gcb, gco;  // capacitor companions at the present code
  real g_clamp1, g_clamp2, g_load;
  real m[4][8];  // nodal matrix beside the identity, inverted in place
  real inverse[4][4];
  real rhs[4], node[4];
  real unknown_level;
  int  prepared = -1;  // trim code and clamp that the inverse belongs to
  int  code = 3;
  bit  idle = 1'b1;

  // NAMES IN THE FILE
  function automatic int scalar_index(input string name);
    if (name == "vcm") return Vcm;
    if (name == "vpd_p") return VpdP;
    if (name == "vpd_n") return VpdN;
    if (name == "tau_bias") return TauBias;
    if (name == "iref_min") return IrefMin;
    if (name == "gfb") return Gfb;
    if (name == "gff") return Gff;
    if (name == "g1") return G1;
    if (name == "gx") return Gx;
    if (name == "gv") return Gv;
    if (name == "gb") return Gb;
    if (name == "go") return Go;
    if (name == "cv") return Cv;
    if (name == "co") return Co;
    if (name == "gclamp_first") return GclampFirst;
    if (name == "gclamp_second") return GclampSecond;
    if (name == "dac_c") return DacC;
    if (name == "dac_r") return DacR;
    if (name == "load_r") return LoadR;
    if (name == "load_c") return LoadC;
    if (name == "vout_max") return VoutMax;
    if (name == "vout_min") return VoutMin;
    if (name == "v1_max") return V1Max;
    if (name == "v1_min") return V1Min;
    if (name == "idd_off") return IddOff;
    if (name == "idd_bias") return IddBias;
    if (name == "idd_active") return IddActive;
    if (name == "t_bias_delay") return TBiasDelay;
    return -1;
  endfunction

  function automatic int trim_index(input string name);
    if (name == "c1") return C1;
    if (name == "c2") return C2;
    if (name == "cx") return Cx;
    if (name == "cb") return Cb;
    return -1;
  endfunction

  function automatic int function_index(input string name);
    if (name == "h21_first") return H21First;
    if (name == "z_first") return ZFirst;
    if (name == "h21_second") return H21Second;
    if (name == "z_second") return ZSecond;
    return -1;
  endfunction

  function automatic string rule_name(input int rule);
    case (rule)
      TrimKnown:     return "TRIM_KNOWN";
      EnKnown:       return "EN_KNOWN";
      RstKnown:      return "RST_N_KNOWN";
      ClkKnown:      return "CLK_KNOWN";
      TrimStatic:    return "TRIM_STATIC";
      IrefRange:     return "IREF_RANGE";
      IrefSettled:   return "IREF_SETTLED";
      ClkPeriod:     return "CLK_PERIOD";
      SupplyRange:   return "SUPPLY_RANGE";
      PowerOn:       return "POWER_ON";
      default:       return "DAC_COMMON_MODE";
    endcase
  endfunction

  // DEFAULTS
  // Ideal passives at the nominal 31.8 pF for code 3 and single-pole amplifiers of 100 MHz GBW.
  // The supply currents follow the typical power-down current and active power at 1.8 V, and
  // the output levels sit 0.1 V inside the rails.
  task automatic presets();
    preset[Vcm] = 0.99;
    preset[VpdP] = 0.0;
    preset[VpdN] = 0.0;
    preset[TauBias] = 300e-9;
    preset[IrefMin] = 5e-6;
    preset[Gfb] = 1.0 / 5000.0;
    preset[Gff] = 1.0 / 5000.0;
    preset[G1] = 1.0 / 3540.0;
    preset[Gx] = 0.0;
    preset[Gv] = 0.0;
    preset[Gb] = 0.0;
    preset[Go] = 0.0;
    preset[Cv] = 0.0;
    preset[Co] = 0.0;
    preset[GclampFirst] = 1e-3;
    preset[GclampSecond] = 1e-3;
    preset[DacC] = 2e-12;
    preset[DacR] = 1e6;
    preset[LoadR] = 20e3;
    preset[LoadC] = 2e-12;
    preset[VoutMax] = 1.7;
    preset[VoutMin] = 0.1;
    preset[V1Max] = 1.7;
    preset[V1Min] = 0.1;
    preset[IddOff] = 7e-9;
    preset[IddBias] = 1.9e-3;
    preset[IddActive] = 1.9e-3;
    preset[TBiasDelay] = 0.0;  // a file without it keeps a tau_bias measured from bias on
  endtask

  task automatic preset_point(input int point, input bit with_functions);
    point_temperature[point] = 27.0;
    point_supply[point] = 1.8;
    for (int index = 0; index < Scalars; index++) point_value[point][index] = preset[index];
    for (int each = 0; each < 8; each++) begin
      point_trim[point][C1][each] = (19 + 2 * each) * 1.272e-12;
      point_trim[point][C2][each] = point_trim[point][C1][each];
      point_trim[point][Cx][each] = 0.0;
      point_trim[point][Cb][each] = 0.0;
    end
    for (int function_number = 0; function_number < 4; function_number++) begin
      point_direct[point][function_number] = 0.0;
      point_count[point][function_number] = 0;
    end
    if (with_functions) begin
      add_point_pole(point, H21First, -2.0 * Pi * 10e3, 0.0, 2.0 * Pi * 100e6, 0.0);
      add_point_pole(point, H21Second, -2.0 * Pi * 10e3, 0.0, 2.0 * Pi * 100e6, 0.0);
      point_direct[point][ZFirst] = 50.0;
      point_direct[point][ZSecond] = 50.0;
    end
  endtask

  task automatic add_point_pole(input int point, input int function_number, input real p_re,
                                input real p_im, input real r_re, input real r_im);
    int count;
    count = point_count[point][function_number];
    if (count == Sections) $fatal(1, "siklo: more than %0d poles in one function", Sections);
    point_pole[point][function_number][count][0] = p_re;
    point_pole[point][function_number][count][1] = p_im;
    point_pole[point][function_number][count][2] = r_re;
    point_pole[point][function_number][count][3] = r_im;
    point_count[point][function_number] = count + 1;
  endtask

  // PARAMETER FILE
  // One entry a line: "NAME VALUE", "NAME CODE VALUE" for the trim arrays, "direct FUNCTION VALUE"
  // and "pole FUNCTION P_RE P_IM R_RE R_IM" for the amplifiers, in rad/s. "point TEMP VDD" opens
  // the entries of one temperature and supply, and a file without it holds a single point.
  task automatic load(input string path);
    int file, found, index, each, point, entries;
    string line, name, function_name;
    real value, p_re, p_im, r_re, r_im, temperature, point_vdd;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "siklo: cannot open %s", path);
    point_total = 0;
    point = 0;
    entries = 0;
    preset_point(0, 1'b0);
    while ($fgets(line, file) > 0) begin
      found = $sscanf(line, "%s", name);
      if (found != 1 || name.substr(0, 0) == "#") continue;
      if (name == "point") begin
        found = $sscanf(line, "%s %g %g", name, temperature, point_vdd);
        if (found != 3) $fatal(1, "siklo: bad point line in %s: %s", path, line);
        if (point_total == 0 && entries > 0)
          $fatal(1, "siklo: entries before the first point line in %s", path);
        if (point_total == Points) $fatal(1, "siklo: more than %0d points in %s", Points, path);
        point = point_total;
        point_total = point_total + 1;
        preset_point(point, 1'b0);
        point_temperature[point] = temperature;
        point_supply[point] = point_vdd;
        continue;
      end
      entries = entries + 1;
      if (name == "pole") begin
        found = $sscanf(line, "%s %s %g %g %g %g", name, function_name, p_re, p_im, r_re, r_im);
        if (found != 6) $fatal(1, "siklo: bad pole line in %s: %s", path, line);
        index = function_index(function_name);
        if (index < 0) $fatal(1, "siklo: unknown function %s in %s", function_name, path);
        add_point_pole(point, index, p_re, p_im, r_re, r_im);
      end else if (name == "direct") begin
        found = $sscanf(line, "%s %s %g", name, function_name, value);
        if (found != 3) $fatal(1, "siklo: bad direct line in %s: %s", path, line);
        index = function_index(function_name);
        if (index < 0) $fatal(1, "siklo: unknown function %s in %s", function_name, path);
        point_direct[point][index] = value;
      end else if (trim_index(name) >= 0) begin
        found = $sscanf(line, "%s %d %g", name, each, value);
        if (found != 3 || each < 0 || each > 7) $fatal(1, "siklo: bad line in %s: %s", path, line);
        point_trim[point][trim_index(name)][each] = value;
      end else begin
        found = $sscanf(line, "%s %g", name, value);
        if (found != 2) $fatal(1, "siklo: bad line in %s: %s", path, line);
        index = scalar_index(name);
        if (index < 0) $fatal(1, "siklo: unknown parameter %s in %s", name, path);
        point_value[point][index] = value;
      end
    end
    $fclose(file);
    if (point_total == 0) point_total = 1;
    if (point_total != 1 && point_total != 5)
      $fatal(1, "siklo: %s holds %0d points, but the model takes one or five", path, point_total);
  endtask

  // INTERPOLATION
  // The first of five points lies inside the rectangle of the other four, and the triangles that
  // it makes with each side of the rectangle cover it. The weights are barycentric in the
  // triangle that holds the clamped temperature and supply.
  task automatic weigh(input real temperature, input real point_vdd);
    real t_low, t_high, v_low, v_high, t, v, a_t, a_v, b_t, b_v, c_t, c_v, den, wa, wb, wc;
    bit found;
    for (int point = 0; point < Points; point++) weight[point] = 0.0;
    if (point_total == 1) begin
      weight[0] = 1.0;
      return;
    end
    t_low = point_temperature[1];
    t_high = point_temperature[1];
    v_low = point_supply[1];
    v_high = point_supply[1];
    for (int point = 2; point < 5; point++) begin
      if (point_temperature[point] < t_low) t_low = point_temperature[point];
      if (point_temperature[point] > t_high) t_high = point_temperature[point];
      if (point_supply[point] < v_low) v_low = point_supply[point];
      if (point_supply[point] > v_high) v_high = point_supply[point];
    end
    t = temperature < t_low ? t_low : temperature > t_high ? t_high : temperature;
    v = point_vdd < v_low ? v_low : point_vdd > v_high ? v_high : point_vdd;
    if (t != temperature && !temperature_told) begin
      temperature_told = 1'b1;
      $warning("siklo: TEMPERATURE: %.1f C is outside the file's %.1f to %.1f C, so the model takes %.1f C",
               temperature, t_low, t_high, t);
    end

    // Normalised coordinates keep the two axes alike.
    a_t = (point_temperature[0] - t_low) / (t_high - t_low);
    a_v = (point_supply[0] - v_low) / (v_high - v_low);
    t = (t - t_low) / (t_high - t_low);
    v = (v - v_low) / (v_high - v_low);
    found = 1'b0;
    for (int first = 1; first < 5 && !found; first++)
      for (int second = first + 1; second < 5 && !found; second++)
        if (point_temperature[first] == point_temperature[second] ||
            point_supply[first] == point_supply[second]) begin
          b_t = (point_temperature[first] - t_low) / (t_high - t_low);
          b_v = (point_supply[first] - v_low) / (v_high - v_low);
          c_t = (point_temperature[second] - t_low) / (t_high - t_low);
          c_v = (point_supply[second] - v_low) / (v_high - v_low);
          den = (b_v - c_v) * (a_t - c_t) + (c_t - b_t) * (a_v - c_v);
          wa = ((b_v - c_v) * (t - c_t) + (c_t - b_t) * (v - c_v)) / den;
          wb = ((c_v - a_v) * (t - c_t) + (a_t - c_t) * (v - c_v)) / den;
          wc = 1.0 - wa - wb;
          if (wa > -1e-9 && wb > -1e-9 && wc > -1e-9) begin
            found = 1'b1;
            weight[0] = wa;
            weight[first] = wb;
            weight[second] = wc;
          end
        end
    if (!found) $fatal(1, "siklo: the five points in %s do not make a rectangle around the first", PARAMETERS);

    // A point that is met exactly takes its own values unchanged.
    for (int point = 0; point < 5; point++)
      if (weight[point] > 1.0 - 1e-9) begin
        for (int other = 0; other < 5; other++) weight[other] = 0.0;
        weight[point] = 1.0;
      end else if (weight[point] < 1e-12) weight[point] = 0.0;
  endtask

  // Each function is the weighted sum of the points' functions. A pole that several points share
  // is kept once with their summed residues.
  task automatic combine(input int function_number);
    real pole[3*Sections][4];
    real direct;
    int count, match;
    count = 0;
    direct = 0.0;
    for (int point = 0; point < point_total; point++)
      if (weight[point] != 0.0) begin
        direct = direct + weight[point] * point_direct[point][function_number];
        for (int section = 0; section < point_count[point][function_number]; section++) begin
          match = -1;
          for (int each = 0; each < count; each++)
            if (pole[each][0] == point_pole[point][function_number][section][0] &&
                pole[each][1] == point_pole[point][function_number][section][1]) match = each;
          if (match < 0) begin
            match = count;
            count = count + 1;
            pole[match][0] = point_pole[point][function_number][section][0];
            pole[match][1] = point_pole[point][function_number][section][1];
            pole[match][2] = 0.0;
            pole[match][3] = 0.0;
          end
          pole[match][2] = pole[match][2] + weight[point] * point_pole[point][function_number][section][2];
          pole[match][3] = pole[match][3] + weight[point] * point_pole[point][function_number][section][3];
        end
      end
    case (function_number)
      H21First: begin
        h21_first.clear();
        h21_first.direct = direct;
        for (int each = 0; each < count; each++)
          h21_first.add_pole(pole[each][0], pole[each][1], pole[each][2], pole[each][3]);
        h21_first.discretise(k);
      end
      ZFirst: begin
        z_first.clear();
        z_first.direct = direct;
        for (int each = 0; each < count; each++)
          z_first.add_pole(pole[each][0], pole[each][1], pole[each][2], pole[each][3]);
        z_first.discretise(k);
      end
      H21Second: begin
        h21_second.clear();
        h21_second.direct = direct;
        for (int each = 0; each < count; each++)
          h21_second.add_pole(pole[each][0], pole[each][1], pole[each][2], pole[each][3]);
        h21_second.discretise(k);
      end
      default: begin
        z_second.clear();
        z_second.direct = direct;
        for (int each = 0; each < count; each++)
          z_second.add_pole(pole[each][0], pole[each][1], pole[each][2], pole[each][3]);
        z_second.discretise(k);
      end
    endcase
  endtask

  task automatic apply();
    real value[Scalars];
    for (int index = 0; index < Scalars; index++) begin
      value[index] = 0.0;
      for (int point = 0; point < point_total; point++)
        if (weight[point] != 0.0) value[index] = value[index] + weight[point] * point_value[point][index];
    end
    vcm = value[Vcm];
    vpd_p = value[VpdP];
    vpd_n = value[VpdN];
    tau_bias = value[TauBias];
    iref_min = value[IrefMin];
    gfb = value[Gfb];
    gff = value[Gff];
    g1 = value[G1];
    gx = value[Gx];
    gv = value[Gv];
    gb = value[Gb];
    go = value[Go];
    cv = value[Cv];
    co = value[Co];
    gclamp_first = value[GclampFirst];
    gclamp_second = value[GclampSecond];
    dac_c = value[DacC];
    dac_r = value[DacR];
    load_r = value[LoadR];
    load_c = value[LoadC];
    vout_max = value[VoutMax];
    vout_min = value[VoutMin];
    v1_max = value[V1Max];
    v1_min = value[V1Min];
    idd_off = value[IddOff];
    idd_bias = value[IddBias];
    idd_active = value[IddActive];
    t_bias_delay = value[TBiasDelay];
    for (int each = 0; each < 8; each++) begin
      c1[each] = 0.0;
      c2[each] = 0.0;
      cx[each] = 0.0;
      cb[each] = 0.0;
      for (int point = 0; point < point_total; point++)
        if (weight[point] != 0.0) begin
          c1[each] = c1[each] + weight[point] * point_trim[point][C1][each];
          c2[each] = c2[each] + weight[point] * point_trim[point][C2][each];
          cx[each] = cx[each] + weight[point] * point_trim[point][Cx][each];
          cb[each] = cb[each] + weight[point] * point_trim[point][Cb][each];
        end
    end
    for (int function_number = 0; function_number < 4; function_number++) combine(function_number);

    // Each op amp clips at its own levels about the common mode. V1 swings wider than the
    // output, whose level the loop sets once OA1 clips. The half circuit is symmetric, so the
    // nearer level sets both sides.
    limit_first = (v1_max - vcm < vcm - v1_min) ? v1_max - vcm : vcm - v1_min;
    limit_second = (vout_max - vcm < vcm - vout_min) ? vout_max - vcm : vcm - vout_min;
    if (limit_first <= 0.0 || limit_second <= 0.0)
      $fatal(1, "siklo: vcm %g V is not between the clipping levels of the file", vcm);
    bias_step = 1.0 - $exp(-StepSeconds / tau_bias);
    prepared = -1;
    reset_network();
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
  task automatic prepare(input int trim_code, input logic clamped);
    real y1, y2, yx, yv, yb, yo, az, bz;
    g_clamp1 = clamped ? gclamp_first : 0.0;
    g_clamp2 = clamped ? gclamp_second : 0.0;
    g_load = 2.0 / load_r;
    gc1 = k * c1[trim_code];
    gc2 = k * c2[trim_code];
    gcx = k * (cx[trim_code] + dac_c);
    gcv = k * cv;
    gcb = k * cb[trim_code];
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
    prepared = 2 * trim_code + (clamped ? 1 : 0);
  endtask

  // POWERED DOWN
  // The clamp shorts C1 and C2 in OFF and the amplifiers are off, so the network holds no state.
  task automatic reset_network();
    x = 0.0;
    v1 = 0.0;
    b = 0.0;
    o = 0.0;
    i1 = 0.0;
    i2 = 0.0;
    c1_v = 0.0;
    c1_i = 0.0;
    c2_v = 0.0;
    c2_i = 0.0;
    cx_v = 0.0;
    cx_i = 0.0;
    cv_v = 0.0;
    cv_i = 0.0;
    cb_v = 0.0;
    cb_i = 0.0;
    co_v = 0.0;
    co_i = 0.0;
    h21_first.reset();
    z_first.reset();
    h21_second.reset();
    z_second.reset();
  endtask

  // OUTPUT CLIPPING
  // An amplifier past its level becomes a source at that level. Its equation gets the extra
  // source voltage that puts the node there, which is one more column of the inverse, and its
  // gain section is moved by the same amount so that it does not wind up.
  task automatic saturate(output real shift_first, output real shift_second);
    real free[4], target_first, target_second, det;
    bit first, second;
    for (int row = 0; row < 4; row++) free[row] = node[row];
    first = 1'b0;
    second = 1'b0;
    target_first = 0.0;
    target_second = 0.0;
    shift_first = 0.0;
    shift_second = 0.0;
    for (int pass = 0; pass < 2; pass++) begin
      if (!second && (node[3] > limit_second || node[3] < -limit_second)) begin
        second = 1'b1;
        target_second = node[3] > 0.0 ? limit_second : -limit_second;
      end
      if (!first && (node[1] > limit_first || node[1] < -limit_first)) begin
        first = 1'b1;
        target_first = node[1] > 0.0 ? limit_first : -limit_first;
      end
      if (first && second) begin
        det = inverse[1][2] * inverse[3][3] - inverse[1][3] * inverse[3][2];
        shift_first = ((target_first - free[1]) * inverse[3][3] - (target_second - free[3]) * inverse[1][3]) / det;
        shift_second = ((target_second - free[3]) * inverse[1][2] - (target_first - free[1]) * inverse[3][2]) / det;
      end else if (second) shift_second = (target_second - free[3]) / inverse[3][3];
      else if (first) shift_first = (target_first - free[1]) / inverse[1][2];
      for (int row = 0; row < 4; row++)
        node[row] = free[row] + inverse[row][2] * shift_first + inverse[row][3] * shift_second;
    end
  endtask

  // RULES
  task automatic report(input int rule, input string seen);
    if (reported[rule]) return;
    reported[rule] = 1'b1;
    $warning("siklo: %s: %s", rule_name(rule), seen);
  endtask

  // Each bit is tested alone, because Icarus reads $isunknown of a concatenation as unknown.
  function automatic bit sequencer_unknown();
    return $isunknown(bias_on) || $isunknown(clamp) || $isunknown(ready);
  endfunction

  function automatic real microseconds();
    return $realtime / 1000.0;
  endfunction

  always @(posedge clk) begin
    clock_previous = clock_last;
    clock_last = $realtime;
    clock_edges = clock_edges + 1;
  end

  // A burst starts at the first step that sees EN high after a step that did not, or after a rise
  // of EN, so that a low pulse between two steps still restarts it. Whether the step or the EN
  // edge at the same time comes first does not matter.
  always @(posedge en)
    if (!starting) begin
      en_rises = en_rises + 1;
      en_rise_time = $realtime;
    end

  // The supply and the IREF history are read at the start of a burst. An EN that is high from
  // time zero has its sequencer judged at the first CLK edge instead, because RST_N may still
  // reset it before then.
  task automatic start_burst(input real rise_time, input bit rose);
    real worst, worst_value, deviation;
    burst_open = 1'b1;
    en_time = rise_time;
    foreach (reported[rule]) reported[rule] = 1'b0;
    burst_trim = trim;
    clock_judged = clock_edges;
    if (rose && sequencer_unknown())
      report(PowerOn, $sformatf("EN rose at %.3f us with the sequencer unknown, so RST_N was not low since power-up",
                                en_time / 1000.0));
    weigh(TEMPERATURE, supply);
    apply();
    worst = 0.0;
    worst_value = iref;
    for (int sample = 0; sample < history_count; sample++) begin
      deviation = iref_history[sample] - iref;
      if (deviation < 0.0) deviation = -deviation;
      if (deviation > worst) begin
        worst = deviation;
        worst_value = iref_history[sample];
      end
    end
    if (worst > IrefSettling * (iref < 0.0 ? -iref : iref))
      report(IrefSettled, $sformatf("IREF %.3f uA when EN rose at %.3f us, but %.3f uA within the 1 us before",
                                    iref * 1e6, en_time / 1000.0, worst_value * 1e6));
  endtask

  // A rule already reported in this burst is not tested again, which also saves its message.
  task automatic check();
    real common, quiet;
    if (!reported[PowerOn] && supply < SupplyLow && rst_n !== 1'b0)
      report(PowerOn, $sformatf("RST_N %b with VDD - VSS at %.3f V at %.3f us", rst_n, supply, microseconds()));
    if (!reported[EnKnown] && rst_n !== 1'b0 && $isunknown(en))
      report(EnKnown, $sformatf("EN %b with RST_N %b at %.3f us", en, rst_n, microseconds()));
    if (!burst_open) return;
    if (!reported[RstKnown] && $isunknown(rst_n))
      report(RstKnown, $sformatf("RST_N %b at %.3f us", rst_n, microseconds()));
    if (!reported[ClkKnown] && $isunknown(clk))
      report(ClkKnown, $sformatf("CLK %b at %.3f us", clk, microseconds()));
    if (!reported[TrimKnown] && $isunknown(trim))
      report(TrimKnown, $sformatf("TRIM %b at %.3f us", trim, microseconds()));
    else if (!reported[TrimStatic] && !$isunknown(trim) && trim !== burst_trim)
      report(TrimStatic, $sformatf("TRIM changed from %0d to %0d at %.3f us, after EN rose at %.3f us",
                                   burst_trim, trim, microseconds(), en_time / 1000.0));
    if (!reported[IrefRange] && (iref < IrefLow || iref > IrefHigh))
      report(IrefRange, $sformatf("IREF %.3f uA at %.3f us", iref * 1e6, microseconds()));
    if (!reported[SupplyRange] && (supply < SupplyLow || supply > SupplyHigh))
      report(SupplyRange, $sformatf("VDD - VSS %.3f V at %.3f us", supply, microseconds()));
    common = 0.5 * (inp + inn);
    if (!reported[DacCommonMode] && (common < CommonLow || common > CommonHigh))
      report(DacCommonMode, $sformatf("INP and INN sink %.3f uA in common mode at %.3f us", common * 1e6,
                                      microseconds()));

    // CLK
    if (clock_edges != clock_judged) begin
      clock_judged = clock_edges;
      if (!reported[PowerOn] && rst_n === 1'b1 && sequencer_unknown())
        report(PowerOn, $sformatf("CLK rose at %.3f us with EN high and the sequencer unknown", clock_last / 1000.0));
      if (!reported[ClkPeriod] && clock_previous >= en_time &&
          (clock_last - clock_previous < ClockShortest || clock_last - clock_previous > ClockLongest))
        report(ClkPeriod, $sformatf("CLK period %.3f ns ending at %.3f us", clock_last - clock_previous,
                                    clock_last / 1000.0));
    end
    quiet = $realtime - (clock_last > en_time ? clock_last : en_time);
    if (!reported[ClkPeriod] && quiet > ClockLongest)
      report(ClkPeriod, $sformatf("no rising CLK edge for %.3f ns at %.3f us", quiet, microseconds()));
  endtask

  // ONE STEP
  // Every capacitor is a trapezoidal companion, i = K*C*v + J with J = -K*C*v_last - i_last, the
  // same bilinear map as the amplifier sections. This keeps the whole model one bilinear transform
  // of its equations, stable for the amplifiers' poles near 1 GHz at any step.
  task automatic advance();
    logic clamped, powered, unknown;
    real isig, jc1, jc2, jcx, jcv, jcb, jco, shift_first, shift_second;

    supply = vdd - vss;
    if (en === 1'b1) begin
      if (!burst_open) start_burst(en_rises == en_rises_seen ? $realtime : en_rise_time, en_was_low);
      else if (en_rises != en_rises_seen && en_rise_time > en_time) start_burst(en_rise_time, 1'b1);
    end else begin
      burst_open = 1'b0;
      en_was_low = 1'b1;
    end
    en_rises_seen = en_rises;
    check();

    if (bias_on === 1'b1) begin
      if (!$isunknown(trim)) code = int'(trim);
      clamped = (clamp === 1'b1);
      if (prepared != 2 * code + (clamped ? 1 : 0)) prepare(code, clamped);
      idle = 1'b0;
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
      shift_first = 0.0;
      shift_second = 0.0;
      if (node[1] > limit_first || node[1] < -limit_first || node[3] > limit_second ||
          node[3] < -limit_second)
        saturate(shift_first, shift_second);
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
      if (shift_first != 0.0) h21_first.shift(shift_first);
      if (shift_second != 0.0) h21_second.shift(shift_second);
    end else if (!idle) begin
      reset_network();
      idle = 1'b1;
    end

    // BIAS, SUPPLY CURRENT AND OUTPUT PINS
    // The output common mode stays at its powered-down level for t_bias_delay after the bias
    // turns on and then follows one first-order lag. It goes down as the same lag at once.
    powered = (bias_on === 1'b1) && iref > iref_min && supply >= SupplyLow;
    bias_time = powered ? bias_time + StepSeconds : 0.0;
    bias = bias + (((powered && bias_time >= t_bias_delay) ? 1.0 : 0.0) - bias) * bias_step;
    unknown = $isunknown(bias_on) || (bias_on === 1'b1 && ($isunknown(clamp) || $isunknown(trim)));
    if (unknown) begin
      outp = unknown_level;
      outn = unknown_level;
      idd = unknown_level;
    end else begin
      outp = vss + (1.0 - bias) * vpd_p + bias * (vcm + o);
      outn = vss + (1.0 - bias) * vpd_n + bias * (vcm - o);
      idd = powered ? (clamp === 1'b1 ? idd_bias : idd_active) : idd_off;
    end

    iref_history[history_next] = iref;
    history_next = (history_next == HistorySteps - 1) ? 0 : history_next + 1;
    if (history_count < HistorySteps) history_count = history_count + 1;
  endtask

  // START
  initial begin
    unknown_level = $bitstoreal(64'h7ff8_0000_0000_0000);
    k = 2.0 * Pi * WarpHz / $tan(Pi * WarpHz * StepSeconds);
    presets();
    point_total = 1;
    preset_point(0, 1'b1);
    if (PARAMETERS != "") load(PARAMETERS);
    weigh(TEMPERATURE, 1.8);
    apply();
    outp = vss + vpd_p;
    outn = vss + vpd_n;
    idd = idd_off;
    #(StartHold);
    starting = 1'b0;
    weigh(TEMPERATURE, vdd - vss);
    apply();
    #(Step - StartHold);
    forever begin
      advance();
      #(Step);
    end
  end

endmodule
