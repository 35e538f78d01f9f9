Design review
=============

The plan, "mautik architecture", was reviewed before design work, apart from its writing. The
review worked concrete cases against the specification and the plan, and kept only faults that
it could show. A second reading of the plan added two cases (S1 and S2), the review of the first
cut six more (R1 to R6), and later checks two more (R7 and R8). Each row names the run that
covers it. Rows whose run is not built yet name the step that builds it, and stand in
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
     - Fixed by half-slot sampling (row S1): banks A' and B' sample each detector edge half a
       slot later through half_delay, and the code is (S_A - S_B)/2 over the four banks, so no
       alignment of the ramps to the slot grid gives a bin wider than one step. The model
       carries the alignment and reports INL, DNL and the step widths.
     - Rows ``half_delay`` (``sampler``) and ``half_delay_mismatch`` (``half_delay``); the RTL
       testbench of ``make rtl-test`` over every half-slot alignment and the half delay's
       range; the model's sweep over 12 alignments (rows of step_min and step_max) in the
       model step (pending).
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
       injection phases (``wake``); ``relock_time`` and ``relock_order`` over the same phases
       (``relock``); the stretch row ``lock_range_stretch`` (``lockrange``).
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
     - Row ``trim_accuracy`` (``trim``) at the three corners; the crossings of supply and
       temperature are row R9.
   * - 11
     - A three-edge latency put the first code at 96 ns.
     - minor
     - The banks are read and the code registered on the edge after the release, for a first
       code at 72 ns.
     - Rows ``wake_time`` (``wake``).
   * - 12
     - 0.87 pF of headers on a 25 uA line settles in over 40 ns.
     - minor
     - Low-impedance ring lines fed from the always-on reference, settled within 10 ns of en
       (row R3).
     - Row ``bias_settling`` at 10 ns (``wake`` prints it); rows ``bias_start`` and
       ``vtc_bias_start`` (``bias``).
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
     - Fixed: a second sample of each detector edge half a slot later (half_delay, starved
       from the ring lines, and banks A' and B'), with the difference halved, keeps 8 mV steps
       at any alignment.
     - As row 5; row ``transfer_alignment`` (``transfer`` at tt with the injection clock a
       quarter period late) beside ``transfer_typical``; row ``half_delay_mismatch``
       (``half_delay``).
   * - S2
     - Slots of 25, 75, 25 ps put det_a and det_b only 125 ps apart at s = +4. An order flop
       that needs 140 ps reads the overflow wrong and gives -15 for +3.
     - serious
     - The order flop must be right from 75 ps (three 25 ps slots) in both directions at
       every corner, its aperture centred with a matched kit-cell delay.
     - Row ``order_threshold`` at 75 ps (``sampler``).
   * - R1
     - The first cut locked unevenly: at the tabulated code the ring alone gave intervals of
       1.8 to 118 ps, because only rings 0 and 1 were injected and ring 2 followed through the
       weak coupling, about 20 ps of distortion per 1% of frequency error.
     - serious
     - Every ring carries an injector (V(0,0), V(1,3) and V(2,2)), fed from the taps of a
       starved chain that sets each injector's phase against the clock. The chain's stages
       are set by their header and footer, not by their switches, so the taps stay one slot
       apart at ss and ff (see the design failures).
     - Rows ``ring_interval_min``, ``ring_interval_max`` and ``ring_order`` (``core``),
       ``interval_slope`` (``slope``, at -0.5% and +0.5% detune), ``relock_time`` and
       ``relock_order`` (``relock``); the interval rows of ``wake``.
   * - R2
     - The trim search aimed 1.5% fast, where the lock was one-sided and the distortion
       largest; the lock range was about 2% wide and not centred.
     - serious
     - The search aims at 666.67 MHz with the ring running free, its injectors in place but
       disabled, and keeps the neighbouring code that locks most evenly among those within
       0.5%.
     - Rows ``trim_accuracy`` (``trim``), ``lock_range_centre`` (``lockcentre``) and the
       stretch row ``lock_range_stretch`` (``lockrange`` at -8% and +8%).
   * - R3
     - The ring bias took 33 ns at tt and about 70 ns at ss to settle, so the ring was still
       pulling in at the end of the wake run.
     - serious
     - Mirror legs fed from the always-on reference, header and footer lines with low
       impedance and their own charge balance; the VTC line's legs and gate line sized to
       settle before the first ramp.
     - Row ``bias_settling`` at 10 ns (``wake``); rows ``bias_start``, ``vtc_bias_start``
       and ``bias_powerdown`` (``bias``).
   * - R4
     - trim_ring sat at code 63 at ss and 3 at ff, trim_gain at 31 at ss and 0 at ff; the
       ring spanned 1.65:1 over the corners at a fixed code.
     - serious
     - Both trims span the corners with 5% to spare at each end, in steps of 0.8% or less
       for the ring and 2.5% or less for the gain; no tabulated code is within 2 of either end.
     - ``make trim`` (the trim table names its codes at every corner); rows ``trim_accuracy``
       (``trim``), ``gain_trim_spare_high``, ``gain_trim_spare_low``, ``gain_trim_code``,
       ``gain_trim_step`` and ``gain_trim_monotonic`` (``trim_gain``) at every corner.
   * - R5
     - Bins depended on where the zero-input trip fell in its slot: 0.04 to 16 mV.
     - serious
     - Half-slot sampling, as rows 5 and S1.
     - As row 5.
   * - R6
     - CI took about 95 minutes, over 60.
     - minor
     - The transfer is a command bench whose parts, each after its own wake, run as parallel
       ngspice processes; the power-down prefix of the wake decks is 8 ns.
     - CI's wall time, printed by ``.ci/run`` and recorded in the README.
   * - R7
     - At the tabulated codes the free ring ran 2.2 to 3.2% slow, since the trim averaged
       pulled runs and the injected cells were starved harder.
     - serious
     - One cell a stage, trimmed with the injectors disabled.
     - Rows ``trim_accuracy`` and ``trim_free_running`` (``trim``).
   * - R8
     - The bank flops' masters followed their D with the clock low for 88% of a frame, 1.29 mW
       on transistors where Liberty counted 0.46 mW.
     - serious
     - The phase buffers' outputs run only inside a window from the logic.
     - Rows ``active_power`` and ``sampler_logic_power`` (``power``).
   * - R9
     - One code a process and supply: at ff, 1.98 V, -20 C the ring ran 12.7% fast and lost
       lock.
     - serious
     - A code for each process at three supplies and three temperatures.
     - Rows ``ring_*_crossed`` (``core``) at each crossing.
   * - R10
     - Complement outputs 11 to 17 ps off half a period at four crossings: the ring falls early when
       cold, and the buffers' complement path drifts with temperature.
     - minor
     - Open; three buffer resizings failed.
     - Rows ``ring_interval_*_crossed`` (``core``).
