# mautik

mautik is a windowed time-domain error ADC for the digital buck controller of a power-management chip. It converts the difference between the fed-back output (vfb) and a 0.6 V reference (vref) into a signed 31-level code, once every 96 ns (10.42 MS/s), with an 8 mV step after trim across +/-120 mV. It wakes from power-down to a valid code in about 72 ns, so the controller can switch it off between pulses in light load. It is built on SKY130 1.8 V core devices for 1.62 to 1.98 V and -20 to 100 C.

A PMOS voltage-to-time converter turns the input into the time between two detector edges. A 3 x 5 injection-locked cyclic-coupled ring oscillator (Cyc-CRO) divides the 1.5 ns period of the 666.67 MHz injection clock into 30 phases of 50 ps. Four banks of kit flops sample the buffered phases: banks A and B on the two detector edges, and banks A' and B' half a slot later, through half_delay, so each edge is quantized to 25 ps and the step stays 8 mV wherever the ramps fall in a slot. The conversion logic turns the four samples into the code. The ring follows "The Injection Locked Cyclic-Coupled Ring Oscillator for Phase Order Stability" (A. Wall, D. O'Hare): a static hold on one node of each ring while the bias starts forces the k=1 mode on every wake, and the injection clock, injected into one node of each ring (V(0,0), V(1,3) and V(2,2)) from the taps of a starved delay chain, locks it with even phases.

```
          vfb vref                                    clk_inj_p/n (666.67 MHz)
            |  |                                             |
        +---v--v----+  det_a, det_b         +-----------+  +-v--------------------+
        |    vtc    |--+------------------->|  sampler  |  | cro: 3x5 Cyc-CRO     |
        | pair,ramps|  |   +------------+   |  4 banks  |  | with inj_cell        |
        | detectors |  +-->| half_delay |-->|  x 15     |  +-+-----------------^--+
        +-----^-----+      +-----^------+   |  + order  |    | ph[14:0]        |
              | vbp_vtc          | ring     +--^-----+--+  +-v-----------+     |
        +-----+-----+            | lines       |     |     | phase_buf   |     | hold
 iref ->|   bias    |------------+-------------|-----|---->| x15, out    |     |
 trims->|           |  ring lines to cro       +-----|-----| and outb    |     |
        +-----------+                                |     +-------------+     |
              ^ ramp_reset                           | qa, qa', qb, qb', order |
              |                              +-------v-------------------------+--+
              +------------------------------| mautik_ctrl: wake, frame, decode   |<-- clk, en
                                             +--> code[4:0], valid                |
                                             +------------------------------------+
```

## Results

Every figure below comes from one `signoff run signoff/mautik.toml` (configuration mautik), made by `.ci/run` on a clean clone at commit d1e5269, on the schematic, since the whole circuit does not run on the drawn core yet. The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C) and ff (1.98 V, 100 C), with the trim codes of `spice/trim_table.spice`: trim_ring 47, 32 and 42 and trim_gain 26, 13 and 4 at ss, tt and ff. The rows named crossed run each process at the four crossings of 1.62 and 1.98 V with -20 and 100 C, at the table's code for each (trim_ring 20 to 52), and their cells give the range over the four. Where a row has several values at a corner, the cell gives their range: the four injection phases of the wake and relock benches, the two detunes of the lock range, the five mismatch samples a corner of the rows named mismatch, and the 30 samples of the offset at tt. A row holds at every corner unless its cells are empty there. The table was written from that run's `spec/values.csv` by `tclsh scripts/results_table.tcl build/signoff/mautik signoff/mautik.limits.toml signoff/mautik.toml`. The run ended SIGNOFF OPEN for both configurations.

| row | limit | tt | ss | ff | verdict |
|---|---|---|---|---|---|
| k1_order | at least 1 | 1 | 1 | 1 | met |
| k1_order_mismatch | at least 1 | 0 to 1 | 0 to 1 | 0 to 1 | missed |
| lock_time | at most 60 ns | 29.64 to 34.9 | 26.69 to 36.44 | 30.74 to 35.99 | met |
| lock_time_mismatch | at most 60 ns | 29.63 to 64.26 | 26.68 to 32.81 | 35.61 to 64.23 | missed |
| wake_time | at most 100 ns | 72.24 | 72.24 | 72.24 | met |
| wake_time_stretch | at most 50 ns | 72.24 | 72.24 | 72.24 | stretch, missed |
| interval_min | at least 25 ps | 36.7 | 29.6 to 29.61 | 41.32 to 41.33 | met |
| interval_max | at most 75 ps | 62.69 to 62.7 | 65.98 | 59.79 to 59.8 | met |
| interval_min_mismatch | at least 25 ps | 8.438 to 20.89 | 3.452 to 11.86 | 6.447 to 24.77 | missed |
| interval_max_mismatch | at most 75 ps | 83.74 to 102.3 | 98.68 to 117.7 | 74.66 to 98.77 | missed |
| transfer_typical | at most 1 LSB | 0.5 |  |  | met |
| lsb_size | 7.6 to 8.4 mV | 7.935 | 7.747 | 7.686 | met |
| monotonic | at least 1 | 1 | 1 | 1 | met |
| linearity | at most 1 LSB | 0.6152 | 0.6863 | 0.6667 | met |
| offset | -12 to 12 mV | -5.713 to 8.35 |  |  | met |
| trim_accuracy | -0.5 to 0.5 % | -0.1819 | -0.0923 | -0.0864 | met |
| lock_range_stretch | at least 1 | 0 to 1 | 0 to 1 | 1 | stretch, missed |
| active_power | at most 4.5 mW | 3.135 |  |  | met |
| powerdown_current | at most 2 uA | 0.2915 |  |  | met |
| model_agreement | at most 1 codes |  |  |  | not measured |
| model_inl | at most 1 LSB |  |  |  | stretch, not measured |
| model_dnl | at most 0.9 LSB |  |  |  | stretch, not measured |
| logic_bench | at most 0 |  |  |  | not measured |
| logic_reset | at most 0 |  |  |  | not measured |
| flow_violations | at most 0 |  |  |  | not measured |
| flow_setup_slack | at least 0 ns |  |  |  | not measured |
| flow_hold_slack | at least 0 ns |  |  |  | not measured |
| logic_boundary | at most 0 | 0 | 0 | 0 | met |
| sampler_asymmetry | at most 10 ps | 2.14 | 3.49 | 1.45 | met |
| sampler_skew | at most 5 ps | 1.21 | 0.66 | 0.56 | met |
| sampler_interval_min | at least 25 ps | 38.6 | 32.47 | 42.47 | met |
| sampler_interval_max | at most 75 ps | 60.29 | 63.03 | 58.23 | met |
| order_threshold | at most 75 ps | 32.2 | 54.7 | 21.56 | met |
| half_delay | 17 to 33 ps | 28.19 to 28.38 | 24.74 to 25.01 | 27.84 to 28.01 | met |
| half_delay_mismatch | 17 to 33 ps | 24.19 to 32.72 | 19.73 to 33.63 | 24.37 to 31.87 | missed |
| lock_range_centre | -1 to 1 % | 1.367 | 2.344 | 0.977 | missed |
| bias_settling | at most 10 ns | 7.625 | 7.625 | 7.625 | met |
| transfer_alignment | at most 1 LSB | 1 |  |  | met |
| overload_positive | at least 15 codes | 15 | 15 | 15 | met |
| overload_negative | at most -15 codes | -15 | -15 | -15 | met |
| sampler_logic_power | at most 0.5 mW | 0.3246 |  |  | met |
| second_wake_order | at least 1 | 1 |  |  | met |
| second_wake_time | at most 100 ns | 72.24 |  |  | met |
| bias_start | at most 10 ns | 6.75 | 6.751 | 6.75 | met |
| vtc_bias_start | at most 50 ns | 26.25 | 17.25 | 8.25 | met |
| bias_powerdown | at most 300 nA | 0.2078 | 0.165 | 3.313 | met |
| trim_free_running | -0.5 to 0.5 % | -0.1819 | -0.0923 | -0.0864 | met |
| ring_interval_min | at least 25 ps | 36.54 | 29.41 | 41.03 | met |
| ring_interval_max | at most 75 ps | 63.14 | 66.12 | 59.96 | met |
| ring_order | at least 1 | 1 | 1 | 1 | met |
| ring_order_crossed | at least 1 | 1 | 1 | 1 | met |
| ring_interval_min_crossed | at least 25 ps | 23.7 to 42.69 | 15.26 to 36.66 | 23.47 to 41.03 | missed |
| ring_interval_max_crossed | at most 75 ps | 56.42 to 71.95 | 59.23 to 79.72 | 59.96 to 79.86 | missed |
| interval_slope | at most 10 ps per % | 8.177 | 8.061 | 8.449 | met |
| relock_time | at most 30 ns | 2.487 to 13.73 | 4.111 to 12.37 | 3.922 to 10.67 | met |
| relock_order | at least 1 | 1 | 1 | 1 | met |
| gain_trim_spare_high | at least 5 % | 30.4 | 61.1 | 9.39 | met |
| gain_trim_spare_low | at least 5 % | 42.1 | 7.14 | 71.4 | met |
| gain_trim_code | 3 to 28 | 13 | 26 | 4 | met |
| gain_trim_step | at most 2.5 % | 2.29 | 2.18 | 2.33 | met |
| gain_trim_monotonic | at least 1 | 1 | 1 | 1 | met |
| full_steering_min | at least 16 LSB | 22.6 | 21.27 | 23.39 | met |
| full_steering_max | at most 25 LSB | 22.66 | 21.7 | 23.85 | met |
| vtc_saturation | at least 0 mV | 199.1 | 175.6 | 134.2 | met |

## Pins

| pin | direction | function |
|---|---|---|
| vdda, vddd, vss | supply | analog and logic supplies, 1.62 to 1.98 V, and ground |
| vfb, vref | in | input pair, vref = 0.6 V |
| iref | in | 10 uA reference current into the pin |
| clk_inj_p, clk_inj_n | in | differential injection clock, 666.67 MHz, as complementary edges from one source; every figure here holds for both pins driven from one source with 30 ps edges behind 50 Ohm and no skew between them |
| clk | in | conversion clock, 83.33 MHz, clk_inj divided by 8 |
| en | in | enable, launched on a rising clk edge; low is power-down. Hold en low until vdda and vddd are up |
| trim_ring[5:0] | in | ring current trim, static, from the trim table |
| trim_gain[4:0] | in | VTC current trim, static, from the trim table |
| code[4:0] | out | signed code, two's complement, -15 to +15 |
| valid | out | high for one clk cycle with each new code |

## Operation

A frame is 8 clk cycles. The ramps are released at frame edge 0, both detectors fire within about 3 ns, and edge 1 reads the banks and registers code and valid. The ramps are reset from edge 1 to the next edge 0. The phase buffers' outputs run only inside a window from edge 7 to edge 1 and are parked high outside it, so the bank flops' D pins stay still for three quarters of the frame, while the buffers' input stages keep running and the ring's load never changes. en low resets the logic asynchronously, sets hold and ramp_reset, closes the window, stops the logic clock at its root and parks the ring, the phase buffers and the ramps, while both clocks keep running. After en rises, hold is released at edge 2 (24 ns), the window opens at edge 4, the first ramp is released at edge 5 (60 ns) and the first code is registered at edge 6 (72 ns).

Each bank word decodes to a slot from 0 to 29. The sum of an edge's two slots (its bank and its late bank) quantizes that edge to 25 ps, and the code is half the difference of the two sums, rounded half up and folded. Differences of 6 half-slots (3 LSB) or less are taken as they are. Beyond that the order flop, which records which detector fired first, confirms the sign or saturates the code at +15 or -15.

The whole-circuit benches run the logic's netlist on kit cells in Icarus through ngspice's d_cosim, with explicit bridge delays. Kit buffers at transistor level drive hold, ramp_reset and the window line, and the phase buffers, detectors and half_delay cells carry the sampler's pin capacitance from Liberty plus a wire estimate. The sampler's flops sample ideally there, so their own timing is measured at transistor level by the sampler bench, with all four banks. For the same reason the power bench puts the eight kit flops that phase 0 feeds on transistors and counts the 120 bank flops as 15 times their power; the rest of the logic is added from the kit's Liberty with the run's activity.

The trim codes are in `spice/trim_table.spice`, written by `make trim` from the trim searches. The table is keyed on process, supply and temperature: each process (process_index -1 for ss, 0 for tt, +1 for ff) has a trim_ring and a trim_gain code at each of 1.62, 1.8 and 1.98 V and -20, 27 and 100 C, 27 points in all. Each point is searched with typical resistors and capacitors, at the corner of `signoff/crossings.toml` that has its process's devices, with its supply and temperature set; only the gain codes at the slow and fast corners of the specification (ss at 1.62 V and -20 C, ff at 1.98 V and 100 C) are searched with the passives of those corners, on which the transfer rows are judged. Between points the nearest one applies, split halfway at 1.71 and 1.89 V and at 3.5 and 63.5 C; only the points themselves were run. The table's functions read process_index, vdd and temper, and every deck drives each trim pin from a B source through 1 kOhm at vdd times the bit that they give, as the controller applies the code. The ring's search measures the ring running free, with its injectors in place but disabled, and aims at 666.67 MHz. Of the codes next to that point whose frequency lies within 0.5%, it keeps the one at which the locked intervals are most even. The table has no key for the resistors and capacitors.

## Using it

The project needs these tools, all present on the team's machines:

- `signoff`, the project's sign-off command. It runs the benches at the typical, slow and fast corners, holds every figure to the specification and prints a verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list.
- ngspice 45 (with d_cosim), xschem, Icarus Verilog, Yosys, OpenSTA, Magic, netgen, and Python with the klayout module in `$PYTHON_EXE`, and the sky130A PDK under `$PDK_ROOT`.
- tclsh with tcllib.

| command | what it does |
|---|---|
| `make netlist` | netlists the xschem leaves into `build/netlist` |
| `make rtl` | synthesises the logic onto kit cells and builds it for d_cosim, with its RTL testbench |
| `make sim TB=wake CORNER=ss` | runs one bench at one corner and prints its figures |
| `make trim` | searches both trim codes at each process (tt, ss, ff) at 1.62, 1.8 and 1.98 V and -20, 27 and 100 C, and rewrites `spice/trim_table.spice` |
| `make crossings` | runs the blocks' shortest benches (bias, core, vtc_sat, half_delay, logic_boundary) at the crossed corners of `signoff/crossings.toml`, once, outside CI; `doc/crossings.md` has the results |
| `make layout CELL=cro` | draws the Cyc-CRO core with `layout/cro.tcl` in Magic into `build/layout/cro.gds` and renders `doc/cro_layout.png` |
| `make pex CELL=cro` | extracts the core's capacitance into `build/extracted/cro.spice` and plots each ring node's wiring in `doc/cro_node_caps.png` |
| `make test` | the Tcl tests, the RTL testbench, and `signoff run` on `signoff/mautik.toml` and on `signoff/cro.toml` (the drawn core) |

`make sim` takes TB from the benches that `signoff/mautik.toml` names (`make help` lists them: wake, transfer, power, bias, mode, lockrange, core, slope, relock, trim, lockcentre, offset, trim_gain, vtc_sat, logic_boundary, sampler and half_delay), CORNER from tt, ss and ff, and VIEW from sch (the default), rcx and model. The whole circuit does not run on the drawn core yet and the model is not built, so VIEW=rcx and VIEW=model stop with a message. `make sim TB=wake` enables the converter and prints k1_order, lock_ns, first_code_ns, the interval figures and bias_settle_ns at each injection phase and for the bench's mismatch samples. `make sim` ends with the status of `signoff sim`, which is non-zero while a row that the bench feeds is missed at that corner (for `wake` at tt, the mismatch rows).

## Files

| folder | contents |
|---|---|
| `xschem/` | analog leaves: cro_cell, inj_cell, phase_buf, half_delay, vtc, bias |
| `spice/` | hand-written levels above them (cro, the logic boundary, the top) and the trim table |
| `rtl/` | conversion logic, sampler and the d_cosim wrapper |
| `benches/` | ngspice testbenches, one question each |
| `scripts/` | measurement, trim and deck scripts in Tcl, and the README's results table |
| `tests/` | tcltest cases, the logic testbench, and test inputs in `tests/cases/` |
| `layout/` | the Magic Tcl script that draws the core, and the scripts that render it and plot its node capacitance |
| `signoff/` | the configurations (the converter, the drawn core, and the crossed corners), the locked limits and the pending list |
| `doc/` | design review table, design failures, the crossings, the simulation step study, and the layout and node capacitance plots |

## Status

The ring locks evenly at tt, ss and ff without mismatch. All 15 stages are one cell, and the ring is trimmed as it runs free, with its injectors in place but disabled, to within 0.19% of 666.67 MHz at tt, ss and ff. Its injection taps are set by their starving devices, so they stay one slot apart as the corner moves, and the whole-circuit wake holds the intervals within 29.6 to 66.0 ps at ss, 36.7 to 62.7 ps at tt and 41.3 to 59.8 ps at ff at all four injection phases. The transfer meets its rows at tt at both alignments of the ramps to the slot grid (0.5 LSB, and 1 LSB with the injection clock a quarter period late), and the gain trim sits at 26, 13 and 4 at ss, tt and ff. The phase buffers' outputs run only inside the conversion window, which brings the active power at tt to 3.135 mW with the bank flops counted on transistors. The trim table holds both codes for each process at 1.62, 1.8 and 1.98 V and -20, 27 and 100 C, and the ring runs free within 0.47% of 666.67 MHz at all 27 points (`make trim` on the tree of a0b5d5a). At the twelve crossings of 1.62 and 1.98 V with -20 and 100 C, which CI runs for each process with each buffer output carrying the top level's 11.71 fF, the locked ring keeps the k=1 order everywhere and its intervals within 25 to 75 ps at eight (`core` on the tree of c0827fd). At ss, 1.62 V, 100 C (15.26 to 79.72 ps), at tt, 1.62 V, 100 C (23.70 to 70.89 ps) and at ff with -20 C (25.99 to 75.17 ps at 1.62 V, 23.47 to 79.86 ps at 1.98 V) they are missed. There the complement outputs rise on average 11 to 17 ps off half a period after the true ones, late when cold and early when hot, from the ring's falling edges and the phase buffers' complement path together, and three attempts at resizing the buffer did not mend it (design failure "Complement outputs off half a period at the crossings"). The crossings of supply, temperature and passives (`make crossings` on the tree of c0827fd, in the note Crossings) met every row of the blocks' shortest benches except the full-steering difference with fast devices and high passives (26.45 LSB against 25).

Across mismatch the converter is not yet good enough. The ring's free-running frequency at the tabulated code moves by several percent with the mismatch of the bias chain (+3.2% to -10.4% over the first five samples at tt at 4b84670), mostly from the reference mirror and the footer line, and the injection then pulls the ring unevenly, so the interval, k=1 order and lock time rows across mismatch are missed, and half_delay misses its mismatch row by 0.63 ps at ss. Two changes were merged and reverted (merges e6d9093 and 3c45dcc, reverted by 6f693de and d12cfb3): a bias block whose larger reference diode and stacked footer line cut that spread to -3.2 to +1.6%, and a half_delay inside its row with margin with a phase buffer of less qb spread. Together they broke the transfer (1.5 LSB at tt, design failure "Transfer regressed with the matching changes"), and each waits for a run of its own against the transfer. Measured against the ring running free, the lock range is centred 1.37% above it at tt, 2.34% at ss and 0.98% at ff, so the stretch lock range of 8% is missed on the slow side at tt and ss.

The core is drawn in Magic (`make layout`, `make pex`) and is clean in DRC and LVS. Its ring nodes extract at 11.6 to 12.3 fF of wiring, against the 4 fF that `spice/cro.spice` estimates, and with main's drawn core extracted the ring does not lock at the tabulated codes at any corner. So k1_order, lock_time, the interval rows and the transfer rows fail on the extracted core, and the whole-circuit benches run the schematic core until the ring is resized for its drawn load. The model, the logic's flow, the planted faults and the datasheet are not built. Every open item is in `signoff/pending`, which CI prints, with its figure, and `doc/failures.md` has the failures met on the way.

CI on this 8-core machine: the clean-clone run of `.ci/run` at commit ea865c3, with an empty HOME, took 5547 s of wall time (92 minutes, which `.ci/run` prints) for the netlists, the logic, the tests, the drawn core's layout, the mautik configuration (5260 s for its spec rows) and the drawn core's configuration (194 s for its spec rows), and its tables of figures for both configurations were the same as those of the run at d1e5269, which took 4143 s (3903 s for the mautik spec rows). The longest runs were the transfer's (46.4 minutes at ff), the power bench's (37.9) and the sampler's (34.7), and the time-out of every bench that ran is at least twice its longest run in these two runs (`signoff/mautik.toml`), since the project's CI at 5a62204 failed on an item its kept output did not name, most likely a time-out (design failure "CI failed on a spec item with no change to a bench").
