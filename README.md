# mautik

mautik is a windowed time-domain error ADC for the digital buck controller of a power-management chip. It converts the difference between the fed-back output (vfb) and a 0.6 V reference (vref) into a signed 31-level code, once every 96 ns (10.42 MS/s), with an 8 mV step after trim across +/-120 mV. It wakes from power-down to a valid code in about 72 ns, so the controller can switch it off between pulses in light load. It is built on SKY130 1.8 V core devices for 1.62 to 1.98 V and -20 to 100 C.

A PMOS voltage-to-time converter turns the input into the time between two detector edges. A 3 x 5 injection-locked cyclic-coupled ring oscillator (Cyc-CRO) divides the 1.5 ns period of the 666.67 MHz injection clock into 30 phases of 50 ps. Two banks of kit flops sample the buffered phases on each detector edge, and the conversion logic turns the difference of the two samples into the code. The ring follows "The Injection Locked Cyclic-Coupled Ring Oscillator for Phase Order Stability" (A. Wall, D. O'Hare): a static pull on V(0,0) and V(1,3) while the bias ramps forces the k=1 mode on every wake, and the injection clock locks it.

```
          vfb vref                               clk_inj_p/n (666.67 MHz)
            |  |                                        |
        +---v--v----+ det_a, det_b  +---------+  +------v---------------+
        |    vtc    |-------------->| sampler |  | cro: 3x5 Cyc-CRO     |
        | pair,ramps|               | 2 x 30  |  | with inj_cell        |
        | detectors |<--+           | + order |  +------+-------^-------+
        +-----^-----+   |           +-^----+--+         |ph     | hold
              |vb_vtc   | ramp_reset  |    | qa,qb,   +-v-------+---+
        +-----+-----+   |             |    | order    | phase_buf  |
 iref ->|   bias    |   |             +----|----------| x15, out   |
 trims->|           |---|--vb_ring------------------->| and outb   |
        +-----------+   |                  v          +------------+
                        +-------------+ mautik_ctrl: wake, frame, decode
                                      +--> code[4:0], valid    <-- clk, en
```

## Results

RESULTS_TABLE

## Pins

| pin | direction | function |
|---|---|---|
| vdda, vddd, vss | supply | analog and logic supplies, 1.62 to 1.98 V, and ground |
| vfb, vref | in | input pair, vref = 0.6 V |
| iref | in | 10 uA reference current into the pin |
| clk_inj_p, clk_inj_n | in | differential injection clock, 666.67 MHz |
| clk | in | conversion clock, 83.33 MHz, clk_inj divided by 8 |
| en | in | enable, launched on a rising clk edge; low is power-down |
| trim_ring[5:0] | in | ring current trim, static, from the trim table |
| trim_gain[4:0] | in | VTC current trim, static, from the trim table |
| code[4:0] | out | signed code, two's complement, -15 to +15 |
| valid | out | high for one clk cycle with each new code |

## Operation

A frame is 8 clk cycles. The ramps are released at frame edge 0, both detectors fire within about 3 ns, and edge 1 reads the banks and registers code and valid. The ramps are reset from edge 1 to the next edge 0. en low resets the logic asynchronously, sets hold and ramp_reset, stops the logic clock at its root and parks the ring, the phase buffers and the ramps, while both clocks keep running. After en rises, hold is released at edge 2 (24 ns), the first ramp at edge 5 (60 ns) and the first code is registered at edge 6 (72 ns).

The code is the difference of the two samples, folded into -14..+15. Differences of 3 LSB or less are taken as they are. Beyond that the order flop, which records which detector fired first, confirms the sign or saturates the code at +15 or -15.

The trim codes for each corner are in `spice/trim_table.spice`, written by `make trim` from the trim searches. The controller applies the code of its corner.

## Using it

The project needs these tools, all present on the team's machines:

- `signoff`, the project's sign-off command. It runs the benches at the typical, slow and fast corners, holds every figure to the specification and prints a verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list.
- ngspice 45 (with d_cosim), xschem, Icarus Verilog, Yosys and OpenSTA, and the sky130A PDK under `$PDK_ROOT`.
- tclsh with tcllib.

| command | what it does |
|---|---|
| `make netlist` | netlists the xschem leaves into `build/netlist` |
| `make rtl` | builds the logic for d_cosim, its testbench and its netlist on kit cells |
| `make sim TB=wake CORNER=ss` | runs one bench at one corner and prints its figures |
| `make trim` | searches the trim codes at every corner and rewrites `spice/trim_table.spice` |
| `make test` | the Tcl tests, the logic testbench and `signoff run` on `signoff/mautik.toml` |

`make sim` takes TB from wake, transfer, power, offset, vtc_sat, trim, trim_gain, lockrange, mode, sampler and logic_boundary, CORNER from tt, ss and ff, and VIEW from sch (the default), rcx and model. Nothing is drawn yet and the model is not built, so VIEW=rcx and VIEW=model stop with a message.

## Files

| folder | contents |
|---|---|
| `xschem/` | analog leaves: cro_cell, inj_cell, phase_buf, vtc, bias |
| `spice/` | hand-written levels above them (cro, the logic boundary, the top) and the trim table |
| `rtl/` | conversion logic, sampler and the d_cosim wrapper |
| `benches/` | ngspice testbenches, one question each |
| `scripts/` | measurement and trim scripts in Tcl |
| `tests/` | tcltest cases, the logic testbench, and test inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |

## Status

This is the first cut: every block as first-cut transistors at the typical corner. Corners, mismatch closure and the drawn core come next, then the real-number model, the logic's OpenROAD flow and the planted faults. What is not met or not built is listed in `signoff/pending`, which CI prints.
