# Model rows

Figures of the real-number model, with parameters measured from the schematic at each corner
by `python/orange_sweep/model_params.py`.

| Corner | cold_lock_us | relock_us | spread_ppm pi / fallback | profile_khz | bw_mhz | pm_deg | peaking_db | rj_ps (estimate) | psd_advantage_db | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.34 | 1.856 | 4899 / 4912 | 32.552 | 1.950 | 65.8 | 1.39 | 0.368 | 7.39 | `signoff sim ... model --corner tt`, 974 CPU-s |
| ss_hot | 11.41 | 2.40 | 4901 / 4915 | 32.552 | 1.552 | 67.8 | 1.27 | 0.395 | 6.59 | `signoff sim ... model --corner ss_hot`, 924 CPU-s |
| ff_cold | 11.36 | 1.40 | 4898 / 4911 | 32.552 | 2.320 | 62.1 | 1.94 | 0.333 | 7.06 | model runner and noise budget on a parameter folder measured by hand with signoff's ff_cold header |

## Relock attempts

Limit 2 µs, the worst of eight VCO restart phases with the lock point just above a ladder tap
so that the preset is a whole step off.

| Attempt | Design | tt | ss_hot | ff_cold | Note |
|---|---|---|---|---|---|
| 1 | wake releases rst_div on the ref edge the first fb must meet (`DIV12_LEAD_HALVES = 0`) | 1.84 to 1.86 | 2.38 to 2.40 | 1.40 | fb starts 0.69 to 1.27 ns late at ss_hot; with the divider latency set to zero as a diagnostic the same case reads 1.98 µs |
