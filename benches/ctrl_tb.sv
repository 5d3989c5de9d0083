// Control sequencer testbench
`timescale 1ns / 1ps

module ctrl_tb;

  // Waits of the sequence in clocks: from the mute to the code's change, and the settling waits
  // (switches on in band 0, off in band 1), the longer one; the clock at 32 MHz
  localparam int MUTE = 6;
  localparam int SETTLE_ON = 24;
  localparam int SETTLE_OFF = 75;
  localparam int SETTLE = SETTLE_OFF;
  localparam realtime HALF = 15.625ns;

  logic clk = 1'b0, rst_n = 1'b1, band = 1'b0, pd = 1'b0;
  logic mute, imn_on, omn_on;

  stebra_ctrl dut (.*);

  int failures = 0;
  int checks = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("ctrl_tb: FAIL at %0t ps: %s", $time, message);
  endtask

  // Reference model of the sequence, as the clocks after PD or reset fall see it
  typedef struct {
    int edges;        // clocks since the clear fell, up to 3
    bit seen_new;     // BAND at the last clock
    bit seen_old;     // BAND one clock earlier: what the sequencer acts on
    bit muted;
    bit code;         // band whose switch code is driven
    int waited;       // clocks since the code was loaded
  } model_t;

  model_t candidates[$];
  bit lost = 1'b0;

  function automatic model_t cleared();
    model_t state;
    state.edges = 0;
    state.seen_new = 1'b0;
    state.seen_old = 1'b0;
    state.muted = 1'b1;
    state.code = 1'b0;
    state.waited = 0;
    return state;
  endfunction

  function automatic int settle_of(bit code);
    return code ? SETTLE_OFF : SETTLE_ON;
  endfunction

  function automatic model_t step(model_t state, bit sampled_band, bit clear);
    model_t next = state;
    if (clear) return cleared();
    if (state.edges < 3) next.edges = state.edges + 1;
    next.seen_new = sampled_band;
    next.seen_old = state.seen_new;

    // Act from the third clock after the clear fell
    if (state.edges >= 2) begin
      if (state.seen_old != state.code) begin
        if (!state.muted) begin
          next.muted = 1'b1;
          next.waited = 0;
        end else if (state.waited >= MUTE - 1) begin
          next.code = state.seen_old;
          next.waited = 0;
        end else begin
          next.waited = state.waited + 1;
        end
      end else if (state.muted) begin
        next.waited = state.waited + 1;
        if (next.waited >= settle_of(state.code)) next.muted = 1'b0;
      end
    end
    return next;
  endfunction

  function automatic bit same(model_t a, model_t b);
    return a.edges == b.edges && a.seen_new == b.seen_new && a.seen_old == b.seen_old &&
           a.muted == b.muted && a.code == b.code && a.waited == b.waited;
  endfunction

  // Add a state to the next candidates unless it is there already
  model_t next_candidates[$];

  function automatic void keep(model_t state);
    foreach (next_candidates[i]) if (same(next_candidates[i], state)) return;
    next_candidates.push_back(state);
  endfunction

  // Compare the outputs with every candidate and drop those that disagree
  task automatic compare(string where);
    model_t agreeing[$];
    bit clear = pd | ~rst_n;
    checks++;
    if (clear) begin
      candidates = '{cleared()};
      lost = 1'b0;
    end
    if (clear && mute !== 1'b1) fail($sformatf("%s: mute is %b with PD %b and RST_N %b", where, mute, pd, rst_n));
    if ($isunknown({mute, imn_on, omn_on})) fail($sformatf("%s: unknown output %b%b%b", where, mute, imn_on, omn_on));
    if (lost) return;
    foreach (candidates[i]) begin
      if (mute === (pd | candidates[i].muted) && imn_on === !candidates[i].code && omn_on === !candidates[i].code)
        agreeing.push_back(candidates[i]);
    end
    if (agreeing.size() == 0) begin
      fail($sformatf("%s: mute %b, imn_on %b, omn_on %b; the model expects mute %b, code %b (of %0d candidates)",
                     where, mute, imn_on, omn_on, pd | candidates[0].muted, candidates[0].code, candidates.size()));
      lost = 1'b1;
    end else begin
      candidates = agreeing;
    end
  endtask

  // Advance the model by one rising edge; inputs that move at the edge give two candidates each
  task automatic advance(bit band_before, bit clear_before, bit band_after, bit clear_after);
    next_candidates.delete();
    foreach (candidates[i]) begin
      keep(step(candidates[i], band_before, clear_before));
      keep(step(candidates[i], band_after, clear_before));
      keep(step(candidates[i], band_before, clear_after));
      keep(step(candidates[i], band_after, clear_after));
    end
    candidates = next_candidates;
  endtask

  // Drive one clock period, optionally moving inputs in the same time step as the rising edge
  task automatic tick(bit move = 1'b0, bit pd_new = 1'b0, bit band_new = 1'b0, bit rst_new = 1'b1);
    #(HALF / 2);
    if (move) begin
      advance(band, pd | ~rst_n, band_new, pd_new | ~rst_new);
      clk = 1'b1;
      pd = pd_new;
      band = band_new;
      rst_n = rst_new;
    end else begin
      advance(band, pd | ~rst_n, band, pd | ~rst_n);
      clk = 1'b1;
    end
    #1 compare("after a rising edge");
    #(HALF - 1ns) clk = 1'b0;
    #(HALF / 2);
  endtask

  task automatic clocks(int count);
    repeat (count) tick();
  endtask

  // Move inputs between edges and check at once, without a clock
  task automatic set_pd(bit value);
    pd = value;
    #1ps;
    if (value && mute !== 1'b1) fail("mute did not rise within 1 ps of PD");
    #1 compare("after PD moved");
  endtask

  task automatic set_reset(bit value);
    rst_n = value;
    #1ps;
    if (!value && mute !== 1'b1) fail("mute did not rise within 1 ps of RST_N");
    #1 compare("after RST_N moved");
  endtask

  task automatic set_band(bit value);
    band = value;
    #1 compare("after BAND moved");
  endtask

  task automatic expect_released(bit which, string where);
    if (mute !== 1'b0) fail($sformatf("%s: still muted", where));
    if (imn_on !== !which || omn_on !== !which) fail($sformatf("%s: switch code %b%b for band %b", where, imn_on, omn_on, which));
  endtask

  // Run until released and check the band; never longer than PD release, resynchronisation and the wait
  task automatic settle_in(bit which, string where);
    clocks(SETTLE + MUTE + 8);
    expect_released(which, where);
  endtask

  // Monitor the code against the mute, independently of the model
  bit watching = 1'b0;
  int since_code;
  int since_clear;
  realtime mute_rose;
  logic [1:0] code_seen;

  int since_mute;

  always @(posedge clk) begin
    since_code++;
    since_mute++;
    if (pd || !rst_n) since_clear = 0;
    else since_clear++;
  end

  always @(pd or rst_n) since_clear = 0;

  always @(posedge mute) begin
    mute_rose = $realtime;
    since_mute = 0;
  end

  always @(imn_on or omn_on) begin
    if (watching && !(pd || !rst_n) && {imn_on, omn_on} !== code_seen) begin
      if (mute !== 1'b1 || mute_rose == $realtime)
        fail($sformatf("the switch code changed to %b%b with the mute released", imn_on, omn_on));
      else if (since_mute < MUTE)
        fail($sformatf("the switch code changed %0d clocks after the mute rose", since_mute));
    end
    code_seen = {imn_on, omn_on};
    since_code = 0;
  end

  always @(negedge mute) begin
    if (watching && !(pd || !rst_n)) begin
      if (since_code < settle_of(code_seen == 2'b00))
        fail($sformatf("mute released %0d clocks after the switch code changed", since_code));
      if (since_clear < settle_of(code_seen == 2'b00))
        fail($sformatf("mute released %0d clocks after PD or reset fell", since_clear));
    end
  end

  // Scenarios
  int seed = 12345;
  int rounds;
  int action;
  realtime pulse_widths[4] = '{1ps, 1ns, 10ns, 300ns};

  // Draw from the bench's own seeded sequence
  function automatic int pick(int low, int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  initial begin
    candidates = '{cleared()};
    if (dut.MUTE_CYCLES != MUTE || dut.SETTLE_ON_CYCLES != SETTLE_ON || dut.SETTLE_OFF_CYCLES != SETTLE_OFF)
      fail($sformatf("the RTL waits %0d, %0d and %0d clocks, the bench expects %0d, %0d and %0d",
                     dut.MUTE_CYCLES, dut.SETTLE_ON_CYCLES, dut.SETTLE_OFF_CYCLES, MUTE, SETTLE_ON, SETTLE_OFF));

    $display("ctrl_tb: reset and first release in band 0");
    #1 set_reset(1'b0);
    code_seen = {imn_on, omn_on};
    watching = 1'b1;
    clocks(3);
    set_reset(1'b1);
    clocks(SETTLE_ON + 1);
    if (mute !== 1'b1) fail("released earlier than PD release, resynchronisation and the wait");
    settle_in(1'b0, "after reset");

    $display("ctrl_tb: band changes under drive");
    set_band(1'b1);
    clocks(2);
    if (mute !== 1'b0) fail("muted before BAND passed its two synchroniser flops");
    clocks(1);
    if (mute !== 1'b1) fail("not muted three clocks after BAND rose");
    settle_in(1'b1, "band 0 to 1");
    set_band(1'b0);
    settle_in(1'b0, "band 1 to 0");

    $display("ctrl_tb: band changes while settling");
    for (int k = 0; k < SETTLE + 4; k += 7) begin
      set_band(1'b1);
      clocks(k);
      set_band(1'b0);
      clocks(k % 5);
      set_band(1'b1);
      settle_in(1'b1, $sformatf("second change %0d clocks after the first", k));
      set_band(1'b0);
      settle_in(1'b0, "back to band 0");
    end

    $display("ctrl_tb: band pulses shorter than a clock");
    #3 set_band(1'b1);
    #5 set_band(1'b0);
    clocks(SETTLE + 8);
    expect_released(1'b0, "after a short band pulse");

    $display("ctrl_tb: band change during PD with CLK stopped");
    set_pd(1'b1);
    #100 set_band(1'b1);
    #100 set_pd(1'b0);
    #2000 compare("PD released with CLK stopped");
    if (mute !== 1'b1) fail("mute released without a clock after PD");
    if (imn_on !== 1'b1) fail("the switch code left band 0 without a clock");
    settle_in(1'b1, "band changed during PD");

    $display("ctrl_tb: band changed back during PD with CLK stopped");
    set_pd(1'b1);
    #50 set_band(1'b0);
    #50 set_pd(1'b0);
    #500 compare("PD released with CLK stopped");
    settle_in(1'b0, "band changed back during PD");

    $display("ctrl_tb: PD pulses with CLK stopped");
    foreach (pulse_widths[i]) begin
      set_pd(1'b1);
      #(pulse_widths[i]) set_pd(1'b0);
      #100 compare("after a PD pulse with CLK stopped");
      if (mute !== 1'b1) fail($sformatf("mute released after a %0t PD pulse with CLK stopped", pulse_widths[i]));
    end
    set_band(1'b1);
    set_pd(1'b1);
    #10 set_pd(1'b0);
    settle_in(1'b1, "after PD pulses");

    $display("ctrl_tb: PD pulses while settling");
    for (int k = 1; k < SETTLE + 4; k += 9) begin
      set_band(!band);
      clocks(k);
      set_pd(1'b1);
      #20 set_pd(1'b0);
      settle_in(band, $sformatf("PD pulse %0d clocks after a band change", k));
    end

    $display("ctrl_tb: PD released at a clock edge");
    for (int which = 0; which < 2; which++) begin
      set_band(which[0]);
      set_pd(1'b1);
      clocks(2);
      tick(1'b1, 1'b0, which[0], 1'b1);
      clocks(settle_of(which[0]));
      if (mute !== 1'b1) fail("released before the wait after PD fell at an edge");
      settle_in(which[0], "PD released at an edge");
    end
    $display("ctrl_tb: PD and BAND moving at the same clock edge");
    set_pd(1'b1);
    clocks(1);
    tick(1'b1, 1'b0, 1'b0, 1'b1);
    settle_in(1'b0, "PD and BAND at an edge");
    tick(1'b1, 1'b0, 1'b1, 1'b1);
    settle_in(1'b1, "BAND at an edge under drive");

    $display("ctrl_tb: reset in every state");
    for (int k = 0; k < SETTLE + 6; k++) begin
      set_band(!band);
      clocks(k);
      #3 set_reset(1'b0);
      clocks(k % 3);
      set_reset(1'b1);
      settle_in(band, $sformatf("reset %0d clocks after a band change", k));
    end
    for (int k = 0; k < 6; k++) begin
      set_pd(1'b1);
      clocks(1);
      set_pd(1'b0);
      clocks(k);
      set_reset(1'b0);
      set_reset(1'b1);
      settle_in(band, $sformatf("reset %0d clocks after PD fell", k));
    end
    set_reset(1'b0);
    tick(1'b1, 1'b0, band, 1'b1);
    settle_in(band, "reset released at an edge");

    $display("ctrl_tb: random inputs, seed %0d", seed);
    for (rounds = 0; rounds < 20000; rounds++) begin
      action = pick(0, 9);
      case (action)
        0, 1:    set_band(1'(pick(0, 1)));
        2:       begin set_pd(1'b1); #(pick(1, 200)); set_pd(1'b0); end
        3:       begin set_reset(1'b0); #(pick(1, 200)); set_reset(1'b1); end
        4:       tick(1'b1, 1'(pick(0, 1)), 1'(pick(0, 1)), 1'b1);
        5:       #(pick(1, 3000)) compare("with CLK stopped");
        default: clocks(pick(1, SETTLE + 10));
      endcase
      if (rounds % 4000 == 3999) $display("ctrl_tb: %0d random steps, %0d checks, failures so far %0d", rounds + 1, checks, failures);
    end
    set_pd(1'b0);
    set_reset(1'b1);
    settle_in(band, "after the random inputs");

    $display("ctrl_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
