Design review
=============

The plan, "mautik architecture", was reviewed before design work by reviewers who had no part
in it. They worked concrete cases by hand against the specification and the plan, and reported
only faults they could show. A second reading of the plan added two cases (S1 and S2). Each row names the run
that covers it. Rows whose run is not built yet name the step that builds it, and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Kit flops sample a falling D about 35 ps (tt) to 140 ps (ss) earlier than a rising D,
       so the intervals seen by the logic alternate near 85 and 15 ps. Free placement adds
       20 to 65 ps of bank skew.
     - serious
     - The sampler is a matched array of kit flops in structural SystemVerilog. A transistor
       bench measures the rising and falling decisions, the bank skew and the effective
       intervals. If rise and fall differ by more than 10 ps, both polarities are delivered
       and every slot is decided on a rising D.
     - ``sampler`` bench at tt (rows ``sampler_asymmetry``, ``sampler_skew``,
       ``sampler_interval_min``, ``sampler_interval_max``); every corner and the drawn
       placement in later steps.
   * - 2
     - A -18 mV input at ss read +15 when the order flop misjudged a 112 ps lead; at ff,
       1.98 V, 100 C the full-steering difference reached 28 LSB and read -2.
     - serious
     - The measured difference is trusted up to 3 LSB and the order flop decides only beyond.
       The full-steering difference is held within 16 to 25 LSB at every corner.
     - Overload frames at +400 and -400 mV in ``transfer`` (rows ``overload_positive``,
       ``overload_negative``); rows ``full_steering_min`` and ``full_steering_max``
       (``vtc_sat``); row ``order_threshold`` (``sampler``).
   * - 3
     - At 6.25 ps/mV the full-steering difference is 250 (1 + r)^2 / (r (r + 2) gm/Id) LSB.
       A 0.6 ns ramp gave 32 LSB and wrapped; gm/Id of 20 gave under 15.
     - serious
     - r = I_fixed / I_d between 1.4 and 1.6, gm/Id between 12.5 and 17 /V, ramp time 0.9 to
       1.3 ns.
     - Rows ``full_steering_min`` and ``full_steering_max`` (``vtc_sat``) at every corner.
   * - 4
     - At ff, 1.98 V, 100 C and -96 mV the leading ramp left saturation 100 ps after its own
       trip and the code read about 8 instead of 12.
     - serious
     - Each ramp is clamped at its own trip, so its pair device stays saturated until the
       second trip.
     - Row ``vtc_saturation`` (``vtc_sat`` at +120 and -120 mV); rows ``linearity`` and
       ``lsb_size`` at ff.
   * - 5
     - With clk locked to clk_inj the two 50 ps quantizations give fixed bins, some 0.01 to
       0.09 LSB wide, and a zero bin from 0.05 to 15.7 mV across PVT.
     - serious
     - Inherent to the two-sample method. The model carries the start phase and the ramps'
       common-mode drift, reports INL and DNL, and gives the zero-bin width at each corner.
     - The model bench and its zero-bin sweep, in the model step (pending).
   * - 6
     - The en register and a gate on the free-running clk took 3.0 uA by Liberty; clk_inj
       toggling inside inj_cell and floating ring nodes add more.
     - serious
     - The logic clock is clk OR not-en at the root, clk_inj stops at the first gate of
       inj_cell, the ring is held and the buffers are parked.
     - Row ``powerdown_current`` (``power``, both clocks running, logic share from Liberty).
   * - 7
     - With no reset every gated register was unknown in power-down, and hold kept its
       power-up value, so the ring could start in k=2.
     - serious
     - en low is the asynchronous reset: hold and ramp_reset set, the rest cleared.
     - Rows ``second_wake_order`` and ``second_wake_time`` (``power``); row ``logic_reset``
       in the logic step (pending).
   * - 8
     - With a +/-5% lock range about 1.3% of wakes miss 60 ns, and unstarved injectors lose a
       quarter of their current at ss.
     - serious
     - Injectors starved from the ring bias, lock range +/-10%, lock within 30 ns of release
       from any phase.
     - Rows ``k1_order``, ``lock_time``, ``wake_time``, ``interval_*`` swept over four
       injection phases (``wake``).
   * - 9
     - Four trim_gain bits of 3% span 1.56:1, against about 1.75:1 needed for MIM spread and
       gm/Id from 17 to 12.4 /V.
     - serious
     - Five bits of 2.5% or less over 1.8:1 or more.
     - Row ``lsb_size`` at every corner (``transfer``, trim codes from the trim table).
   * - 10
     - A 1% trim_ring step leaves exactly the 0.5% limit.
     - minor
     - Constant-ratio steps of 0.7% or less, two coarse ratio bits over four fine bits.
     - Row ``trim_accuracy`` (``trim``); the crossings run in the corner step.
   * - 11
     - A three-edge latency put the first code at 96 ns.
     - minor
     - The banks are read and the code registered on the edge after the release, for a first
       code at 72 ns.
     - Rows ``wake_time`` (``wake``).
   * - 12
     - 0.87 pF of headers on a 25 uA line settles in over 40 ns.
     - minor
     - About 80 uA a line, settled within 20 ns of en.
     - Row ``bias_settling`` (``wake`` prints it).
   * - 13
     - A 4 mV sigma passes 30 samples only 92% of the time; a short pair alone gives 4 mV.
     - minor
     - 3 mV sigma or less, pair at L of 0.5 um or more, matched parasitics.
     - Row ``offset`` (``offset``, 30 samples).
   * - 14
     - The transfer run needs about 40 CPU minutes, past the default run limit.
     - minor
     - The transfer bench sets 60 minutes; faults aim at short benches.
     - CI's recorded time in the README.
   * - S1
     - Near zero the two detector edges move oppositely by 3.125 ps/mV, so both can cross a
       slot boundary together. Code 0 then spans -8 to +8 mV, or vanishes, and steps are
       16 mV. Nothing sets the alignment of the zero-input trip to the slot grid.
     - serious
     - Open. A second sample of each detector edge half a slot later, with the difference
       halved, keeps 8 mV steps at any alignment. It needs a second pair of banks and a
       half-slot delay that tracks the ring.
     - A binding step-width row swept over alignment, with the model (pending).
   * - S2
     - Slots of 25, 75, 25 ps put det_a and det_b only 125 ps apart at s = +4. An order flop
       that needs 140 ps reads the overflow wrong and gives -15 for +3.
     - serious
     - The order flop must be right from 75 ps (three 25 ps slots) in both directions at
       every corner, its aperture centred with a matched kit-cell delay.
     - Row ``order_threshold`` at 75 ps (``sampler``).
