// Sampler and control wrapped with one input and one output vector for d_cosim.
`timescale 1ns / 1fs

module mautik_cosim (
  input  wire [18:0] pins_in,   // clk, en, det_a, det_b, ph[14:0]
  output wire [7:0]  pins_out   // hold, ramp_reset, code[4:0], valid
);

  wire        clk = pins_in[18];
  wire        en = pins_in[17];
  wire        det_a = pins_in[16];
  wire        det_b = pins_in[15];
  wire [14:0] ph = pins_in[14:0];

  wire [14:0] qa, qb;
  wire        order, valid, hold, ramp_reset;
  wire [4:0]  code;

  mautik_sampler sampler (.ph, .det_a, .det_b, .qa, .qb, .order);
  mautik_ctrl ctrl (.clk, .en, .qa, .qb, .order, .code, .valid, .hold, .ramp_reset);

  assign pins_out = {hold, ramp_reset, code, valid};

  // ACTIVITY DUMP
  initial begin
    string dump;
    if ($value$plusargs("vcd=%s", dump)) begin
      $dumpfile(dump);
      $dumpvars(0, sampler, ctrl);
    end
  end

endmodule
