// Phase banks and order flop of the time-to-phase converter, one matched array of kit flops.
`timescale 1ns / 1fs

module mautik_sampler (
  input  wire [14:0] ph,
  input  wire        det_a,
  input  wire        det_b,
  output wire [14:0] qa,
  output wire [14:0] qb,
  output wire        order
);

  // BANKS
  for (genvar k = 0; k < 15; k++) begin : bank
    sky130_fd_sc_hd__dfxtp_1 flop_a (.CLK(det_a), .D(ph[k]), .Q(qa[k]));
    sky130_fd_sc_hd__dfxtp_1 flop_b (.CLK(det_b), .D(ph[k]), .Q(qb[k]));
  end

  // ORDER
  sky130_fd_sc_hd__dfxtp_1 flop_order (.CLK(det_a), .D(det_b), .Q(order));

endmodule
