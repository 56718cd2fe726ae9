# Model rows

Figures of the real-number model, with parameters measured from the schematic at each corner
by `python/orange_sweep/model_params.py`.

| Corner | cold_lock_us | relock_us | spread_ppm pi / fallback | profile_khz pi / fallback | bw_mhz | pm_deg | peaking_db | rj_ps (estimate) | psd_advantage_db | model_agreement_% | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.271 | 1.433 | 4900.7 / 4914.1 | 32.552 / 32.552 | 1.775 | 65.4 | 1.49 | 0.474 | 7.09 | 10.0 | 1030 |
| ss_hot | 11.271 | 1.737 | 4902.4 / 4915.6 | 32.561 / 32.552 | 1.727 | 67.5 | 1.18 | 0.466 | 6.53 | 5.6 | 897 |
| ff_cold | 11.271 | 1.225 | 4899.2 / 4913.0 | 32.552 / 32.552 | 2.478 | 61.5 | 2.00 | 0.464 | 7.31 | 18.3 | 994 |

The figures are the `model` bench of the clean-clone CI run of 06014eb (values.csv of that
run), with parameters measured from the schematic, and the interpolator extracted, at each
corner. The loop gain of the noise budget comes from the pump's delivered charge within 50 ps
of zero. Random jitter is an estimate from simulated sensitivities and device noise.

Since then the model's pump delivers the measured charge curve, and the loop bench's comparison
starts the model where its own VCO table gives 3 GHz (`runs/model_charge_law.md`). The
`model` bench on 665d536 (`signoff sim`, one corner at a time, on a loaded machine) read:

| Corner | relock_us | spread_ppm pi / fallback | psd_advantage_db | dj_pi_ps / dj_fallback_ps | model_agreement_% | CPU-s |
|---|---|---|---|---|---|---|
| tt | 1.393 | 4899.5 / 4914.1 | 7.21 | 20.3 / 50.5 | 3.0 | 910 |
| ss_hot | 1.681 | 4901.3 / 4915.4 | 6.61 | 26.9 / 53.1 | 4.8 | 816 |
| ff_cold | 1.201 | 4897.8 / 4912.8 | 7.59 | 16.0 / 50.1 | 9.3 | 1206 |

Cold start, profile rate, bandwidth, phase margin, peaking and random jitter did not move. The
agreement figures come from the model run again on the saved settling runs of the CI run of
06014eb, because the loop benches were not run on 665d536.

## Relock attempts

Limit 2 µs, the worst of eight VCO restart phases with the lock point just above a ladder tap
so that the preset is a whole step off.

| Attempt | Design | tt | ss_hot | ff_cold | Note |
|---|---|---|---|---|---|
| 1 | wake releases rst_div on the ref edge the first fb must meet (`DIV12_LEAD_HALVES = 0`) | 1.84 to 1.86 | 2.38 to 2.40 | 1.40 | fb starts 0.69 to 1.27 ns late at ss_hot; with the divider latency set to zero as a diagnostic the same case reads 1.98 µs |
| 2 | `ref_align`: rst_div retimed onto the ref rise, and ref reaching the PFD and the logic through a replica of the divider's stages plus about half a 1.5 GHz cycle of poly resistor and MIM capacitor (`DIV12_LEAD_HALVES = 2`) | 1.42 | 1.72 | 1.19 | first PFD error over the eight restart phases −0.30 to +0.29 ns at tt, −0.35 to +0.23 ns at ss_hot, −0.25 to +0.34 ns at ff_cold; the replica's excess over the release and the divider's latency is 0.34, 0.42 and 0.25 ns, because the RC follows the transistors' corners |
| 3 | as attempt 2, with the MIM capacitor replaced by an NMOS gate capacitor (`MC1`), whose capacitance falls where the transistors are slow | 1.42 | 1.79 | 1.19 | first PFD error −0.30 to +0.29 ns at tt, −0.27 to +0.32 ns at ss_hot, −0.25 to +0.34 ns at ff_cold; excess 0.341, 0.347 and 0.302 ns; preset one step off at every corner |

Attempts 2 and 3 were run by the model runner (`model_run.model_figures`) on the parameter
folders of attempt 1, with the three alignment parameters added by `reference_alignment` run on
the schematic with signoff's header of each corner. The alignment run costs 24 to 32 CPU-s a
corner and the model runner 57 to 78 CPU-s. The same runs gave cold_lock_us 11.27 at each corner
and spread_ppm and profile_khz within 0.05 % of the table above.

The eight restart phases fall on a fixed grid, so the first error of attempt 3 reaches 0.335 ns
at ff_cold (fb late). Over a continuous restart phase it can reach the larger of the excess and
a 1.5 GHz cycle less the excess: 0.34 ns at tt, 0.35 ns at ss_hot and 0.37 ns at ff_cold.
