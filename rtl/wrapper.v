`timescale 1ns / 1ps

// d_cosim wrapper: one input and one output vector, because vlnggen reorders ports
module wrapper (
    input  wire [3:0] in,
    output wire [7:0] out
);

  wire [4:0] trim;
  wire cal, sw_en, ready;

  calibration core (
      .clk    (in[3]),
      .en     (in[2]),
      .cmp    (in[1]),
      .buck_en(in[0]),
      .trim   (trim),
      .cal    (cal),
      .sw_en  (sw_en),
      .ready  (ready)
  );

  assign out = {trim, cal, sw_en, ready};

endmodule
