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

All figures below are from `make crossings` on the tree of commit a0b5d5a, on the schematic, with the trim table of that commit (trim_ring 47, 35 and 23 and trim_gain 26, 8 and 17 at ss_cold_low, ff_hot_low and tt_cold_high; 47 and 26 at ss_passive_low; 42 and 4 at ff_passive_high). Each bench ran as `signoff sim signoff/crossings.toml BENCH --corner ss_cold_low,ff_hot_low,tt_cold_high,ss_passive_low,ff_passive_high --samples 0`.

| bench | figure | ss_cold_low | ff_hot_low | tt_cold_high | ss_passive_low | ff_passive_high | limit |
|---|---|---|---|---|---|---|---|
| core | interval_min_ps | 27.45 | 37.70 | 30.52 | 27.45 | 38.85 | 25 or more |
| core | interval_max_ps | 68.09 | 59.32 | 73.47 | 68.09 | 62.03 | 75 or less |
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

The rows `ring_order_crossed`, `ring_interval_min_crossed` and `ring_interval_max_crossed` run `core` in CI at each crossing of 1.62 and 1.98 V with -20 and 100 C, at tt, ss and ff, each at the code that the table gives there. Figures from `signoff sim signoff/mautik.toml core --corner tt,ss,ff --samples 0` on the tree of commit a0b5d5a; the ss and ff corners carry high and low passives, which the ring does not hold.

| devices | supply | temperature | trim_ring | k1_order | interval_min_ps | interval_max_ps |
|---|---|---|---|---|---|---|
| tt | 1.62 V | -20 C | 37 | 1 | 27.36 | 71.15 |
| tt | 1.98 V | -20 C | 23 | 1 | 30.52 | 73.47 |
| tt | 1.62 V | 100 C | 44 | 1 | 26.58 | 68.01 |
| tt | 1.98 V | 100 C | 41 | 1 | 42.90 | 56.83 |
| ss | 1.62 V | -20 C | 47 | 1 | 27.45 | 68.09 |
| ss | 1.98 V | -20 C | 23 | 1 | 29.58 | 70.60 |
| ss | 1.62 V | 100 C | 52 | 1 | **18.51** | **76.48** |
| ss | 1.98 V | 100 C | 40 | 1 | 39.24 | 56.65 |
| ff | 1.62 V | -20 C | 25 | 1 | **24.39** | **76.76** |
| ff | 1.98 V | -20 C | 20 | 1 | **21.99** | **81.26** |
| ff | 1.62 V | 100 C | 35 | 1 | 37.70 | 59.32 |
| ff | 1.98 V | 100 C | 42 | 1 | 38.85 | 62.03 |

Before the table had a temperature key, the same rows lost the k=1 order at tt with 100 C at both supplies and read 1.05 to 139.0 ps (commit fd4f29e). `make trim` puts the free-running ring within -0.47 to +0.46% of 666.67 MHz at all 27 points of the table, those at 1.8 V included; the rows above do not run at 1.8 V or at 27 C away from tt.

## Misses

- With fast devices and high passives the full-steering difference reaches 26.45 LSB against at most 25, because the MIM ramp capacitors run high and the gain trim code of the ff corner leaves the VTC at 7.07 ps/mV. It is listed in `signoff/pending`. The fix is a gain trim that follows the passives, or a full-steering difference centred lower in its range (19.21 LSB is the least at any crossing).
- The ring keeps the k=1 order at every crossing, but its intervals leave 25 to 75 ps at ss, 1.62 V, 100 C and at ff, -20 C at both supplies. At those points both codes next to the free-running target lock unevenly in the trim bench (26.8 to 32.6 ps from 50 ps), and the complement outputs rise 7 to 29 ps late (ff, 1.98 V, -20 C) or 2 to 20 ps early (ss, 1.62 V, 100 C) against half a period after their true outputs, where tt reads 0 to 12 ps late. The two rows are listed in `signoff/pending`, and the design failures note "Ring unlocked at crossings of supply and temperature" has the rest.
- A merged bias block change for matching (since reverted) gave vtc_settle_ns of 56.25 ns at ss_cold_low in the same bench at commit 756ccbe; the design failures note "Transfer regressed with the matching changes" has the rest.
