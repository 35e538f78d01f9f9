# Crossings

The three corners of the specification put slow devices with low supply and cold, and fast devices with high supply and hot. We also run each block's shortest bench where supply, temperature and passives cross those pairings. The crossed corners are in `signoff/crossings.toml`, which includes the converter's configuration and adds them; `make crossings` runs the benches there once, outside CI.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -20 C | typical |
| ff_hot_low | ff | 1.62 V | 100 C | typical |
| tt_cold_high | tt | 1.98 V | -20 C | typical |
| ss_passive_low | ss | 1.62 V | -20 C | low |
| ff_passive_high | ff | 1.98 V | 100 C | high |

The controller applies the trim code of its process, supply and temperature. The trim table therefore holds ff at 1.62 V and 100 C and tt at 1.98 V and -20 C as points of their own, searched by `make trim` in the crossings configuration. With the codes of their process alone the ring ran about 5% fast there. The passive corners take the code of their process, because the table has no key for the passives.

## Results

All figures below are from `make crossings` at commit 756ccbe, on the schematic, with the trim table of that commit (trim_ring 29 and trim_gain 7 at ff_hot_low, 31 and 18 at tt_cold_high). Each bench ran as `signoff sim signoff/crossings.toml BENCH --corner ss_cold_low,ff_hot_low,tt_cold_high,ss_passive_low,ff_passive_high --samples 0`.

| bench | figure | ss_cold_low | ff_hot_low | tt_cold_high | ss_passive_low | ff_passive_high | limit |
|---|---|---|---|---|---|---|---|
| core | interval_min_ps | 33.13 | 34.24 | 32.91 | 33.13 | 44.28 | 25 or more |
| core | interval_max_ps | 64.36 | 60.97 | 72.09 | 64.36 | 60.77 | 75 or less |
| core | k1_order | 1 | 1 | 1 | 1 | 1 | 1 |
| bias | bias_settle_ns | 8.25 | 6.75 | 5.25 | 8.25 | 6.75 | 10 or less |
| bias | vtc_settle_ns | **56.25** | 36.75 | 11.25 | **56.25** | 8.25 | 50 or less |
| bias | bias_powerdown_na | 0.17 | 2.53 | 0.21 | 0.17 | 3.32 | 300 or less |
| vtc_sat | fullsteer_min_lsb | 20.26 | 23.21 | 21.00 | 19.28 | 25.64 | 16 or more |
| vtc_sat | fullsteer_max_lsb | 20.66 | 24.02 | 21.02 | 19.65 | **26.07** | 25 or less |
| vtc_sat | vtc_sat_margin_mv | 175.9 | 79.1 | 248.5 | 175.6 | 141.0 | 0 or more |
| vtc_sat | gain_ps_per_mv | 6.08 | 6.36 | 6.34 | 5.79 | 6.96 | |
| half_delay | half_delay_ps | 23.31 to 23.41 | 25.60 to 25.67 | 25.86 to 25.92 | 23.31 to 23.41 | 22.04 to 22.10 | 17 to 33 |
| logic_boundary | failures | 0 | 0 | 0 | 0 | 0 | 0 |

The crossings configuration also prints the project rows that carry their own supply and temperature (the ring rows at the crossed points). `signoff sim` with named corners runs them at every named corner, so those lines are not results and are left out here. The same points run in CI as the rows `ring_interval_min_fast_low`, `ring_interval_max_fast_low`, `ring_interval_min_typical_high` and `ring_interval_max_typical_high`, at ff and tt alone.

## Misses

- The VTC line takes 56.25 ns to settle within 1% with slow devices at 1.62 V and -20 C. It sits at 0.17 V there, so its band is 1.7 mV, and the line is 2.9 mV high 30 ns after en and 1.9 mV high at 50 ns. The tail came with the bias block's larger reference diode, added for matching: `bias` at ss gave 17.25 ns before that change, 38.25 ns after it at the old gain code 26 and 56.25 ns here at the new code 23. Its cause within the block has not been traced. The bias bench holds no resistor or capacitor of the kit, so the ss corner itself gives the same figure. It is listed in `signoff/pending`.
- With fast devices and high passives the full-steering difference reaches 26.07 LSB, because the MIM ramp capacitors run high and the gain trim code of the ff corner leaves the VTC at 6.96 ps/mV. It is listed in `signoff/pending`; the fix is a gain trim that follows the passives, or a full-steering difference centred lower in its range.
- The ring holds its rows at every crossing, with the least margin at tt, 1.98 V and -20 C (72.09 ps against 75).
