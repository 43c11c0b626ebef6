`timescale 1ps / 1ps

// skew_detector for the frontend bench, with its registered signs brought out and its word split
// into ports of 21 bits, because the Icarus shim of d_cosim carries at most 32 bits a port
module frontend_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        gear,
  input  logic        sign0,
  input  logic        sign1,
  output logic        registered0,
  output logic        registered1,
  output logic        held,
  output logic [20:0] trim_low,
  output logic [20:0] trim_middle,
  output logic [20:0] trim_high,
  output logic [20:0] trim_n_low,
  output logic [20:0] trim_n_middle,
  output logic [20:0] trim_n_high
);

  logic [62:0] trim, trim_n;

  skew_detector detector (
    .clk(clk),
    .rst_n(rst_n),
    .sign0(sign0),
    .sign1(sign1),
    .enable(enable),
    .gear(gear),
    .trim(trim),
    .trim_n(trim_n),
    .held(held)
  );

  assign registered0 = detector.s0;
  assign registered1 = detector.s1;
  assign {trim_high, trim_middle, trim_low} = trim;
  assign {trim_n_high, trim_n_middle, trim_n_low} = trim_n;

endmodule
