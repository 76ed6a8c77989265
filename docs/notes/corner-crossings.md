# Crossings of the corners

Run: `signoff sim benches/crossings.toml BENCH` with each block's shortest bench at five
crossings of the specification's ranges, nominal, with the three drawn blocks extracted,
2026-12-22. ss_hot_low is ss at 1.6 V and 70 C, ff_hot_low ff at 1.6 V and 70 C, ff_cold_high ff
at 1.98 V and 0 C, and the last two put the passives' cards against the transistors' (ss at
1.6 V and 0 C with res and cap low, ff at 1.98 V and 70 C with res and cap high).

| bench (block) | figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| loop (OTA around the core) | pm_deg | 68.5 | 62.6 | 59.4 | 61.1 | 68.5 |
| line (core, mirror) | sens_pct_per_v | 0.053 | 0.052 | 0.005 | 0.004 | 0.056 |
| startup_false (start-up) | escaped | 1 | 1 | 1 | 1 | 1 |
| comparator (block bench) | n_right of n_cases | 48 of 48 | 48 of 48 | 72 of 72 | 48 of 48 | 72 of 72 |
| decision (trim, OTA, comparator) | thr_step | 0.29 | 0.08 | -0.03 | -0.04 | 0.23 |
| cal (whole macro with the logic) | residual_abs_mv | 0.005 | 0.039 | 0.102 | 0.061 | 0.258 |
| cal | t_settle_us | 199.1 | 190.0 | 189.2 | 191.5 | 195.7 |

Every block works at every crossing, and every row of the specification that these benches carry
is met there. Two cases failed on the first pass and were the benches' own:

- `line` at ff_hot_low read 64 %/V. The analog-only benches tied the logic pins to the corner's
  supply parameter, 1.6 V here, while the source rose to 1.98 V; the VREF hold's inverter then
  saw its input 0.38 V below its supply and the hold switch half on. The pins now follow the
  macro's supply pin (benches/midscale.spice), and the figure is 0.052 %/V. The table's line
  figures are all from the second pass, with the fix.
- `startup_false` at ff_cold_high was stopped by hand on the first pass; run again, it escaped.

The decision bench's threshold, at code 32 with the code held, sits below the half step at some
crossings; the search itself, whose trials follow code changes, decided near the half step in
the verification runs (note "Search against the best code"), and `cal` met its row at every
crossing.
