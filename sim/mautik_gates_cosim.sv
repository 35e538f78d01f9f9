// The logic's netlist on kit cells, wrapped for d_cosim with the same pins as the RTL wrapper.
`timescale 1ns / 1fs

module mautik_cosim (
  input  wire [20:0] pins_in,   // clk, en, clk_a, clk_b, clk_a_late, clk_b_late, ph[14:0]
  input  wire [14:0] phb,       // complement phases
  output wire [8:0]  pins_out   // win, hold, ramp_reset, code[4:0], valid
);

  mautik_gates gates (.pins_in, .phb, .pins_out);

  // ACTIVITY DUMP
  // ngspice reads '=' inside sim_args as a parameter, so the flag is bare and the file name fixed.
  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("logic.vcd");
      $dumpvars(0, mautik_cosim);
    end
  end

endmodule
