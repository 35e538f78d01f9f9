// Self-checking testbench of the sampler and control through the d_cosim pin vectors.
`timescale 1ns / 1fs

module mautik_tb;

  localparam real CLK_PERIOD = 12.0;
  localparam real SLOT = 0.05;
  localparam real RING_PERIOD = 30 * SLOT;

  // STIMULUS
  logic clk = 1'b1;
  logic en;                     // starts unknown, so the first reset is a real one
  logic clk_a = 1'b0, clk_b = 1'b0, clk_a_late = 1'b0, clk_b_late = 1'b0;
  logic [14:0] ph, phb;
  wire [8:0] pins_out;

  wire win = pins_out[8];
  wire hold = pins_out[7];
  wire ramp_reset = pins_out[6];
  wire [4:0] code = pins_out[5:1];
  wire valid = pins_out[0];

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  // The phase buffers park their outputs high while the window is closed, so a sample taken outside it reads all ones.
  wire [14:0] ph_seen = win ? ph : '1;
  wire [14:0] phb_seen = win ? phb : '1;

  mautik_cosim dut (.pins_in({clk, en, clk_a, clk_b, clk_a_late, clk_b_late, ph_seen}), .phb(phb_seen), .pins_out(pins_out));

  // Stretch wake counts on the same banks
  wire [4:0] stretch_code;
  wire stretch_valid, stretch_hold, stretch_ramp_reset, stretch_win;
  mautik_ctrl #(.HOLD_RELEASE(1), .RAMP_RELEASE(3)) stretch (
    .clk, .en, .qa(dut.qa), .qan(dut.qan), .qb(dut.qb), .qbn(dut.qbn),
    .qa_late(dut.qa_late), .qan_late(dut.qan_late), .qb_late(dut.qb_late), .qbn_late(dut.qbn_late), .order(dut.order),
    .code(stretch_code), .valid(stretch_valid), .hold(stretch_hold), .ramp_reset(stretch_ramp_reset),
    .win(stretch_win)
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
  // Both fire once per ramp and fall when the ramps are reset. Each late line follows its own by half_delay.
  real half_delay = 0.025;

  always @(posedge ramp_reset) begin
    #0.2;
    {clk_a, clk_b, clk_a_late, clk_b_late} = 4'b0000;
  end

  // First time at or after t where the ring stands at position, in slots from slot 0
  function automatic real ring_time(real t, real position);
    real base = $floor(t / RING_PERIOD) * RING_PERIOD + position * SLOT;
    return (base < t) ? base + RING_PERIOD : base;
  endfunction

  real fired_a, fired_b;

  // The leading detector fires 0.6 ns into the frame, the other 0.1 ns to one ring period later
  task automatic fire(real frame_start, real position_a, real position_b, bit lead);
    if (lead) begin
      fired_b = ring_time(frame_start + 0.6, position_b);
      fired_a = ring_time(fired_b + 0.1, position_a);
    end else begin
      fired_a = ring_time(frame_start + 0.6, position_a);
      fired_b = ring_time(fired_a + 0.1, position_b);
    end
    fork
      begin #(fired_a - $realtime); clk_a = 1'b1; end
      begin #(fired_b - $realtime); clk_b = 1'b1; end
      begin #(fired_a + half_delay - $realtime); clk_a_late = 1'b1; end
      begin #(fired_b + half_delay - $realtime); clk_b_late = 1'b1; end
    join_none
  endtask

  // REFERENCE
  // Each edge is quantized from its own time: the slot it falls in plus the slot half_delay later.
  function automatic int half_slots(real t);
    return int'($floor(t / SLOT)) + int'($floor((t + half_delay) / SLOT));
  endfunction

  function automatic int expected(real time_a, real time_b);
    int diff = half_slots(time_a) - half_slots(time_b);
    int rounded;
    bit lead = time_b < time_a;
    diff = ((diff % 60) + 60) % 60;
    if (diff > 30) diff -= 60;
    rounded = int'($floor((diff + 1) / 2.0));
    if (diff >= -6 && diff <= 6) return rounded;
    if (lead == (diff > 0)) return rounded;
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
    if ($realtime > 1.0 && ($isunknown(pins_out) || $isunknown({stretch_code, stretch_valid, stretch_hold, stretch_ramp_reset, stretch_win})))
      unknown_outputs++;

  // One conversion: fire at frame edge 0 and read the code at frame edge 1
  task automatic convert(real position_a, real position_b, bit lead, int tolerance, string what);
    real start;
    int want;
    @(negedge ramp_reset);
    start = $realtime;
    check(win === 1'b1, $sformatf("%s: window open at frame edge 0", what));
    fire(start, position_a, position_b, lead);
    want = expected(fired_a, fired_b);
    @(posedge valid);
    check($realtime - start > CLK_PERIOD - 0.01 && $realtime - start < CLK_PERIOD + 0.01,
          $sformatf("%s: valid %0.3f ns after frame edge 0", what, $realtime - start));

    // The code is read 0.1 ns after valid, since the kit flop models of a gate netlist can update it later in the same time step
    #0.1;
    check(win === 1'b0, $sformatf("%s: window closed with the code", what));
    check(($signed(code) - want) * ($signed(code) - want) <= tolerance * tolerance,
          $sformatf("%s: slots %0.3f and %0.3f, lead %0d, code %0d, expected %0d",
                    what, position_a, position_b, lead, $signed(code), want));
  endtask

  task automatic check_reset(string what);
    check(pins_out === 9'b0_1100_0000, $sformatf("%s: outputs %b in reset", what, pins_out));
    check({stretch_win, stretch_hold, stretch_ramp_reset, stretch_code, stretch_valid} === 9'b0_1100_0000,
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

    #(4 * CLK_PERIOD - ($realtime - edge0) - 0.1);
    check(win === 1'b0, $sformatf("%s: window closed before edge 4", what));
    wait (stretch_valid === 1'b1);
    check($realtime - edge0 > 4 * CLK_PERIOD - 0.01 && $realtime - edge0 < 4 * CLK_PERIOD + 0.01,
          $sformatf("%s: stretch code at %0.3f ns", what, $realtime - edge0));
    #0.1;
    check(win === 1'b1, $sformatf("%s: window open after edge 4", what));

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
    #1200000;
    check(1'b0, "sequence stalled");
    report();
  end

  // SEQUENCE
  real lags[2][2] = '{'{0.0, 0.04}, '{0.04, 0.0}};
  int partners[6] = '{0, 7, 14, 15, 22, 29};
  real delay_limits[2] = '{0.017, 0.033};

  initial begin
    #0.1 en = 1'b0;
    #(3 * CLK_PERIOD);
    check_reset("power-up");

    // Known answers of the reference
    check(expected(12.3 * SLOT, 10.3 * SLOT) == 2, "reference: A two slots after B");
    check(expected(10.3 * SLOT, 12.3 * SLOT) == -2, "reference: A two slots before B");
    check(expected(12.6 * SLOT, 12.3 * SLOT) == 1, "reference: A half a slot after B rounds up");
    check(expected(12.3 * SLOT, 12.6 * SLOT) == 0, "reference: A half a slot before B rounds up");
    check(expected(33.3 * SLOT, 13.3 * SLOT) == 15, "reference: overflow with B leading");
    check(expected(13.3 * SLOT, 33.3 * SLOT) == -15, "reference: overflow with A leading");

    // Wake, with the detectors firing 2 slots apart in every frame
    fork
      wake("first wake");
      repeat (2) convert(12.25, 10.25, 1, 0, "first wake frame");
    join

    // Every half-slot position of either edge, in both orders
    for (int half_a = 0; half_a < 60; half_a++)
      for (int half_b = 0; half_b < 60; half_b++)
        for (int lead = 0; lead < 2; lead++)
          convert((half_a + 0.5) / 2, (half_b + 0.5) / 2, lead[0], 0, "half-slot pair");

    // Half delays at the ends of their range, at six positions a slot
    foreach (delay_limits[n]) begin
      half_delay = delay_limits[n];
      for (int k = 0; k < 180; k++)
        for (int lead = 0; lead < 2; lead++)
          convert((k + 0.5) / 6, ((7 * k + 3) % 180 + 0.5) / 6, lead[0], 0,
                  $sformatf("half delay %0.3f ns", half_delay));
    end
    half_delay = 0.025;

    // A falling D decided most of a slot away from a rising one must not move the code
    foreach (lags[n]) begin
      rise_lag = lags[n][0];
      fall_lag = lags[n][1];
      for (int pa = 0; pa < 30; pa++)
        foreach (partners[m])
          for (int lead = 0; lead < 2; lead++)
            convert(pa + 0.25, partners[m] + 0.25, lead[0], 0,
                    $sformatf("rise lag %0.2f ns, fall lag %0.2f ns", rise_lag, fall_lag));
    end
    rise_lag = 0.0;
    fall_lag = 0.0;

    // Saturation beyond the window
    convert(3.25, 13.25, 1, 0, "overflow positive");
    convert(13.25, 3.25, 0, 0, "overflow negative");
    convert(29.75, 14.25, 1, 0, "full scale positive");
    convert(14.25, 29.75, 0, 0, "full scale negative");

    // A late node swaps its edge with the next slot, in bank A or bank B, with or without its late bank
    for (int s = 0; s < 30; s++) begin
      bubble_node = slot_node[s];
      bubble_delay = 0.09;
      for (real offset = 0.25; offset < 1.0; offset += 0.5) begin
        convert((s + 1) % 30 + offset, (s + 29) % 30 + offset, 1, 1, $sformatf("bubble at slot %0d in bank A", s));
        convert((s + 3) % 30 + offset, (s + 1) % 30 + offset, 1, 1, $sformatf("bubble at slot %0d in bank B", s));
      end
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
      repeat (2) convert(20.25, 23.25, 0, 0, "second wake frame");
    join

    report();
  end

endmodule
