`timescale 1ns / 1ps

module tb_seq;

  localparam int PERIOD        = 1000;
  localparam int PAIRS         = 3;
  localparam int RANDOM_CLOCKS = 400000;
  localparam int unsigned SEED = 32'h5eed_1a7e;
  localparam int NOTED         = 40;
  localparam int NEVER         = 1 << 30;

  // pair 0 is small, pair 1 has N_HOLD below N_RST and N_FAST above N_HOLD so
  // that its fast windows overlap, and pair 2 has the product's parameters
  localparam int RST[PAIRS]    = '{8, 5, 8};
  localparam int SETTLE[PAIRS] = '{3, 2, 6};
  localparam int HOLD[PAIRS]   = '{12, 3, 16384};
  localparam int FAST[PAIRS]   = '{5, 7, 8192};

  localparam int SMALL   = 0;
  localparam int OVERLAP = 1;
  localparam int PRODUCT = 2;

  localparam bit [PAIRS-1:0] ALL       = '1;
  localparam bit [PAIRS-1:0] SMALL_TWO = 3'b011;

  // output vectors are {bias_en, amp_rst, fast, ready, wake}
  localparam int OUT_AMP_RST = 3;
  localparam int OUT_FAST    = 2;
  localparam int OUT_READY   = 1;
  localparam int OUT_BIAS_EN = 4;
  localparam logic [4:0] POWER_DOWN = 5'b01000;
  localparam logic [4:0] CLOSED     = 5'b11000;
  localparam logic [4:0] EVERY      = 5'b11111;

  localparam int PAUSES[6] = '{1, 2, 3, 7, 12, 36};

  logic clk     = 1'b0;
  logic rst_n   = 1'b1;
  logic en      = 1'b0;
  logic det     = 1'b0;
  logic bias_ok = 1'b0;

  logic [4:0] design_out [PAIRS];
  logic [4:0] model_out [PAIRS];

  for (genvar p = 0; p < PAIRS; p++) begin : pair
    logic bias_en, amp_rst, fast, ready, wake;
    logic model_bias_en, model_amp_rst, model_fast, model_ready, model_wake;

    lw_seq #(
      .N_RST(RST[p]), .N_SETTLE(SETTLE[p]), .N_HOLD(HOLD[p]), .N_FAST(FAST[p])
    ) sequencer (
      .clk, .rst_n, .en, .det, .bias_ok,
      .bias_en, .amp_rst, .fast, .ready, .wake
    );

    lw_seq_model #(
      .N_RST(RST[p]), .N_SETTLE(SETTLE[p]), .N_HOLD(HOLD[p]), .N_FAST(FAST[p])
    ) model (
      .clk, .rst_n, .en, .det, .bias_ok,
      .bias_en(model_bias_en), .amp_rst(model_amp_rst), .fast(model_fast),
      .ready(model_ready), .wake(model_wake)
    );

    assign design_out[p] = {bias_en, amp_rst, fast, ready, wake};
    assign model_out[p]  = {model_bias_en, model_amp_rst, model_fast, model_ready, model_wake};
  end

  int     failures;
  longint checks;
  longint edges    = 0;
  string  scenario = "start";

  // det as sampled by the last two clock edges
  logic det_sampled      = 1'b0;
  logic det_sampled_last = 1'b0;

  // checking

  function automatic string output_name(int index);
    case (index)
      4:       return "bias_en";
      3:       return "amp_rst";
      2:       return "fast";
      1:       return "ready";
      default: return "wake";
    endcase
  endfunction

  // Every task is inlined at each call by default, which made the build take
  // minutes, so the one that formats messages is kept out of line and pure
  function automatic int judge(string scene, string step, int clock, int p, string source,
                               string standard, logic [4:0] actual, logic [4:0] wanted,
                               logic [4:0] care, int earlier, longint edge_index);
    /* verilator no_inline_task */
    int    found;
    string where;
    found = 0;
    where = step;
    if (clock > 0)
      where = $sformatf("%s clock %0d", step, clock);
    for (int b = 0; b < 5; b++)
      if (care[b] && actual[b] !== wanted[b]) begin
        found++;
        if (earlier + found <= NOTED)
          $display("FAIL %0t ns, edge %0d, %s, %s: pair %0d %s %s is %b, %s %b", $time,
                   edge_index, scene, where, p, source, output_name(b), actual[b], standard,
                   wanted[b]);
        if (earlier + found == NOTED)
          $display("further failures are counted only");
      end
    return found;
  endfunction

  function automatic void fail(string what);
    failures++;
    if (failures <= NOTED)
      $display("FAIL %0t ns, edge %0d, %s: %s", $time, edges, scenario, what);
  endfunction

  int         coverage_releases [PAIRS];
  int         coverage_holds [PAIRS];
  int         coverage_offs [PAIRS];
  int         coverage_bias_losses [PAIRS];
  bit         covering = 1'b0;
  logic [4:0] last_model [PAIRS];

  // design against model, every output; an event rather than a task keeps
  // the build small
  event compare_now;

  always @(compare_now) begin
    for (int p = 0; p < PAIRS; p++) begin
      failures += judge(scenario, "against the model", 0, p, "design", "model",
                        design_out[p], model_out[p], EVERY, failures, edges);
      if (covering) begin
        if (last_model[p][OUT_AMP_RST] && !model_out[p][OUT_AMP_RST])
          coverage_releases[p]++;
        if (!last_model[p][OUT_FAST] && model_out[p][OUT_FAST] && !last_model[p][OUT_AMP_RST])
          coverage_holds[p]++;
        if (last_model[p][OUT_READY] && !model_out[p][OUT_BIAS_EN])
          coverage_offs[p]++;
        if (last_model[p][OUT_READY] && !model_out[p][OUT_READY] && model_out[p][OUT_BIAS_EN])
          coverage_bias_losses[p]++;
      end
      last_model[p] = model_out[p];
    end
    checks++;
  end

  // a directed expectation holds for the design and the model alike
  function automatic void expect_pair(int p, logic [4:0] care, logic [4:0] value, string step,
                                      int clock);
    failures += judge(scenario, step, clock, p, "design", "expected", design_out[p], value,
                      care, failures, edges);
    failures += judge(scenario, step, clock, p, "model", "expected", model_out[p], value,
                      care, failures, edges);
  endfunction

  function automatic void expect_all(bit [PAIRS-1:0] mask, logic [4:0] value, string step);
    for (int p = 0; p < PAIRS; p++)
      if (mask[p])
        expect_pair(p, EVERY, value, step, 0);
  endfunction

  // clock and inputs; inputs change in the low phase, away from the edges,
  // and every comparison is followed by a quiet nanosecond so that it never
  // shares a time step with an input change

  task automatic rise();
    clk = 1'b1;
    edges++;
    det_sampled_last = det_sampled;
    det_sampled      = det;
    #1 -> compare_now;
  endtask

  task automatic tick();
    #(PERIOD / 4) rise();
    #(PERIOD / 2 - 1) clk = 1'b0;
    #1 -> compare_now;
    #(PERIOD / 4 - 1);
  endtask

  task automatic ticks(int count);
    repeat (count) tick();
  endtask

  task automatic set_en(logic value);
    en = value;
    #1 -> compare_now;
    #1;
  endtask

  task automatic set_rst_n(logic value);
    rst_n = value;
    #1 -> compare_now;
    #1;
  endtask

  task automatic set_det(logic value);
    det = value;
    #1 -> compare_now;
    #1;
  endtask

  task automatic set_bias(logic value);
    bias_ok = value;
    #1 -> compare_now;
    #1;
  endtask

  task automatic stall(int time_ns);
    #(time_ns) -> compare_now;
    #1;
  endtask

  // power-down and wake-up

  task automatic power_down();
    set_det(1'b0);
    set_en(1'b0);
    expect_all(ALL, POWER_DOWN, "EN low");
    set_rst_n(1'b1);
    set_bias(1'b0);
    repeat (3) begin
      tick();
      expect_all(ALL, POWER_DOWN, "power-down");
    end
  endtask

  task automatic enable_from_power_down();
    power_down();
    set_en(1'b1);
    expect_all(ALL, POWER_DOWN, "EN high before the first clock");
  endtask

  // Checks the wake-up clock by clock after an enable or a reset release.
  // bias_ok is raised before clock bias_clock (never if 0); det stays low.
  task automatic wake_sequence(int bias_clock, int span);
    for (int j = 1; j <= span; j++) begin
      if (j == bias_clock)
        set_bias(1'b1);
      tick();
      for (int p = 0; p < PAIRS; p++) begin
        int opened;
        opened = bias_clock > 0 ? bias_clock + RST[p] + 2 : NEVER;
        expect_pair(p, EVERY, {1'b1, j < opened, j >= opened && j < opened + FAST[p],
                               j >= opened + SETTLE[p], 1'b0}, "wake-up", j);
      end
    end
  endtask

  // listening in pairs 0 and 1 with the release's fast window over
  localparam int LISTEN_CLOCK = 25;

  task automatic listen_small();
    enable_from_power_down();
    wake_sequence(2, LISTEN_CLOCK);
  endtask

  // DET high for length clocks from listening with no fast window, then low.
  // Each run of HOLD sampled highs raises FAST two clocks later.
  task automatic det_burst(int length, int after, bit [PAIRS-1:0] mask);
    set_det(1'b1);
    for (int j = 1; j <= length + after; j++) begin
      if (j == length + 1)
        set_det(1'b0);
      tick();
      for (int p = 0; p < PAIRS; p++) begin
        int holds;
        bit fast_expected;
        if (!mask[p])
          continue;
        holds = (j - 2) / HOLD[p];
        if (holds > length / HOLD[p])
          holds = length / HOLD[p];
        fast_expected = holds >= 1 && j < holds * HOLD[p] + 2 + FAST[p];
        expect_pair(p, EVERY, {1'b1, 1'b0, fast_expected, 1'b1, j >= 2 && j <= length + 1},
                    "DET burst", j);
      end
    end
  endtask

  // DET bursts short of HOLD with pauses between them never raise FAST
  task automatic det_pauses(int high, int pause, int bursts, bit [PAIRS-1:0] mask);
    for (int burst = 0; burst < bursts; burst++)
      for (int j = 1; j <= high + pause; j++) begin
        if (j == 1)
          set_det(1'b1);
        if (j == high + 1)
          set_det(1'b0);
        tick();
        for (int p = 0; p < PAIRS; p++)
          if (mask[p])
            expect_pair(p, EVERY, {1'b1, 1'b0, 1'b0, 1'b1, det_sampled_last}, "DET pauses", j);
      end
  endtask

  // EN or RST_N low from every state

  typedef enum int {
    AT_WAITING, AT_SYNC, AT_RESET, AT_SETTLE, AT_FAST, AT_LISTEN, AT_HOLD_FAST, AT_HOLD_LATE
  } point_t;

  function automatic string point_name(point_t point);
    case (point)
      AT_WAITING:   return "waiting for bias_ok";
      AT_SYNC:      return "bias_ok in the synchroniser";
      AT_RESET:     return "reset";
      AT_SETTLE:    return "settle";
      AT_FAST:      return "listening in the release window";
      AT_LISTEN:    return "listening";
      AT_HOLD_FAST: return "listening in a hold window";
      default:      return "listening after a hold window";
    endcase
  endfunction

  // the points are those of pair 0, with bias_ok sampled from clock 2
  function automatic int point_clock(point_t point);
    case (point)
      AT_WAITING: return 3;
      AT_SYNC:    return 2;
      AT_RESET:   return 7;
      AT_SETTLE:  return 13;
      AT_FAST:    return 16;
      default:    return LISTEN_CLOCK;
    endcase
  endfunction

  task automatic reach(point_t point);
    enable_from_power_down();
    wake_sequence(point == AT_WAITING ? 0 : 2, point_clock(point));
    if (point == AT_HOLD_FAST) begin
      det_burst(HOLD[SMALL] + 2, 0, SMALL_TWO);
      expect_pair(SMALL, EVERY, 5'b10111, "hold window", 0);
    end else if (point == AT_HOLD_LATE) begin
      det_burst(HOLD[SMALL], FAST[OVERLAP] + 4, SMALL_TWO);
    end
  endtask

  task automatic drop(point_t point, bit use_rst_n, bit clock_runs);
    string signal, clock_state;
    if (use_rst_n)
      signal = "RST_N";
    else
      signal = "EN";
    if (clock_runs)
      clock_state = "running";
    else
      clock_state = "stopped";
    scenario = $sformatf("%s low at %s, clock %s", signal, point_name(point), clock_state);
    reach(point);

    // mid-cycle, so only the asynchronous path can act
    #(PERIOD / 8);
    if (use_rst_n)
      set_rst_n(1'b0);
    else
      set_en(1'b0);
    expect_all(ALL, POWER_DOWN, "at once");

    if (clock_runs) begin
      repeat (4) begin
        tick();
        expect_all(ALL, POWER_DOWN, "while low");
      end
    end else begin
      stall(20 * PERIOD);
      expect_all(ALL, POWER_DOWN, "while low, clock stopped");
    end

    // bias_ok is high across the release, and the synchronisers must not
    // have kept an earlier sample of it
    set_det(1'b0);
    set_bias(1'b1);
    if (!clock_runs)
      stall(3 * PERIOD);
    if (use_rst_n)
      set_rst_n(1'b1);
    else
      set_en(1'b1);
    expect_all(ALL, POWER_DOWN, "released, before the first clock");
    if (!clock_runs) begin
      stall(5 * PERIOD);
      expect_all(ALL, POWER_DOWN, "released, clock still stopped");
    end
    wake_sequence(1, 20);
  endtask

  // bias_ok lost while the channel is on

  task automatic bias_loss(point_t point, int low_clocks);
    logic [4:0] previous;
    scenario = $sformatf("bias_ok low for %0d clocks at %s", low_clocks, point_name(point));
    reach(point);
    set_det(1'b0);
    previous = design_out[SMALL];
    set_bias(1'b0);
    for (int j = 1; j <= 2 + low_clocks; j++) begin
      tick();
      if (j > 2)
        expect_all(ALL, CLOSED, "bias_ok seen low");
      else if (previous[OUT_READY])
        expect_pair(SMALL, 5'b01010, previous, "bias_ok in the synchroniser", j);
    end
    wake_sequence(1, 20);
  endtask

  task automatic bias_glitch();
    int opened;
    logic [4:0] previous [PAIRS];

    scenario = "bias_ok low at one edge";
    listen_small();
    set_bias(1'b0);
    tick();
    set_bias(1'b1);
    opened = RST[SMALL] + 4;
    for (int j = 2; j <= opened + SETTLE[SMALL] + 2; j++) begin
      tick();
      if (j == 2)
        expect_pair(SMALL, EVERY, 5'b10010, "one low sample", j);
      else
        expect_pair(SMALL, EVERY, {1'b1, j < opened, j >= opened && j < opened + FAST[SMALL],
                                   j >= opened + SETTLE[SMALL], 1'b0}, "one low sample", j);
    end

    scenario = "bias_ok low between edges";
    listen_small();
    previous = design_out;
    set_bias(1'b0);
    #(PERIOD / 8);
    set_bias(1'b1);
    repeat (4) begin
      tick();
      for (int p = 0; p < PAIRS; p++)
        expect_pair(p, EVERY, previous[p], "unsampled bias_ok pulse", 0);
    end
  endtask

  // WAKE is DET through two flops, gated by READY

  task automatic wake_cases();
    int ready_clock;
    scenario = "DET high through the wake-up";
    enable_from_power_down();
    set_det(1'b1);
    ready_clock = 2 + RST[SMALL] + 2 + SETTLE[SMALL];
    for (int j = 1; j <= ready_clock + 3; j++) begin
      if (j == 2)
        set_bias(1'b1);
      tick();
      expect_pair(SMALL, 5'b00011, {3'b000, j >= ready_clock, j >= ready_clock},
                  "DET high", j);
    end
    set_det(1'b0);

    listen_small();
    for (int length = 1; length <= 4; length++) begin
      scenario = $sformatf("DET for %0d clocks", length);
      det_burst(length, FAST[OVERLAP] + 4, SMALL_TWO);
    end

    scenario = "DET pulse between edges";
    set_det(1'b1);
    #(PERIOD / 8);
    set_det(1'b0);
    repeat (4) begin
      tick();
      expect_pair(SMALL, EVERY, 5'b10010, "unsampled DET pulse", 0);
    end
  endtask

  // nothing moves without an edge

  task automatic stopped_clock();
    logic [4:0] previous [PAIRS];
    scenario = "clock stopped while listening";
    listen_small();
    previous = design_out;
    stall(10 * PERIOD);
    set_det(1'b1);
    stall(30 * PERIOD);
    set_bias(1'b0);
    stall(5 * PERIOD);
    set_bias(1'b1);
    set_det(1'b0);
    stall(50 * PERIOD);
    for (int p = 0; p < PAIRS; p++)
      expect_pair(p, EVERY, previous[p], "clock stopped", 0);
    ticks(4);
    expect_pair(SMALL, EVERY, 5'b10010, "clock back", 0);
  endtask

  // DET holds on the small pairs

  task automatic hold_cases();
    int   rises;
    logic last;

    scenario = "DET exactly N_HOLD";
    listen_small();
    det_burst(HOLD[SMALL], HOLD[SMALL] + FAST[SMALL] + 4, SMALL_TWO);

    scenario = "DET N_HOLD - 1";
    listen_small();
    det_burst(HOLD[SMALL] - 1, HOLD[SMALL] + FAST[SMALL] + 4, SMALL_TWO);

    scenario = "DET for four N_HOLD and one clock";
    listen_small();
    det_burst(4 * HOLD[SMALL] + 1, FAST[OVERLAP] + 4, SMALL_TWO);

    scenario = "FAST rises once a N_HOLD";
    listen_small();
    rises = 0;
    last = design_out[SMALL][OUT_FAST];
    set_det(1'b1);
    for (int j = 1; j <= 3 * HOLD[SMALL] + 2; j++) begin
      tick();
      if (design_out[SMALL][OUT_FAST] && !last)
        rises++;
      last = design_out[SMALL][OUT_FAST];
    end
    set_det(1'b0);
    if (rises != 3)
      fail($sformatf("pair 0 FAST rose %0d times in three N_HOLD of DET, expected 3", rises));

    foreach (PAUSES[k]) begin
      scenario = $sformatf("DET N_HOLD - 1 with pauses of %0d clocks", PAUSES[k]);
      listen_small();
      det_pauses(HOLD[SMALL] - 1, PAUSES[k], 3, 3'b001);
    end

    scenario = "DET pulse, then a long pause";
    listen_small();
    det_burst(2, 10 * HOLD[SMALL], SMALL_TWO);
  endtask

  // the product's parameters

  task automatic product_cases();
    scenario = "wake-up and release window, product parameters";
    enable_from_power_down();
    wake_sequence(2, 2 + RST[PRODUCT] + 2 + FAST[PRODUCT] + 3);

    scenario = "DET exactly N_HOLD, product parameters";
    det_burst(HOLD[PRODUCT], FAST[PRODUCT] + 4, ALL);

    scenario = "DET N_HOLD - 1, product parameters";
    ticks(3);
    det_burst(HOLD[PRODUCT] - 1, FAST[PRODUCT] + 4, ALL);

    scenario = "DET for two N_HOLD and one clock, product parameters";
    ticks(3);
    det_burst(2 * HOLD[PRODUCT] + 1, FAST[PRODUCT] + 4, ALL);

    bias_loss(AT_FAST, 5);
  endtask

  // seeded random stimulus

  int unsigned random_state = SEED;
  int          product_holds = 0;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int below(int limit);
    return int'(next_random() % limit);
  endfunction

  function automatic bit chance(int one_in);
    return next_random() % one_in == 0;
  endfunction

  // one input change, 2 ns long
  task automatic random_event(bit busy);
    int pick;
    pick = below(100);
    if (pick < 60 || !busy)
      set_det(!det);
    else if (pick < 80)
      set_bias(!bias_ok);
    else if (pick < 92)
      set_en(en ? chance(4) : 1'b1);
    else
      set_rst_n(rst_n ? chance(4) : 1'b1);
  endtask

  // a clock of random high and low times, maybe with an event in either phase
  task automatic random_cycle(bit busy, int one_in);
    int low_time, high_time, at;
    low_time  = 300 + below(401);
    high_time = 300 + below(401);
    if (chance(one_in)) begin
      at = 2 + below(low_time - 6);
      #(at) random_event(busy);
      #(low_time - at - 2) rise();
    end else begin
      #(low_time) rise();
    end
    if (chance(one_in)) begin
      at = 2 + below(high_time - 6);
      #(at) random_event(busy);
      #(high_time - at - 3) clk = 1'b0;
    end else begin
      #(high_time - 1) clk = 1'b0;
    end
    #1 -> compare_now;
  endtask

  task automatic random_run(int clocks);
    longint start;
    scenario = "random";
    start = edges;
    covering = 1'b1;
    while (edges - start < longint'(clocks)) begin
      int kind;
      kind = below(10);
      if (kind < 4) begin
        // every input moves, and the clock stops now and then
        repeat (100 + below(1500)) begin
          if (chance(400)) begin
            repeat (below(4))
              #(1 + below(3000)) random_event(1'b1);
            stall(1 + below(20000));
          end
          random_cycle(1'b1, 3);
        end
      end else if (kind < 8) begin
        // DET moves while the channel listens
        set_rst_n(1'b1);
        set_en(1'b1);
        set_bias(1'b1);
        repeat (20 + below(3000)) random_cycle(1'b0, 1 + below(8));
      end else begin
        // a hold close to a multiple of some pair's N_HOLD
        int target, length;
        target = chance(6) ? PRODUCT : below(2);
        if (target == PRODUCT) begin
          length = HOLD[PRODUCT] + below(4) - 1;
          product_holds++;
        end else begin
          length = (1 + below(4)) * HOLD[target] + below(5) - 2;
        end
        set_rst_n(1'b1);
        set_en(1'b1);
        set_bias(1'b1);
        set_det(1'b0);
        ticks(target == PRODUCT ? FAST[PRODUCT] + 20 + below(100) : 20 + below(30));
        set_det(1'b1);
        ticks(length);
        set_det(1'b0);
        ticks(below(2 * FAST[target]));
      end
    end
    covering = 1'b0;
  endtask

  function automatic void coverage_goal(int p, string what, int seen, int least);
    $display("coverage of pair %0d, %s: %0d", p, what, seen);
    if (seen < least)
      fail($sformatf("pair %0d saw %s %0d times in the random run, at least %0d needed",
                     p, what, seen, least));
  endfunction

  initial begin
    failures = 0;
    checks   = 0;
    for (int p = 0; p < PAIRS; p++)
      last_model[p] = model_out[p];

    scenario = "first wake-up";
    ticks(2);
    enable_from_power_down();
    tick();
    expect_all(ALL, CLOSED, "first clock after EN");
    wake_sequence(3, 30);

    for (int point = AT_WAITING; point <= AT_HOLD_LATE; point++)
      for (int use_rst_n = 0; use_rst_n < 2; use_rst_n++)
        for (int clock_runs = 0; clock_runs < 2; clock_runs++)
          drop(point_t'(point), use_rst_n[0], clock_runs[0]);

    bias_loss(AT_FAST, 0);
    bias_loss(AT_LISTEN, 6);
    bias_loss(AT_SETTLE, 3);
    bias_loss(AT_HOLD_FAST, 1);
    bias_glitch();
    wake_cases();
    stopped_clock();
    hold_cases();
    product_cases();

    random_run(RANDOM_CLOCKS);
    #1;
    $display("random holds aimed at the product's N_HOLD: %0d", product_holds);
    for (int p = 0; p < PAIRS; p++) begin
      coverage_goal(p, "releases", coverage_releases[p], 20);
      coverage_goal(p, "FAST from a DET hold", coverage_holds[p], p == PRODUCT ? 2 : 10);
      coverage_goal(p, "power-downs from READY", coverage_offs[p], 5);
      coverage_goal(p, "bias_ok losses at READY", coverage_bias_losses[p], 5);
    end

    $display("checks %0d, clocks %0d", checks, edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
