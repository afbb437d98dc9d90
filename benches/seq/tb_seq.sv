`timescale 1ns / 1ps

module tb_seq;

  localparam int PERIOD        = 1000;
  localparam int PAIRS         = 3;
  localparam int RANDOM_CLOCKS = 400000;
  localparam int unsigned SEED = 32'h5eed_1a7e;
  localparam int NOTED         = 40;
  localparam int NEVER         = 1 << 30;

  // pair 0 is small with READY inside the release window, pair 1 has a
  // window shorter than its settle, so FAST falls before READY rises, and
  // pair 2 has the product's parameters
  localparam int RST[PAIRS]    = '{8, 5, 10};
  localparam int SETTLE[PAIRS] = '{3, 4, 4};
  localparam int FAST[PAIRS]   = '{5, 2, 8192};

  localparam int SMALL   = 0;
  localparam int PRODUCT = 2;

  localparam bit [PAIRS-1:0] ALL       = '1;
  localparam bit [PAIRS-1:0] SMALL_TWO = 3'b011;

  // output vectors are {bias_en, amp_rst, fast, ready, wake}
  localparam int OUT_AMP_RST = 3;
  localparam int OUT_FAST    = 2;
  localparam int OUT_READY   = 1;
  localparam int OUT_BIAS_EN = 4;
  localparam logic [4:0] POWER_DOWN = 5'b01000;
  localparam logic [4:0] CLOSED     = 5'b11100;
  localparam logic [4:0] EVERY      = 5'b11111;

  // DET pauses around the small pairs' windows (2 and 5 clocks)
  localparam int PAUSES[8] = '{1, 2, 3, 4, 5, 6, 7, 12};

  // bias_clock of det_run for pairs that listen with no window running
  localparam int LISTENING = -1;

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
      .N_RST(RST[p]), .N_SETTLE(SETTLE[p]), .N_FAST(FAST[p])
    ) sequencer (
      .clk, .rst_n, .en, .det, .bias_ok,
      .bias_en, .amp_rst, .fast, .ready, .wake
    );

    lw_seq_model #(
      .N_RST(RST[p]), .N_SETTLE(SETTLE[p]), .N_FAST(FAST[p])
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
  int         coverage_det_windows [PAIRS];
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
        if (!last_model[p][OUT_FAST] && model_out[p][OUT_FAST] && !last_model[p][OUT_AMP_RST]
            && !model_out[p][OUT_AMP_RST])
          coverage_det_windows[p]++;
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

  // Checks every output of the pairs in mask clock by clock. With bias_clock
  // above 0 the pairs wake up after an enable or a reset release, bias_ok
  // rising before clock bias_clock; with 0 it never rises; with LISTENING
  // the pairs already listen with no fast window running. DET is sampled
  // high by count runs of length clocks from clock first, gap clocks apart,
  // and low otherwise (never if count is 0).
  //
  // FAST is high while the reset is closed, for N_FAST clocks from the
  // release, and from the second to the (N_FAST + 1)th clock after each
  // clock that sampled DET high (the synchroniser's two clocks, then the
  // reloaded window). WAKE is DET sampled one clock earlier, gated by READY.
  task automatic det_run(int bias_clock, int first, int length, int gap, int count, int span,
                         bit [PAIRS-1:0] mask, string step);
    int latest, latest_before, latest_two;
    latest        = -NEVER;
    latest_before = -NEVER;
    latest_two    = -NEVER;
    for (int j = 1; j <= span; j++) begin
      bit high;
      if (j == bias_clock)
        set_bias(1'b1);
      high = count > 0 && j >= first && (j - first) % (length + gap) < length
             && (j - first) / (length + gap) < count;
      if (high != det)
        set_det(high);
      tick();
      // the latest clocks up to j, j - 1 and j - 2 that sampled DET high
      latest_two    = latest_before;
      latest_before = latest;
      if (high)
        latest = j;
      for (int p = 0; p < PAIRS; p++) begin
        int opened, window_end, ready_at;
        bit is_ready;
        if (!mask[p])
          continue;
        if (bias_clock == LISTENING) begin
          opened     = -NEVER;
          window_end = -NEVER;
          ready_at   = -NEVER;
        end else if (bias_clock == 0) begin
          opened     = NEVER;
          window_end = NEVER;
          ready_at   = NEVER;
        end else begin
          opened     = bias_clock + RST[p] + 2;
          window_end = opened + FAST[p];
          ready_at   = opened + SETTLE[p];
        end
        is_ready = j >= ready_at;
        expect_pair(p, EVERY, {1'b1, j < opened, j < window_end || j - latest_two <= FAST[p] + 1,
                               is_ready, is_ready && latest_before == j - 1}, step, j);
      end
    end
  endtask

  // the wake-up with DET low
  task automatic wake_sequence(int bias_clock, int span);
    det_run(bias_clock, 0, 0, 0, 0, span, ALL, "wake-up");
  endtask

  // listening in pairs 0 and 1 with the release's fast window over
  localparam int LISTEN_CLOCK = 25;

  task automatic listen_small();
    enable_from_power_down();
    wake_sequence(2, LISTEN_CLOCK);
  endtask

  // DET high for length clocks from listening with no fast window, then low
  // for after clocks
  task automatic det_burst(int length, int after, bit [PAIRS-1:0] mask);
    det_run(LISTENING, 1, length, 0, 1, length + after, mask, "DET burst");
  endtask

  // EN or RST_N low from every state

  typedef enum int {
    AT_WAITING, AT_SYNC, AT_RESET, AT_SETTLE, AT_FAST, AT_LISTEN, AT_DET_HIGH, AT_DET_FAST,
    AT_DET_LATE
  } point_t;

  function automatic string point_name(point_t point);
    case (point)
      AT_WAITING:  return "waiting for bias_ok";
      AT_SYNC:     return "bias_ok in the synchroniser";
      AT_RESET:    return "reset";
      AT_SETTLE:   return "settle";
      AT_FAST:     return "listening in the release window";
      AT_LISTEN:   return "listening";
      AT_DET_HIGH: return "listening with DET high";
      AT_DET_FAST: return "listening in a window reloaded by DET";
      default:     return "listening after a window reloaded by DET";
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
    if (point == AT_DET_HIGH) begin
      det_burst(FAST[SMALL] + 3, 0, SMALL_TWO);
      expect_pair(SMALL, EVERY, 5'b10111, "DET high", 0);
    end else if (point == AT_DET_FAST) begin
      det_burst(2, 2, SMALL_TWO);
      expect_pair(SMALL, EVERY, 5'b10110, "window reloaded by DET", 0);
    end else if (point == AT_DET_LATE) begin
      det_burst(2, FAST[SMALL] + 4, SMALL_TWO);
      expect_pair(SMALL, EVERY, 5'b10010, "after a window reloaded by DET", 0);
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
        expect_pair(SMALL, EVERY, {1'b1, j < opened, j < opened + FAST[SMALL],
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
      det_burst(length, FAST[SMALL] + 4, SMALL_TWO);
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

  // the fast window's reload by DET on the small pairs (pair 0's window is
  // the longer of the two)

  task automatic window_cases();
    int opened;

    // pulses sampled from three clocks before the end of pair 0's release
    // window to two clocks after it: the last one to extend the window
    // without a gap is two clocks before its end
    opened = 2 + RST[SMALL] + 2;
    for (int offset = -3; offset <= 2; offset++) begin
      scenario = $sformatf("DET pulse %0d clocks from the end of the release window", offset);
      enable_from_power_down();
      det_run(2, opened + FAST[SMALL] + offset, 1, 0, 1,
              opened + 2 * FAST[SMALL] + offset + 4, ALL, "DET pulse");
    end

    scenario = "DET pulses through the wake-up and the release window";
    enable_from_power_down();
    det_run(2, 1, 1, 2, 8, 40, ALL, "DET pulses");

    scenario = "DET held for three N_FAST and one clock";
    listen_small();
    det_burst(3 * FAST[SMALL] + 1, FAST[SMALL] + 4, SMALL_TWO);

    foreach (PAUSES[k]) begin
      scenario = $sformatf("DET pulses with pauses of %0d clocks", PAUSES[k]);
      listen_small();
      det_run(LISTENING, 1, 1, PAUSES[k], 4, 4 * (PAUSES[k] + 1) + FAST[SMALL] + 4, SMALL_TWO,
              "DET pulses");

      scenario = $sformatf("DET for 3 clocks with pauses of %0d clocks", PAUSES[k]);
      det_run(LISTENING, 1, 3, PAUSES[k], 3, 3 * (PAUSES[k] + 3) + FAST[SMALL] + 4, SMALL_TWO,
              "DET bursts");
    end

    scenario = "DET pulse, then a long pause";
    listen_small();
    det_burst(2, 10 * FAST[SMALL], SMALL_TWO);
  endtask

  // the product's parameters

  task automatic product_cases();
    int opened;
    opened = 2 + RST[PRODUCT] + 2;

    scenario = "wake-up and release window, product parameters";
    enable_from_power_down();
    wake_sequence(2, opened + FAST[PRODUCT] + 3);

    scenario = "DET held for two N_FAST and one clock, product parameters";
    det_burst(2 * FAST[PRODUCT] + 1, FAST[PRODUCT] + 4, ALL);

    // FAST stays high across a pause of N_FAST - 1 clocks and falls for one
    // clock in a pause of N_FAST
    scenario = "DET pulses with pauses of N_FAST - 1 and N_FAST clocks, product parameters";
    det_run(LISTENING, 1, 1, FAST[PRODUCT] - 1, 2, 2 * FAST[PRODUCT] + 6, ALL, "DET pulses");
    det_run(LISTENING, 1, 1, FAST[PRODUCT], 2, 2 * FAST[PRODUCT] + 6, ALL, "DET pulses");

    scenario = "DET pulse late in the release window, product parameters";
    enable_from_power_down();
    det_run(2, opened + FAST[PRODUCT] - 2, 1, 0, 1, opened + 2 * FAST[PRODUCT] + 3, ALL,
            "DET pulse");

    scenario = "bias_ok lost late in the release window, product parameters";
    enable_from_power_down();
    wake_sequence(2, opened + FAST[PRODUCT] - 100);
    set_bias(1'b0);
    for (int j = 1; j <= 2 + 5; j++) begin
      tick();
      if (j > 2)
        expect_all(ALL, CLOSED, "bias_ok seen low");
    end
    wake_sequence(1, 1 + RST[PRODUCT] + 2 + FAST[PRODUCT] + 3);

    scenario = "FAST while bias_ok stays low, product parameters";
    enable_from_power_down();
    det_run(0, 3, 2, 5, 20, FAST[PRODUCT] + 50, ALL, "waiting for bias_ok");
  endtask

  // seeded random stimulus

  int unsigned random_state  = SEED;
  int          product_pauses = 0;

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
        // two DET bursts once the window is over, with a pause close to some
        // pair's N_FAST between them
        int target;
        target = chance(6) ? PRODUCT : below(2);
        if (target == PRODUCT)
          product_pauses++;
        set_rst_n(1'b1);
        set_en(1'b1);
        set_bias(1'b1);
        set_det(1'b0);
        ticks(FAST[target] + RST[target] + SETTLE[target] + 20 + below(100));
        set_det(1'b1);
        ticks(1 + below(4));
        set_det(1'b0);
        ticks(FAST[target] + below(5) - 2);
        set_det(1'b1);
        ticks(1 + below(3));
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

    for (int point = AT_WAITING; point <= AT_DET_LATE; point++)
      for (int use_rst_n = 0; use_rst_n < 2; use_rst_n++)
        for (int clock_runs = 0; clock_runs < 2; clock_runs++)
          drop(point_t'(point), use_rst_n[0], clock_runs[0]);

    bias_loss(AT_FAST, 0);
    bias_loss(AT_LISTEN, 6);
    bias_loss(AT_SETTLE, 3);
    bias_loss(AT_DET_FAST, 1);
    bias_loss(AT_DET_HIGH, 2);
    bias_glitch();
    wake_cases();
    stopped_clock();
    window_cases();
    product_cases();

    random_run(RANDOM_CLOCKS);
    #1;
    $display("random pauses aimed at the product's N_FAST: %0d", product_pauses);
    for (int p = 0; p < PAIRS; p++) begin
      coverage_goal(p, "releases", coverage_releases[p], 20);
      coverage_goal(p, "FAST raised by DET", coverage_det_windows[p], p == PRODUCT ? 2 : 10);
      coverage_goal(p, "power-downs from READY", coverage_offs[p], 5);
      coverage_goal(p, "bias_ok losses at READY", coverage_bias_losses[p], 5);
    end

    $display("checks %0d, clocks %0d", checks, edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
