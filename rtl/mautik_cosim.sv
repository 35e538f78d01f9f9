// Sampler and control wrapped in pin vectors for d_cosim.
`timescale 1ns / 1fs

// The Icarus bridge of d_cosim drops every bit above 32 in a port, so the complements take a second input port.
// ngspice fills the ports in order, so the node list stays clk, en, det_a, det_b, ph[14:0], phb[14:0].
module mautik_cosim (
  input  wire [18:0] pins_in,   // clk, en, det_a, det_b, ph[14:0]
  input  wire [14:0] phb,       // complement phases
  output wire [7:0]  pins_out   // hold, ramp_reset, code[4:0], valid
);

  wire        clk = pins_in[18];
  wire        en = pins_in[17];
  wire        det_a = pins_in[16];
  wire        det_b = pins_in[15];
  wire [14:0] ph = pins_in[14:0];

  wire [14:0] qa, qan, qb, qbn;
  wire        order, valid, hold, ramp_reset;
  wire [4:0]  code;

  mautik_sampler sampler (.ph, .phb, .det_a, .det_b, .qa, .qan, .qb, .qbn, .order);
  mautik_ctrl ctrl (.clk, .en, .qa, .qan, .qb, .qbn, .order, .code, .valid, .hold, .ramp_reset);

  assign pins_out = {hold, ramp_reset, code, valid};

endmodule
