# Release runs

`signoff run --release` holds every check to the release bars, where nothing may be open.

| Configuration | Tree | Verdict | Checks |
|---|---|---|---|
| `signoff/pi.toml` | f10eb01 (the interpolator's schematic, layout script and benches as in 5021c31) | SIGNOFF PASS | lock, lvs, pex, drc, spec (2 of 2), faults (2 of 2); lef, rebuilt and goals not applicable |
| `signoff/orange_sweep.toml` | not run | | |

The `pi` run took about 18 minutes on the shared machine. Its spec check ran `pi_inl_drawn` at
the three corners from the extracted layout. The release run of `orange_sweep.toml` is a whole
sign-off of about 80 minutes, and `signoff/pending` still holds open rows, so it would end in
SIGNOFF FAIL. It waits until those rows are met or shown out of reach.
