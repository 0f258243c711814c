// lna_ctrl with one input and one output vector for the d_cosim model of ngspice

`timescale 1ns/1ps

module lna_ctrl_cosim (
  input  logic [3:0] in_bits,   // clk rst_n byp pd_lv
  output logic [2:0] out_bits   // core_off sw_on ready
);

  lna_ctrl ctrl (
    .clk(in_bits[3]), .rst_n(in_bits[2]), .byp(in_bits[1]), .pd_lv(in_bits[0]),
    .core_off(out_bits[2]), .sw_on(out_bits[1]), .ready(out_bits[0])
  );

endmodule
