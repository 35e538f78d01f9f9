// Phase banks and order flop of the time-to-phase converter, one matched array of kit flops.
`timescale 1ns / 1fs

module mautik_sampler (
  input  wire [14:0] ph,     // buffered ring phases
  input  wire [14:0] phb,    // their complements
  input  wire        det_a,
  input  wire        det_b,
  output wire [14:0] qa,
  output wire [14:0] qan,
  output wire [14:0] qb,
  output wire [14:0] qbn,
  output wire        order
);

  // BANKS
  // Each phase has a flop on its true and one on its complement buffer output, so every ring edge reaches one flop as a rising D.
  for (genvar k = 0; k < 15; k++) begin : bank
    sky130_fd_sc_hd__dfxtp_1 flop_a (.CLK(det_a), .D(ph[k]), .Q(qa[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_an (.CLK(det_a), .D(phb[k]), .Q(qan[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_b (.CLK(det_b), .D(ph[k]), .Q(qb[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_bn (.CLK(det_b), .D(phb[k]), .Q(qbn[k]));
  end

  // ORDER
  sky130_fd_sc_hd__dfxtp_1 flop_order (.CLK(det_a), .D(det_b), .Q(order));

endmodule
