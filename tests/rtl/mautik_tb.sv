// Self-checking testbench of the sampler and control through the d_cosim pin vectors.
`timescale 1ns / 1fs

module mautik_tb;

  localparam real CLK_PERIOD = 12.0;
  localparam real SLOT = 0.05;
  localparam real RING_PERIOD = 30 * SLOT;

  // STIMULUS
  logic clk = 1'b1;
  logic en;                     // starts unknown, so the first reset is a real one
  logic det_a = 1'b0, det_b = 1'b0;
  logic [14:0] ph, phb;
  wire [7:0] pins_out;

  wire hold = pins_out[7];
  wire ramp_reset = pins_out[6];
  wire [4:0] code = pins_out[5:1];
  wire valid = pins_out[0];

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  mautik_cosim dut (.pins_in({clk, en, det_a, det_b, ph}), .phb, .pins_out(pins_out));

  // Stretch wake counts on the same banks
  wire [4:0] stretch_code;
  wire stretch_valid, stretch_hold, stretch_ramp_reset;
  mautik_ctrl #(.HOLD_RELEASE(1), .RAMP_RELEASE(3)) stretch (
    .clk, .en, .qa(dut.qa), .qan(dut.qan), .qb(dut.qb), .qbn(dut.qbn), .order(dut.order),
    .code(stretch_code), .valid(stretch_valid), .hold(stretch_hold), .ramp_reset(stretch_ramp_reset)
  );

  always #(CLK_PERIOD / 2) clk = ~clk;

  // RING
  // Slot 0 starts on every rising clk edge because clk is the injection clock divided by 8.
  int slot_node[30];
  logic slot_level[30];
  int bubble_node = -1;
  real bubble_delay = 0.0;
  real rise_lag = 0.0;          // seen late by a flop whose D rises
  real fall_lag = 0.0;          // seen late by a flop whose D falls
  real late;

  function automatic int rise_slot(int k);
    return (18 * (k % 5) + 20 * (k / 5)) % 30;
  endfunction

  initial begin
    for (int k = 0; k < 15; k++) begin
      slot_node[rise_slot(k)] = k;
      slot_level[rise_slot(k)] = 1'b1;
      slot_node[(rise_slot(k) + 15) % 30] = k;
      slot_level[(rise_slot(k) + 15) % 30] = 1'b0;
      ph[k] = ((29 - rise_slot(k) + 30) % 30) < 15;
      phb[k] = !ph[k];
    end
    forever begin
      for (int s = 0; s < 30; s++) begin
        late = (slot_node[s] == bubble_node) ? bubble_delay : 0.0;
        ph[slot_node[s]] <= #(late + (slot_level[s] ? rise_lag : fall_lag)) slot_level[s];
        phb[slot_node[s]] <= #(late + (slot_level[s] ? fall_lag : rise_lag)) !slot_level[s];
        #(SLOT);
      end
    end
  end

  // DETECTORS
  // Both fire once per ramp and fall when the ramps are reset.
  always @(posedge ramp_reset) begin
    #0.2;
    det_a = 1'b0;
    det_b = 1'b0;
  end

  // Slot centre p reached at or after time t
  function automatic real slot_time(real t, int p);
    real base = $floor(t / RING_PERIOD) * RING_PERIOD + (p + 0.5) * SLOT;
    return (base < t) ? base + RING_PERIOD : base;
  endfunction

  task automatic fire(real frame_start, int pa, int pb, bit lead);
    real ta, tb;
    if (lead) begin
      tb = slot_time(frame_start + 0.6, pb);
      ta = slot_time(tb + 0.1, pa);
    end else begin
      ta = slot_time(frame_start + 0.6, pa);
      tb = slot_time(ta + 0.1, pb);
    end
    fork
      begin #(ta - $realtime); det_a = 1'b1; end
      begin #(tb - $realtime); det_b = 1'b1; end
    join_none
  endtask

  // REFERENCE
  function automatic int expected(int pa, int pb, bit lead);
    int s = ((pa - pb + 44) % 30) - 14;
    if (s * s <= 9) return s;
    if (lead == (s > 0)) return s;
    return lead ? 15 : -15;
  endfunction

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Unknown outputs are counted from the first reset onwards
  always @(negedge clk)
    if ($realtime > 1.0 && ($isunknown(pins_out) || $isunknown({stretch_code, stretch_valid, stretch_hold, stretch_ramp_reset})))
      unknown_outputs++;

  // One conversion: fire at frame edge 0 and read the code at frame edge 1
  task automatic convert(int pa, int pb, bit lead, int want, int tolerance, string what);
    real start;
    @(negedge ramp_reset);
    start = $realtime;
    fire(start, pa, pb, lead);
    @(posedge valid);
    check($realtime - start > CLK_PERIOD - 0.01 && $realtime - start < CLK_PERIOD + 0.01,
          $sformatf("%s: valid %0.3f ns after frame edge 0", what, $realtime - start));
    check(($signed(code) - want) * ($signed(code) - want) <= tolerance * tolerance,
          $sformatf("%s: pa %0d pb %0d lead %0d code %0d, expected %0d", what, pa, pb, lead, $signed(code), want));
  endtask

  task automatic check_reset(string what);
    check(pins_out === 8'b1100_0000, $sformatf("%s: outputs %b in reset", what, pins_out));
    check({stretch_hold, stretch_ramp_reset, stretch_code, stretch_valid} === 8'b1100_0000,
          $sformatf("%s: stretch outputs in reset", what));
  endtask

  // Rising edge of en just after a rising clk edge, which is edge 0 of the wake
  task automatic wake(string what);
    real edge0;
    @(posedge clk);
    edge0 = $realtime;
    #0.3 en = 1'b1;

    #(2 * CLK_PERIOD - 0.3 - 0.1);
    check(hold === 1'b1 && stretch_hold === 1'b0, $sformatf("%s: hold before edge 2", what));
    #0.2;
    check(hold === 1'b0, $sformatf("%s: hold after edge 2", what));

    wait (stretch_valid === 1'b1);
    check($realtime - edge0 > 4 * CLK_PERIOD - 0.01 && $realtime - edge0 < 4 * CLK_PERIOD + 0.01,
          $sformatf("%s: stretch code at %0.3f ns", what, $realtime - edge0));

    #(5 * CLK_PERIOD - ($realtime - edge0) - 0.1);
    check(ramp_reset === 1'b1, $sformatf("%s: ramp_reset before edge 5", what));
    #0.2;
    check(ramp_reset === 1'b0, $sformatf("%s: ramp_reset after edge 5", what));

    @(posedge valid);
    check($realtime - edge0 > 6 * CLK_PERIOD - 0.01 && $realtime - edge0 < 6 * CLK_PERIOD + 0.01,
          $sformatf("%s: first code at %0.3f ns", what, $realtime - edge0));
    @(negedge valid);
    check($realtime - edge0 > 7 * CLK_PERIOD - 0.01 && $realtime - edge0 < 7 * CLK_PERIOD + 0.01,
          $sformatf("%s: valid falls at %0.3f ns", what, $realtime - edge0));
    check(ramp_reset === 1'b1, $sformatf("%s: ramps reset after frame edge 1", what));
    @(posedge valid);
    check($realtime - edge0 > 14 * CLK_PERIOD - 0.01 && $realtime - edge0 < 14 * CLK_PERIOD + 0.01,
          $sformatf("%s: second code at %0.3f ns", what, $realtime - edge0));
  endtask


  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // WATCHDOG
  initial begin
    #400000;
    check(1'b0, "sequence stalled");
    report();
  end

  // SEQUENCE
  real lags[2][2] = '{'{0.0, 0.04}, '{0.04, 0.0}};
  int partners[6] = '{0, 7, 14, 15, 22, 29};

  initial begin
    #0.1 en = 1'b0;
    #(3 * CLK_PERIOD);
    check_reset("power-up");

    // Wake, with the detectors firing 2 slots apart in every frame
    fork
      wake("first wake");
      repeat (2) convert(12, 10, 1, 2, 0, "first wake frame");
    join

    // Every slot pair in both orders
    for (int pa = 0; pa < 30; pa++)
      for (int pb = 0; pb < 30; pb++)
        for (int lead = 0; lead < 2; lead++)
          convert(pa, pb, lead[0], expected(pa, pb, lead[0]), 0, "slot pair");

    // A falling D decided most of a slot away from a rising one must not move the code
    foreach (lags[n]) begin
      rise_lag = lags[n][0];
      fall_lag = lags[n][1];
      for (int pa = 0; pa < 30; pa++)
        foreach (partners[m])
          for (int lead = 0; lead < 2; lead++)
            convert(pa, partners[m], lead[0], expected(pa, partners[m], lead[0]), 0,
                    $sformatf("rise lag %0.2f ns, fall lag %0.2f ns", rise_lag, fall_lag));
    end
    rise_lag = 0.0;
    fall_lag = 0.0;

    // Saturation beyond the window
    convert(3, 13, 1, 15, 0, "overflow positive");
    convert(13, 3, 0, -15, 0, "overflow negative");
    convert(29, 14, 1, 15, 0, "full scale positive");
    convert(14, 29, 0, -15, 0, "full scale negative");

    // A late node swaps its edge with the next slot, in bank A or bank B
    for (int s = 0; s < 30; s++) begin
      bubble_node = slot_node[s];
      bubble_delay = 0.09;
      if (s % 2) convert((s + 1) % 30, (s + 29) % 30, 1, 2, 1, $sformatf("bubble at slot %0d in bank A", s));
      else convert((s + 3) % 30, (s + 1) % 30, 1, 2, 1, $sformatf("bubble at slot %0d in bank B", s));
    end
    bubble_node = -1;

    // Power-down in mid-frame and a second wake
    @(negedge ramp_reset);
    #3.0;
    @(posedge clk);
    #0.3 en = 1'b0;
    #0.1;
    check_reset("power-down");
    #(4 * CLK_PERIOD);
    check_reset("power-down held");
    fork
      wake("second wake");
      repeat (2) convert(20, 23, 0, -3, 0, "second wake frame");
    join

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
