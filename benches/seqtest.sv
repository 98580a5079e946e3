// Self-checking testbench of the wake-up sequencer inside the real-number model.

`timescale 1ns / 1ps

module seqtest;

  localparam realtime Period = 62.5;
  localparam realtime Sample = 0.01;  // after an event, for the flops to settle
  localparam realtime Watchdog = 400_000;
  localparam int BiasCycles = 16;
  localparam int SettleCycles = 40;
  localparam int ReleaseEdge = 2;
  localparam int MessageLimit = 20;

  typedef enum int {
    OffState,
    BiasState,
    SettleState,
    ReadyState
  } state_e;

  // PINS

  real        inp = 50.0e-6;  // DAC common mode
  real        inn = 50.0e-6;
  real        iref = 10.0e-6;
  real        vdd = 1.8;
  real        vss = 0.0;
  real        outp;
  real        outn;
  real        idd;
  logic       en;
  logic       clk = 1'b0;
  logic       rst_n;
  logic [2:0] trim = 3'd3;
  logic       ready_pin;

  siklo dut (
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
      .ready(ready_pin)
  );

  // CLOCK

  // The time base ticks every half period whether or not CLK runs, so a stopped clock holds its
  // level and restarts on the same grid.
  bit      clock_running = 1'b0;
  realtime clock_edge = 0.0;

  always begin
    #(Period / 2);
    if (clock_running) begin
      clock_edge = $realtime;
      clk = !clk;
    end
  end

  // REFERENCE MODEL

  // The cycle count starts at the rising CLK edge that releases the synchroniser, which is the
  // second rising edge with EN and RST_N both high. BIAS_ON rises there (cycle 0), CLAMP falls at
  // cycle 16 and READY rises at cycle 56.
  // EN rising while CLK is high gives the gated clock a runt edge, which may or may not clock the
  // first synchroniser stage, so the release may then come one edge early.
  int edges = 0;  // rising CLK edges with EN and RST_N high since the last reset
  int release_edge = ReleaseEdge;
  bit runt = 1'b0;

  always @(negedge en or negedge rst_n) begin
    edges = 0;
    release_edge = ReleaseEdge;
    runt = 1'b0;
  end

  always @(posedge en) if (clk && rst_n) runt = 1'b1;

  always @(posedge clk) if (en && rst_n) edges++;

  function automatic state_e expected_state();
    int cycle;
    if (!(en && rst_n) || edges < release_edge) return OffState;
    cycle = edges - release_edge;
    if (cycle < BiasCycles) return BiasState;
    if (cycle < BiasCycles + SettleCycles) return SettleState;
    return ReadyState;
  endfunction

  function automatic logic [2:0] levels(state_e state);  // {bias_on, clamp, ready}
    case (state)
      OffState:    return 3'b010;
      BiasState:   return 3'b110;
      SettleState: return 3'b100;
      default:     return 3'b101;
    endcase
  endfunction

  function automatic logic [2:0] outputs();
    return {dut.sequencer.bias_on, dut.sequencer.clamp, dut.sequencer.ready};
  endfunction

  // CHECKS

  int  failures = 0;
  int  checks = 0;
  int  unknown_outputs = 0;
  int  visits[4];  // checks passed in each state
  bit  checking = 1'b0;
  string scenario = "reset test";

  task automatic fail(string message);
    failures++;
    if (failures <= MessageLimit)
      $display("FAIL at %0.3f ns in %s: %s", $realtime, scenario, message);
  endtask

  function automatic string name_of(int index);
    case (index)
      OffState:    return "OFF";
      BiasState:   return "BIAS";
      SettleState: return "SETTLE";
      default:     return "READY";
    endcase
  endfunction

  function automatic string describe(logic [2:0] seen);
    for (int index = OffState; index <= ReadyState; index++)
      if (seen === levels(state_e'(index))) return name_of(index);
    return "a partial state";
  endfunction

  task automatic check();
    logic [2:0] seen = outputs();
    logic [3:0] pins;
    state_e expected;

    if (runt && edges == 1 && seen[2] === 1'b1) release_edge = 1;
    expected = expected_state();
    checks++;

    // Icarus misreads $isunknown of a concatenation that holds an automatic variable.
    pins = {seen, ready_pin};
    if ($isunknown(pins)) begin
      fail($sformatf("unknown output, bias_on clamp ready %b, READY pin %b", seen, ready_pin));
      return;
    end
    if (ready_pin !== seen[0])
      fail($sformatf("READY pin %b, sequencer ready %b", ready_pin, seen[0]));
    if (seen !== levels(expected))
      fail($sformatf("expected %s at edge %0d, bias_on clamp ready %b (%s)", name_of(expected),
                     edges, seen, describe(seen)));
    else visits[expected]++;
  endtask

  initial
    forever begin
      @(posedge clk or en or rst_n or dut.sequencer.bias_on or dut.sequencer.clamp or
        dut.sequencer.ready or ready_pin);
      #Sample;
      if (checking) check();
    end

  // A scenario also states where it has brought the sequencer, which guards the reference model.
  task automatic expect_state(state_e state);
    logic [2:0] seen = outputs();
    if (seen !== levels(state))
      fail($sformatf("scenario expects %s, bias_on clamp ready %b (%s)", name_of(state), seen,
                     describe(seen)));
  endtask

  // STIMULUS STEPS

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  // Inputs move 10 ns into a half period at the given CLK level, well clear of both edges.
  task automatic phase(bit high);
    if (clk !== high || $realtime > clock_edge + 10) begin
      @(clk);
      if (clk !== high) @(clk);
    end
    #(clock_edge + 10 - $realtime);
  endtask

  task automatic power_up(bit high);
    phase(high);
    en = 1'b1;
  endtask

  task automatic power_down();
    phase(1'b0);
    en = 1'b0;
    cycles(4);
  endtask

  // Middle of a state, as a count of rising CLK edges since EN and RST_N were last both high.
  task automatic go_to(state_e state);
    int target;
    case (state)
      OffState:    target = 1;
      BiasState:   target = release_edge + BiasCycles / 2;
      SettleState: target = release_edge + BiasCycles + SettleCycles / 2;
      default:     target = release_edge + BiasCycles + SettleCycles + 8;
    endcase
    while (edges < target) begin
      @(posedge clk);
      #Sample;
    end
    expect_state(state);
  endtask

  task automatic enable_pulse(realtime width, bit high, state_e state);
    phase(high);
    expect_state(state);
    en = 1'b0;
    #width;
    en = 1'b1;
  endtask

  task automatic reset_pulse(realtime width, bit high);
    phase(high);
    expect_state(ReadyState);
    rst_n = 1'b0;
    #width;
    rst_n = 1'b1;
  endtask

  // SCENARIOS

  realtime widths[2] = '{0.5, 5.0};
  string levels_of_clock[2] = '{"low", "high"};
  logic [3:0] reset_outputs;

  initial begin
    // Reset test
    // EN is high so that the fall of RST_N is an edge on the sequencer's reset. A reset level
    // already low at time zero is missed by flops modelled on the negative edge.
    en = 1'b1;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1;
    reset_outputs = {outputs(), ready_pin};
    foreach (reset_outputs[index]) if ($isunknown(reset_outputs[index])) unknown_outputs++;
    $display("unknown_outputs = %0d", unknown_outputs);
    expect_state(OffState);

    scenario = "EN low";
    en = 1'b0;
    #1 rst_n = 1'b1;
    checking = 1'b1;
    clock_running = 1'b1;
    cycles(4);

    // Normal sequence
    scenario = "normal sequence";
    power_up(1'b0);
    go_to(ReadyState);
    cycles(64);
    expect_state(ReadyState);
    power_down();

    // EN pulses in every state
    foreach (widths[width_index])
      for (int high = 0; high <= 1; high++)
        for (int state = OffState; state <= ReadyState; state++) begin
          scenario = $sformatf("%0.1f ns EN pulse in %s, CLK %s", widths[width_index],
                               name_of(state), levels_of_clock[high]);
          power_up(1'b0);
          go_to(state_e'(state));
          enable_pulse(widths[width_index], high[0], state_e'(state));
          go_to(ReadyState);
          power_down();
        end

    // EN drop in BIAS, CLK running
    scenario = "EN drop in BIAS";
    power_up(1'b0);
    go_to(BiasState);
    phase(1'b1);
    en = 1'b0;
    cycles(16);
    expect_state(OffState);
    power_up(1'b1);
    go_to(ReadyState);
    power_down();

    // EN drop in SETTLE, CLK stopped low
    scenario = "EN drop in SETTLE";
    power_up(1'b0);
    go_to(SettleState);
    phase(1'b1);
    en = 1'b0;
    phase(1'b0);
    clock_running = 1'b0;
    #2000;
    expect_state(OffState);
    clock_running = 1'b1;
    cycles(4);
    power_up(1'b0);
    go_to(ReadyState);
    power_down();

    // EN drop in READY, CLK stopped high at once
    scenario = "EN drop in READY";
    power_up(1'b0);
    go_to(ReadyState);
    phase(1'b1);
    en = 1'b0;
    #5 clock_running = 1'b0;
    #2000;
    expect_state(OffState);
    clock_running = 1'b1;
    cycles(4);
    power_up(1'b0);
    go_to(ReadyState);
    power_down();

    // RST_N pulses in READY
    foreach (widths[width_index]) begin
      scenario = $sformatf("%0.1f ns RST_N pulse in READY", widths[width_index]);
      power_up(1'b0);
      go_to(ReadyState);
      reset_pulse(widths[width_index], 1'b1);
      go_to(ReadyState);
      power_down();
    end

    scenario = "1 us RST_N low in READY, CLK running";
    power_up(1'b0);
    go_to(ReadyState);
    reset_pulse(1000, 1'b0);
    go_to(ReadyState);
    power_down();

    // Coverage
    scenario = "end";
    if (checks == 0) fail("no output was checked");
    foreach (visits[index])
      if (visits[index] == 0) fail($sformatf("%s was never checked", name_of(index)));

    $display("%0d output checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #Watchdog;
    $display("FAIL: the bench did not finish within %0.0f ns", Watchdog);
    $fatal(1);
  end

endmodule
