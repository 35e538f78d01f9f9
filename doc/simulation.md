# Simulation step

The whole-circuit decks run ngspice's transient with one maximum step, the fixture's parameter `max_step`, which CI leaves at 5 ps. This note records the run that chose it.

## Run

    signoff sim signoff/mautik.toml wake --corner tt -j 3 --samples 0 --at max_step=5p,10p,20p --out build/signoff/p_step

at commit 952a366: the wake bench at tt at its four injection phases (inj_delay 0, 0.375, 0.75 and 1.125 ns), each at a maximum step of 5, 10 and 20 ps, 12 runs, three at a time beside a four-part transfer run (seven ngspice processes on the 8 cores). Each run enables the converter at 8.1 ns, with vin = +40 mV, and stops at 84.1 ns. The edge shifts below compare the last rising edge of each of the 30 sampled phases (true and complement buffer outputs) with the same edge at 5 ps, by a scratch script that uses `measure::sampled_edges`.

## Result

| max step | timepoints | transient CPU for 84.1 ns | CPU per simulated ns | worst ring edge shift against 5 ps | intervals | lock_ns | first code |
|---|---|---|---|---|---|---|---|
| 5 ps | 17,636 to 17,645 | 77.3 to 88.9 s | 0.92 to 1.06 s | - | 37.47 to 65.55 ps | 28.712 to 32.467 | 5 at every phase |
| 10 ps | 9,277 to 9,287 | 42.6 to 55.5 s | 0.51 to 0.66 s | 0.71 to 0.74 ps | 37.38 to 65.79 ps | 28.713 to 32.468 | 5, and 6 at inj_delay 0.75 ns |
| 20 ps | 7,882 to 7,927 | 41.3 to 52.5 s | 0.49 to 0.62 s | 2.09 to 2.20 ps | 37.24 to 66.11 ps | 28.714 to 32.469 | 5 at every phase |

The CPU figures are ngspice's own "Transient analysis time" from each run's log, with seven runs sharing the machine.

## Choice

5 ps stays. A 10 ps step halves the CPU, and moves ring edges by under 1 ps, but it changed the first code at one injection phase from 5 to 6, because +40 mV sits at a code boundary at that alignment; the transfer's rows are judged on single codes, so a step that can move a detector edge across a slot boundary is not taken. A 20 ps step gains little more CPU over 10 ps and moves ring edges by 2 ps. With 5 ps, the clean-clone run of `.ci/run` at commit e6bdd35 took 39 minutes on 8 cores, inside 60, because the transfer runs as four parallel parts.
