`timescale 1ns / 1ps

module tb_calibration;

  localparam real PERIOD = 1000.0;
  localparam int READY_EDGE = 16;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic buck_en = 1'b1;
  logic cmp;
  logic [4:0] trim;
  logic cal, sw_en, ready;

  // comparator model: trip point in LSB, 20 ns decision delay
  real trip = 16.0;
  logic cmp_ideal;
  assign cmp_ideal = (real'(trim) > trip);
  assign #20 cmp = cmp_ideal;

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

  int edges = 0;
  always @(posedge clk) if (en) edges++;

  int failures = 0;
  int cases = 0;
  int missed = 0;

  task automatic run_case(input real trip_lsb, input real phase_ns);
    int expected;
    int prior_failures;
    real error;
    prior_failures = failures;
    en = 1'b0;
    #(3 * PERIOD);
    @(posedge clk);
    #(phase_ns);
    trip = trip_lsb;
    edges = 0;
    en = 1'b1;
    if (trim !== 5'd16 || cal !== 1'b1 || ready !== 1'b0 || sw_en !== 1'b0) begin
      $display("MISS reset state trip=%0.1f trim=%0d cal=%b ready=%b sw_en=%b", trip_lsb, trim,
               cal, ready, sw_en);
      failures++;
    end
    wait (ready === 1'b1);
    #1;
    cases++;
    expected = (trip_lsb < 0.0) ? 0 : (trip_lsb >= 31.0) ? 31 : $rtoi(trip_lsb);
    error = real'(trim) - trip_lsb;
    if (edges != READY_EDGE) begin
      $display("MISS edges trip=%0.1f phase=%0.0f edges=%0d want %0d", trip_lsb, phase_ns, edges,
               READY_EDGE);
      failures++;
    end
    if (trim != expected[4:0]) begin
      $display("MISS code trip=%0.1f trim=%0d want %0d", trip_lsb, trim, expected);
      failures++;
    end
    if (trip_lsb >= 0.0 && trip_lsb <= 31.0 && (error > 1.0 || error < -1.0)) begin
      $display("MISS error trip=%0.1f trim=%0d", trip_lsb, trim);
      failures++;
    end
    if (cal !== 1'b0 || sw_en !== buck_en) begin
      $display("MISS mode trip=%0.1f cal=%b sw_en=%b", trip_lsb, cal, sw_en);
      failures++;
    end
    if (failures != prior_failures) missed++;
  endtask

  initial begin
    real t;

    // every half-LSB trip point, en just after a clock edge
    for (t = -1.0; t <= 32.0; t = t + 0.5) run_case(t, 1.0);

    // en at other phases of the clock
    run_case(16.3, 250.0);
    run_case(16.3, 500.0);
    run_case(7.5, 999.0);

    // en dropped in mid-search returns to mid-scale at once
    en = 1'b0;
    #(3 * PERIOD);
    @(posedge clk);
    en = 1'b1;
    repeat (8) @(posedge clk);
    #1 en = 1'b0;
    #1;
    cases++;
    if (trim !== 5'd16 || cal !== 1'b1 || ready !== 1'b0) begin
      $display("MISS abort trim=%0d cal=%b ready=%b", trim, cal, ready);
      failures++;
      missed++;
    end

    // buck_en low keeps the switches off after calibration
    buck_en = 1'b0;
    run_case(10.0, 1.0);

    $display("logic: %0d passed, %0d failed", cases - missed, missed);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
