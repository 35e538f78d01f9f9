// Wake sequence, conversion frame and bubble-tolerant decode of the four phase banks.
`timescale 1ns / 1fs

module mautik_ctrl #(
  parameter int HOLD_RELEASE = 2,  // clk edges after en
  parameter int RAMP_RELEASE = 5,  // clk edges after en, frame edge 0
  parameter int FRAME = 8          // clk cycles per conversion
) (
  input  wire         clk,
  input  wire         en,
  input  wire  [14:0] qa,
  input  wire  [14:0] qan,
  input  wire  [14:0] qb,
  input  wire  [14:0] qbn,
  input  wire  [14:0] qa_late,
  input  wire  [14:0] qan_late,
  input  wire  [14:0] qb_late,
  input  wire  [14:0] qbn_late,
  input  wire         order,
  output logic [4:0]  code,
  output logic        valid,
  output logic        hold,
  output logic        ramp_reset,
  output logic        win          // phase buffer outputs on
);

  // SLOT DECODE
  // Node k = 5 i + j rises in slot (18 j + 20 i) mod 30 of the k=1 mode and falls 15 slots later.
  // Every slot is read from the flop whose D rises in it: the true flop for a rising node, the complement flop for a falling one.
  function automatic int slot_of(input logic [14:0] q, input logic [14:0] qn);
    logic [29:0] risen;
    int lower, upper, first_votes, rise;

    for (int k = 0; k < 15; k++) begin
      rise = (18 * (k % 5) + 20 * (k / 5)) % 30;
      risen[rise] = q[k];
      risen[(rise + 15) % 30] = qn[k];
    end

    // Slots 0 to 14 only rise in the first half period and slots 15 to 29 only in the second
    lower = $countones(risen[14:0]);
    upper = $countones(risen[29:15]);
    first_votes = risen[0] + risen[1] + !risen[13] + !risen[14] + !risen[15] + !risen[16] + risen[28] + risen[29];

    // A tied vote comes only at the end of a half period, and the fuller half names it.
    if (first_votes > 4) return lower - 1;
    if (first_votes < 4) return upper + 14;
    return (upper >= lower) ? 29 : 14;
  endfunction

  // HALF-SLOT INDEX
  // The late bank reads p or p + 1 with a 25 ps delay, so the sum p + p_late counts 25 ps steps.
  // The step is folded first, so an edge in slot 29 whose late copy wraps to slot 0 sums to 59, not 29.
  function automatic int half_slot_of(input int p, input int p_late);
    int step;

    step = p_late - p;
    if (step < -14) step += 30;
    if (step > 15) step -= 30;
    return (2 * p + step + 60) % 60;
  endfunction

  // SIGNED CODE
  // diff counts half LSBs and the code is diff / 2 rounded half up.
  function automatic logic [4:0] code_of(input int sum_a, input int sum_b, input logic lead);
    int diff, code;

    diff = (sum_a - sum_b + 60) % 60;
    if (diff > 30) diff -= 60;
    code = (diff + 31) / 2 - 15;

    if (diff >= -6 && diff <= 6) return 5'(code);
    if (lead) return (diff > 0) ? 5'(code) : 5'sd15;
    return (diff < 0) ? 5'(code) : -5'sd15;
  endfunction

  // CLOCK ROOT
  // Held high while en is low, and glitch-free because en only moves while clk is high.
  wire logic_clk;
  sky130_fd_sc_hd__or2b_1 clock_root (.A(clk), .B_N(en), .X(logic_clk));

  // SEQUENCE
  // The phase buffers' outputs run only from the clk edge before a ramp release until the banks are read,
  // so the bank flops' D pins stay still for the rest of the frame.
  localparam int EDGE_BITS = $clog2(RAMP_RELEASE + 1);
  localparam int PHASE_BITS = $clog2(FRAME);

  logic [EDGE_BITS-1:0] wake_edges;
  logic [PHASE_BITS-1:0] phase;
  logic running;

  always_ff @(posedge logic_clk or negedge en) begin
    if (!en) begin
      wake_edges <= '0;
      phase <= '0;
      running <= 1'b0;
      hold <= 1'b1;
      ramp_reset <= 1'b1;
      win <= 1'b0;
      code <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (!running) begin
        wake_edges <= wake_edges + 1'b1;
        if (wake_edges + 1 == HOLD_RELEASE) hold <= 1'b0;
        if (wake_edges + 2 == RAMP_RELEASE) win <= 1'b1;
        if (wake_edges + 1 == RAMP_RELEASE) begin
          ramp_reset <= 1'b0;
          running <= 1'b1;
          phase <= '0;
        end
      end else begin
        phase <= (phase == PHASE_BITS'(FRAME - 1)) ? '0 : phase + 1'b1;
        if (phase == '0) begin
          code <= code_of(half_slot_of(slot_of(qa, qan), slot_of(qa_late, qan_late)),
                          half_slot_of(slot_of(qb, qbn), slot_of(qb_late, qbn_late)), order);
          valid <= 1'b1;
          ramp_reset <= 1'b1;
          win <= 1'b0;
        end
        if (phase == PHASE_BITS'(FRAME - 2)) win <= 1'b1;
        if (phase == PHASE_BITS'(FRAME - 1)) ramp_reset <= 1'b0;
      end
    end
  end

endmodule
