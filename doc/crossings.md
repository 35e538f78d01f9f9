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

All figures below are from `make crossings` at commit 7b0c0c7, on the schematic, with the trim table of that commit (trim_ring 36 and trim_gain 8 at ff_hot_low, 25 and 17 at tt_cold_high). Each bench ran as `signoff sim signoff/crossings.toml BENCH --corner ss_cold_low,ff_hot_low,tt_cold_high,ss_passive_low,ff_passive_high --samples 0`.

| bench | figure | ss_cold_low | ff_hot_low | tt_cold_high | ss_passive_low | ff_passive_high | limit |
|---|---|---|---|---|---|---|---|
| core | interval_min_ps | 28.67 | 38.14 | 31.45 | 28.67 | 39.79 | 25 or more |
| core | interval_max_ps | 68.73 | 57.17 | 71.70 | 68.73 | 61.89 | 75 or less |
| core | k1_order | 1 | 1 | 1 | 1 | 1 | 1 |
| bias | bias_settle_ns | 6.75 | 6.75 | 5.25 | 6.75 | 6.75 | 10 or less |
| bias | vtc_settle_ns | 17.25 | 30.75 | 12.75 | 17.25 | 8.25 | 50 or less |
| bias | bias_powerdown_na | 0.17 | 2.53 | 0.20 | 0.17 | 3.31 | 300 or less |
| vtc_sat | fullsteer_min_lsb | 20.20 | 23.14 | 20.97 | 19.21 | 26.02 | 16 or more |
| vtc_sat | fullsteer_max_lsb | 20.60 | 23.95 | 20.99 | 19.59 | **26.45** | 25 or less |
| vtc_sat | vtc_sat_margin_mv | 175.3 | 78.8 | 248.3 | 175.0 | 142.2 | 0 or more |
| vtc_sat | gain_ps_per_mv | 6.06 | 6.34 | 6.33 | 5.77 | 7.07 | |
| half_delay | half_delay_ps | 24.74 to 25.00 | 30.16 to 30.36 | 27.49 to 27.66 | 24.74 to 25.00 | 27.30 to 27.47 | 17 to 33 |
| logic_boundary | failures | 0 | 0 | 0 | 0 | 0 | 0 |

The crossings configuration also prints the project rows that carry their own supply and temperature (the ring rows at the crossed points). `signoff sim` with named corners runs them at every named corner, so those lines are not results and are left out here. The same points run in CI as the rows `ring_interval_min_fast_low`, `ring_interval_max_fast_low`, `ring_interval_min_typical_high` and `ring_interval_max_typical_high`, at ff and tt alone. The bias and core benches hold no resistor or capacitor of the kit, so ss_cold_low and ss_passive_low give the same figures.

Before the crossed points were in the trim table, the ring ran at the code of its process there: `core` gave 34.30 to 82.07 ps at ff_hot_low and 28.87 to 105.30 ps at tt_cold_high (commit 0afe215), and the trim bench put the ring 5.4% fast at both points.

## Misses

- With fast devices and high passives the full-steering difference reaches 26.45 LSB against at most 25, because the MIM ramp capacitors run high and the gain trim code of the ff corner leaves the VTC at 7.07 ps/mV. It is listed in `signoff/pending`. The fix is a gain trim that follows the passives, or a full-steering difference centred lower in its range (19.21 LSB is the least at any crossing).
- The ring holds its rows at every crossing, with the least margin at ss (28.67 ps against 25) and at tt, 1.98 V and -20 C (71.70 ps against 75).
- A merged bias block change for matching (since reverted) gave vtc_settle_ns of 56.25 ns at ss_cold_low in the same bench at commit 756ccbe; the design failures note "Transfer regressed with the matching changes" has the rest.
