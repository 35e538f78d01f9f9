# Crossings

The three corners of the specification put slow devices with low supply and cold, and fast devices with high supply and hot. We also run each block's shortest bench where supply, temperature and passives cross those pairings. The crossed corners are in `signoff/crossings.toml`, which includes the converter's configuration and adds them; `make crossings` runs the benches there once, outside CI.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -20 C | typical |
| ff_hot_low | ff | 1.62 V | 100 C | typical |
| tt_cold_high | tt | 1.98 V | -20 C | typical |
| ss_passive_low | ss | 1.62 V | -20 C | low |
| ff_passive_high | ff | 1.98 V | 100 C | high |

The controller applies the trim code of its process, supply and temperature. The trim table holds each process at 1.62, 1.8 and 1.98 V and -20, 27 and 100 C, searched by `make trim` with typical passives at ss_cold_low, tt_cold_high and ff_hot_low with the supply and temperature of each point set, so every crossed corner here runs at a point of its own. The passive corners take the code of their transistors' point, because the table has no key for the passives.

## Results

All figures below are from `make crossings` on the tree of commit c0827fd, on the schematic, with each phase buffer output carrying 11.71 fF and with the trim table of commit a0b5d5a (trim_ring 47, 35 and 23 and trim_gain 26, 8 and 17 at ss_cold_low, ff_hot_low and tt_cold_high; 47 and 26 at ss_passive_low; 42 and 4 at ff_passive_high). Each bench ran as `signoff sim signoff/crossings.toml BENCH --corner ss_cold_low,ff_hot_low,tt_cold_high,ss_passive_low,ff_passive_high --samples 0`.

| bench | figure | ss_cold_low | ff_hot_low | tt_cold_high | ss_passive_low | ff_passive_high | limit |
|---|---|---|---|---|---|---|---|
| core | interval_min_ps | 29.41 | 35.04 | 32.11 | 29.41 | 41.03 | 25 or more |
| core | interval_max_ps | 66.12 | 61.98 | 71.95 | 66.12 | 59.96 | 75 or less |
| core | k1_order | 1 | 1 | 1 | 1 | 1 | 1 |
| bias | bias_settle_ns | 6.75 | 6.75 | 5.25 | 6.75 | 6.75 | 10 or less |
| bias | vtc_settle_ns | 17.25 | 30.75 | 12.75 | 17.25 | 8.25 | 50 or less |
| bias | bias_powerdown_na | 0.17 | 2.53 | 0.20 | 0.17 | 3.31 | 300 or less |
| vtc_sat | fullsteer_min_lsb | 20.20 | 23.14 | 20.97 | 19.21 | 26.02 | 16 or more |
| vtc_sat | fullsteer_max_lsb | 20.60 | 23.95 | 20.99 | 19.59 | **26.45** | 25 or less |
| vtc_sat | vtc_sat_margin_mv | 175.3 | 78.8 | 248.3 | 175.0 | 142.2 | 0 or more |
| vtc_sat | gain_ps_per_mv | 6.06 | 6.34 | 6.33 | 5.77 | 7.07 | |
| half_delay | half_delay_ps | 24.74 to 25.00 | 30.44 to 30.63 | 28.08 to 28.25 | 24.74 to 25.00 | 27.84 to 28.01 | 17 to 33 |
| logic_boundary | failures | 0 | 0 | 0 | 0 | 0 | 0 |

The crossings configuration also prints the project rows that carry their own supply and temperature (the ring rows at the crossings below). `signoff sim` with named corners runs them at every named corner, so those lines are not results and are left out here. The bias and core benches hold no resistor or capacitor of the kit, so ss_cold_low and ss_passive_low give the same figures.

## Ring at every crossing of supply and temperature

The rows `ring_order_crossed`, `ring_interval_min_crossed` and `ring_interval_max_crossed` run `core` in CI at each crossing of 1.62 and 1.98 V with -20 and 100 C, at tt, ss and ff, each at the code that the table gives there. Each phase buffer output carries the top level's load, 11.71 fF (four flop D pins, one in each bank, and 5 fF of wire). Figures from `signoff sim signoff/mautik.toml core --corner tt,ss,ff --samples 0 --at vdd=1.62,1.98 --at temp=-20,100` on the tree of commit c0827fd.

| devices | supply | temperature | trim_ring | k1_order | interval_min_ps | interval_max_ps |
|---|---|---|---|---|---|---|
| tt | 1.62 V | -20 C | 37 | 1 | 29.11 | 69.41 |
| tt | 1.98 V | -20 C | 23 | 1 | 32.11 | 71.95 |
| tt | 1.62 V | 100 C | 44 | 1 | **23.70** | 70.89 |
| tt | 1.98 V | 100 C | 41 | 1 | 42.69 | 56.42 |
| ss | 1.62 V | -20 C | 47 | 1 | 29.41 | 66.12 |
| ss | 1.98 V | -20 C | 23 | 1 | 31.32 | 68.91 |
| ss | 1.62 V | 100 C | 52 | 1 | **15.26** | **79.72** |
| ss | 1.98 V | 100 C | 40 | 1 | 36.66 | 59.23 |
| ff | 1.62 V | -20 C | 25 | 1 | 25.99 | **75.17** |
| ff | 1.98 V | -20 C | 20 | 1 | **23.47** | **79.86** |
| ff | 1.62 V | 100 C | 35 | 1 | 35.04 | 61.98 |
| ff | 1.98 V | 100 C | 42 | 1 | 41.03 | 59.96 |

Before the table had a temperature key, the same rows lost the k=1 order at tt with 100 C at both supplies and read 1.05 to 139.0 ps (commit fd4f29e). `make trim` puts the free-running ring within -0.47 to +0.46% of 666.67 MHz at all 27 points of the table, those at 1.8 V included (on the tree of a0b5d5a, when the buffer outputs carried 8.36 fF; `make trim` was not rerun with 11.71 fF, so the choice between two codes by the locked intervals was not read again with that load; at the three corners of the specification the trim bench in CI at d1e5269 reads the ring free within -0.18 to -0.09% with it). The rows above do not run at 1.8 V or at 27 C away from tt.

## Misses

- With fast devices and high passives the full-steering difference reaches 26.45 LSB against at most 25, because the MIM ramp capacitors run high and the gain trim code of the ff corner leaves the VTC at 7.07 ps/mV. It is listed in `signoff/pending`. The fix is a gain trim that follows the passives, or a full-steering difference centred lower in its range (19.21 LSB is the least at any crossing).
- The ring keeps the k=1 order at every crossing, but its intervals leave 25 to 75 ps at four: ss, 1.62 V, 100 C; tt, 1.62 V, 100 C; and ff, -20 C at both supplies. At those four the complement outputs rise late against half a period after their true outputs with -20 C and early with 100 C. Read at half the supply, in reruns of the same decks with the ring nodes saved as well, the ring's own falling edges come 11.5 to 23.5 ps early against half a period at -20 C and between 1.3 ps early and 8.9 ps late at 100 C, and the phase buffers' complement path runs 25.9 to 30.2 ps slower than their true path at -20 C and 4.6 to 15.8 ps faster at 100 C. Averaged over the 15 nodes, the complement outputs then rise 3.4 to 16.9 ps late at -20 C and between 17.1 ps early and 4.3 ps late at 100 C, and within one run the nodes' offsets spread over up to 21 ps. Three attempts at resizing the phase buffer did not mend it: the one that met the minimum at half the supply worsened the sampled intervals in the sampler bench, and a search with both output stages kept equal found nothing better than the present sizes, so the buffer is unchanged. The two rows are listed in `signoff/pending`, and the design failures note "Complement outputs off half a period at the crossings" has the attempts.
- A merged bias block change for matching (since reverted) gave vtc_settle_ns of 56.25 ns at ss_cold_low in the same bench at commit 756ccbe; the design failures note "Transfer regressed with the matching changes" has the rest.
