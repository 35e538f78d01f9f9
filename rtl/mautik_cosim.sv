// Sampler and control wrapped in pin vectors for d_cosim.
`timescale 1ns / 1fs

// The Icarus bridge of d_cosim drops every bit above 32 in a port, so the complements take a second input port.
// ngspice fills the ports in order, so the node list stays clk, en, clk_a, clk_b, clk_a_late, clk_b_late, ph[14:0], phb[14:0].
module mautik_cosim (
  input  wire [20:0] pins_in,   // clk, en, clk_a, clk_b, clk_a_late, clk_b_late, ph[14:0]
  input  wire [14:0] phb,       // complement phases
  output wire [8:0]  pins_out   // win, hold, ramp_reset, code[4:0], valid
);

  wire        clk = pins_in[20];
  wire        en = pins_in[19];
  wire        clk_a = pins_in[18];
  wire        clk_b = pins_in[17];
  wire        clk_a_late = pins_in[16];
  wire        clk_b_late = pins_in[15];
  wire [14:0] ph = pins_in[14:0];

  wire [14:0] qa, qan, qb, qbn, qa_late, qan_late, qb_late, qbn_late;
  wire        order, valid, hold, ramp_reset, win;
  wire [4:0]  code;

  mautik_sampler sampler (
    .ph, .phb, .clk_a, .clk_b, .clk_a_late, .clk_b_late,
    .qa, .qan, .qb, .qbn, .qa_late, .qan_late, .qb_late, .qbn_late, .order
  );
  mautik_ctrl ctrl (
    .clk, .en, .qa, .qan, .qb, .qbn, .qa_late, .qan_late, .qb_late, .qbn_late, .order,
    .code, .valid, .hold, .ramp_reset, .win
  );

  assign pins_out = {win, hold, ramp_reset, code, valid};

endmodule
