// Phase banks and order flop of the time-to-phase converter, one matched array of kit flops.
`timescale 1ns / 1fs

module mautik_sampler (
  input  wire [14:0] ph,          // buffered ring phases
  input  wire [14:0] phb,         // their complements
  input  wire        clk_a,       // detector edges through matched half_delay cells
  input  wire        clk_b,
  input  wire        clk_a_late,  // the same edges half a slot later
  input  wire        clk_b_late,
  output wire [14:0] qa,
  output wire [14:0] qan,
  output wire [14:0] qb,
  output wire [14:0] qbn,
  output wire [14:0] qa_late,
  output wire [14:0] qan_late,
  output wire [14:0] qb_late,
  output wire [14:0] qbn_late,
  output wire        order
);

  // BANKS
  // Each phase has a flop on its true and one on its complement buffer output, so every ring edge reaches one flop as a rising D.
  for (genvar k = 0; k < 15; k++) begin : bank
    sky130_fd_sc_hd__dfxtp_1 flop_a (.CLK(clk_a), .D(ph[k]), .Q(qa[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_an (.CLK(clk_a), .D(phb[k]), .Q(qan[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_b (.CLK(clk_b), .D(ph[k]), .Q(qb[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_bn (.CLK(clk_b), .D(phb[k]), .Q(qbn[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_a_late (.CLK(clk_a_late), .D(ph[k]), .Q(qa_late[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_an_late (.CLK(clk_a_late), .D(phb[k]), .Q(qan_late[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_b_late (.CLK(clk_b_late), .D(ph[k]), .Q(qb_late[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_bn_late (.CLK(clk_b_late), .D(phb[k]), .Q(qbn_late[k]));
  end

  // ORDER
  sky130_fd_sc_hd__dfxtp_1 flop_order (.CLK(clk_a), .D(clk_b), .Q(order));

endmodule
