// Vector ports of the search for ngspice's d_cosim, which maps one input and one output vector.
`timescale 1ps/1ps
module freta_search_cosim (
  input  logic [8:0]  pins_in,    // clk rst_n force_code code_force[4:0] dec
  output logic [18:0] pins_out    // code[4:0] done cal tapsel[3:0] unit_n[2:0] orient cms irst az cmpclk
);
  logic [4:0] code;
  logic       done, cal, orient, cms, irst, az, cmpclk;
  logic [3:0] tapsel;
  logic [2:0] unit_n;

  freta_search search (
    .clk(pins_in[0]), .rst_n(pins_in[1]), .force_code(pins_in[2]), .code_force(pins_in[7:3]),
    .dec(pins_in[8]), .code, .done, .cal, .tapsel, .unit_n, .orient, .irst, .cms, .az, .cmpclk
  );

  assign pins_out = {cmpclk, az, irst, cms, orient, unit_n, tapsel, cal, done, code};
endmodule
