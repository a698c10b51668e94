`timescale 1ns / 1ps

module tb_calibration;

  localparam real PERIOD = 1000.0;
  localparam int MID_SCALE = 16;
  localparam int SYNC_EDGES = 2;
  localparam int SETTLE_EDGES = 3;
  localparam int FIRST_TRIAL = SYNC_EDGES + SETTLE_EDGES;
  localparam int LAST_DECISION = FIRST_TRIAL + 2 * 5;
  localparam int READY_EDGE = LAST_DECISION + 1;
  localparam int TIMEOUT_EDGES = 40;

  // comparator figures, overridden by plusargs from the transistor bench
  real offset_mv = 0.0;
  real slope_mv = -1.3;
  real window_mv = 60.0;
  real delay_up_ns = 2.0;
  real delay_down_ns = 2.0;
  real nudge_mv = 0.05;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic buck_en = 1'b0;
  logic [4:0] trim;
  logic cal, sw_en, ready;

  // sense path and comparator
  // sense_mv is the comparator's differential input, sense minus sref. A stuck
  // comparator ignores it.
  real sense_mv = 0.0;
  int stuck = -1;
  logic decided = 1'b0;
  logic cmp;

  function automatic real trip_mv(input int code);
    return offset_mv + slope_mv * (code - MID_SCALE);
  endfunction

  function automatic logic compare(input real sense, input int code, input logic hysteresis,
                                   input logic state);
    real margin;
    margin = sense - trip_mv(code);
    if (!hysteresis) return margin > 0.0;
    if (state) return !(margin < -window_mv / 2.0);
    return margin > window_mv / 2.0;
  endfunction

  always @(sense_mv or trim or cal or stuck or decided) begin
    if (stuck == 0) decided = 1'b0;
    else if (stuck == 1) decided = 1'b1;
    else if ((^{trim, cal}) !== 1'bx) decided = compare(sense_mv, trim, !cal, decided);
  end

  // a pulse on decided shorter than the delay never reaches cmp, as in the transistors; two
  // transport delays let such a pulse's edges land out of order when the fall is the faster
  assign #(delay_up_ns, delay_down_ns) cmp = decided;

  calibration dut (
      .clk(clk),
      .en(en),
      .cmp(cmp),
      .buck_en(buck_en),
      .trim(trim),
      .cal(cal),
      .sw_en(sw_en),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = !clk;

  // expected-value model
  // A trial applied on one rising edge is sampled on the falling edge after it
  // and decided two rising edges later; the model samples its own comparator
  // function at its own trial code.
  int edge_count = 0;
  logic [4:0] want_trim = 5'(MID_SCALE);
  logic want_cal = 1'b1;
  logic want_sw_en = 1'b0;
  logic want_ready = 1'b0;
  logic sample = 1'b0;

  function automatic logic model_decision(input logic [4:0] code);
    if (stuck == 0) return 1'b0;
    if (stuck == 1) return 1'b1;
    return compare(sense_mv, code, 1'b0, 1'b0);
  endfunction

  always @(negedge en) begin
    edge_count = 0;
    want_trim  = 5'(MID_SCALE);
    want_cal   = 1'b1;
    want_sw_en = 1'b0;
    want_ready = 1'b0;
  end

  always @(negedge clk)
    if (en === 1'b1 && edge_count >= FIRST_TRIAL && edge_count < LAST_DECISION &&
        (edge_count - FIRST_TRIAL) % 2 == 0)
      sample = model_decision(want_trim);

  always @(posedge clk) begin
    int position;
    if (en === 1'b1) begin
      edge_count = edge_count + 1;
      if (edge_count > FIRST_TRIAL && edge_count <= LAST_DECISION &&
          (edge_count - FIRST_TRIAL) % 2 == 0) begin
        position = 4 - ((edge_count - FIRST_TRIAL) / 2 - 1);
        if (sample) want_trim[position] = 1'b0;
        if (position > 0) want_trim[position-1] = 1'b1;
      end
      if (edge_count >= READY_EDGE) begin
        want_cal   = 1'b0;
        want_ready = 1'b1;
        want_sw_en = buck_en;
      end
    end
  end

  // checker
  int failures = 0;
  int checks = 0;
  int cases = 0;
  logic checking = 1'b0;
  string label = "power-up";

  task automatic check_outputs(input string moment);
    checks++;
    if ({trim, cal, sw_en, ready} !== {want_trim, want_cal, want_sw_en, want_ready}) begin
      failures++;
      $display("MISS %s, %s, edge %0d: trim=%0d cal=%b sw_en=%b ready=%b, want %0d %b %b %b",
               label, moment, edge_count, trim, cal, sw_en, ready, want_trim, want_cal,
               want_sw_en, want_ready);
    end
  endtask

  task automatic miss(input string text);
    failures++;
    $display("MISS %s, %s", label, text);
  endtask

  always @(negedge clk) if (checking) check_outputs("falling edge");

  always @(negedge en) if (checking) #1 check_outputs("en low");

  // code the search must end on: the lowest trip point at or above the input,
  // or the highest trip point when every code reads the input as above
  function automatic int settled_code(input real sense);
    int best;
    int top;
    best = -1;
    top  = 0;
    for (int code = 0; code < 32; code++) begin
      if (trip_mv(code) > trip_mv(top)) top = code;
      if (!compare(sense, code, 1'b0, 1'b0) && (best < 0 || trip_mv(code) < trip_mv(best)))
        best = code;
    end
    return (best < 0) ? top : best;
  endfunction

  // case steps
  task automatic hold_off(input int cycles);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  task automatic raise_en(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
    en = 1'b1;
  endtask

  task automatic finish_search(input int expected);
    int waited;
    waited = 0;
    while (ready !== 1'b1 && waited < TIMEOUT_EDGES) begin
      @(posedge clk);
      #1;
      waited++;
    end
    cases++;
    if (ready !== 1'b1) begin
      miss($sformatf("no ready within %0d edges", TIMEOUT_EDGES));
      return;
    end
    if (edge_count != READY_EDGE)
      miss($sformatf("ready on edge %0d, want %0d", edge_count, READY_EDGE));
    if (trim !== 5'(expected)) miss($sformatf("code %0d, want %0d", trim, expected));
  endtask

  task automatic search(input string name, input real sense, input int stuck_to,
                        input int expected, input real phase_ns);
    label = name;
    sense_mv = sense;
    stuck = stuck_to;
    hold_off(3);
    raise_en(phase_ns);
    finish_search(expected);
    repeat (2) @(posedge clk);
  endtask

  // triangle of input through the window about the held code's trip point
  task automatic track(input int points);
    int toggles;
    int phase;
    real centre;
    logic previous;
    toggles = 0;
    centre  = trip_mv(trim);
    for (int point = 0; point < points; point++) begin
      previous = cmp;
      phase = point % 20;
      sense_mv = centre + 0.24 * window_mv * ((phase < 10) ? phase - 5 : 15 - phase);
      #50;
      if (cmp !== previous) toggles++;
    end
    if (toggles < points / 20)
      miss($sformatf("comparator switched %0d times in tracking", toggles));
  endtask

  initial begin
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("slope_mv=%f", slope_mv));
    void'($value$plusargs("window_mv=%f", window_mv));
    void'($value$plusargs("delay_up_ns=%f", delay_up_ns));
    void'($value$plusargs("delay_down_ns=%f", delay_down_ns));
    void'($value$plusargs("nudge_mv=%f", nudge_mv));
    $display("comparator model: trip %0.4f mV at code 16, %0.4f mV a code, window %0.3f mV,",
             offset_mv, slope_mv, window_mv);
    $display("delays %0.3f and %0.3f ns, inputs %0.3f mV off each trip point", delay_up_ns,
             delay_down_ns, nudge_mv);

    hold_off(3);
    checking = 1'b1;

    // every trip point from both sides, buck_en high
    buck_en = 1'b1;
    for (int code = 0; code < 32; code++) begin
      search($sformatf("trip of code %0d from above", code), trip_mv(code) + nudge_mv, -1,
             settled_code(trip_mv(code) + nudge_mv), 1.0);
      search($sformatf("trip of code %0d from below", code), trip_mv(code) - nudge_mv, -1,
             settled_code(trip_mv(code) - nudge_mv), 1.0);
    end

    // zero stage current, en at other phases of the clock
    search("en 250 ns after the edge", 0.0, -1, settled_code(0.0), 250.0);
    search("en 500 ns after the edge", 0.0, -1, settled_code(0.0), 500.0);
    search("en 999 ns after the edge", 0.0, -1, settled_code(0.0), 999.0);

    // comparator stuck at either level
    search("comparator stuck high", 0.0, 1, 0, 1.0);
    search("comparator stuck low", 0.0, 0, 31, 1.0);

    // en dropped after each edge of the search, then a whole search
    for (int after = 1; after < READY_EDGE; after++) begin
      label = $sformatf("en dropped after edge %0d", after);
      sense_mv = trip_mv(9) + nudge_mv;
      stuck = -1;
      hold_off(3);
      raise_en(1.0);
      repeat (after) @(posedge clk);
      #300;
      hold_off(2);
      sense_mv = trip_mv(22) - nudge_mv;
      raise_en(1.0);
      finish_search(settled_code(sense_mv));
      repeat (2) @(posedge clk);
    end

    // en low for less than a clock period in mid-search
    label = "en low for 100 ns after edge 8";
    sense_mv = trip_mv(5) - nudge_mv;
    hold_off(3);
    raise_en(1.0);
    repeat (8) @(posedge clk);
    #300 en = 1'b0;
    #100 en = 1'b1;
    finish_search(settled_code(sense_mv));

    // tracking after ready: the comparator switches through its window and
    // the code holds, then en drops and a new search starts from hysteresis
    label = "tracking after ready";
    sense_mv = 0.0;
    hold_off(3);
    raise_en(1.0);
    finish_search(settled_code(0.0));
    track(200);
    cases++;
    search("search after tracking", trip_mv(27) + nudge_mv, -1,
           settled_code(trip_mv(27) + nudge_mv), 1.0);

    // buck_en before ready does not reach sw_en
    label = "buck_en toggled in the search";
    sense_mv = 0.0;
    buck_en = 1'b0;
    hold_off(3);
    raise_en(1.0);
    for (int count = 1; count < READY_EDGE - 1; count++) begin
      @(posedge clk);
      #250 buck_en = !buck_en;
    end
    @(posedge clk);
    #250 buck_en = 1'b0;
    finish_search(settled_code(0.0));

    // buck_en after ready reaches sw_en on the next edge
    label = "buck_en raised and dropped after ready";
    repeat (3) @(posedge clk);
    #250 buck_en = 1'b1;
    repeat (5) @(posedge clk);
    #700 buck_en = 1'b0;
    repeat (3) @(posedge clk);
    #250 buck_en = 1'b1;
    repeat (3) @(posedge clk);
    cases++;
    if (sw_en !== 1'b1) miss("sw_en low with buck_en high after ready");

    label = "buck_en low throughout";
    buck_en = 1'b0;
    hold_off(3);
    raise_en(1.0);
    finish_search(settled_code(0.0));
    repeat (4) @(posedge clk);
    if (sw_en !== 1'b0) miss("sw_en high with buck_en low");

    label = "end";
    hold_off(2);
    checking = 1'b0;
    $display("checks = %0d", checks);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
