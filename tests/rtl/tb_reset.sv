`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 1000.0;
  localparam real HOLD = 3.5 * PERIOD;

  // every signal starts unknown, as at power-up
  logic clk_running;
  logic clk_stopped;
  logic en;
  logic cmp;
  logic buck_en;

  logic [4:0] trim_running, trim_stopped;
  logic cal_running, cal_stopped;
  logic sw_en_running, sw_en_stopped;
  logic ready_running, ready_stopped;

  calibration running (
      .clk(clk_running),
      .en(en),
      .cmp(cmp),
      .buck_en(buck_en),
      .trim(trim_running),
      .cal(cal_running),
      .sw_en(sw_en_running),
      .ready(ready_running)
  );

  calibration stopped (
      .clk(clk_stopped),
      .en(en),
      .cmp(cmp),
      .buck_en(buck_en),
      .trim(trim_stopped),
      .cal(cal_stopped),
      .sw_en(sw_en_stopped),
      .ready(ready_stopped)
  );

  initial begin
    #5;
    clk_running = 1'b0;
    forever #(PERIOD / 2) clk_running = !clk_running;
  end

  int unknown = 0;

  task automatic count_unknown(input string name, input logic [7:0] outputs);
    for (int position = 0; position < 8; position++)
      if (outputs[position] === 1'bx || outputs[position] === 1'bz) begin
        unknown++;
        $display("MISS %s: output bit %0d of {trim, cal, sw_en, ready} is %b", name, position,
                 outputs[position]);
      end
  endtask

  initial begin
    #10;
    clk_stopped = 1'b0;
    cmp = 1'b1;
    buck_en = 1'b1;
    en = 1'b0;
    #(HOLD);
    count_unknown("clock running", {trim_running, cal_running, sw_en_running, ready_running});
    count_unknown("clock stopped", {trim_stopped, cal_stopped, sw_en_stopped, ready_stopped});
    $display("clock running: trim=%b cal=%b sw_en=%b ready=%b", trim_running, cal_running,
             sw_en_running, ready_running);
    $display("clock stopped: trim=%b cal=%b sw_en=%b ready=%b", trim_stopped, cal_stopped,
             sw_en_stopped, ready_stopped);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
