# loop_landing_pi and loop_landing_fallback

The rows take the largest count error of any fb period of the transistor run, in codes (16 a
VCO cycle). A step that lands in the period after its own reads up to 8 codes there.

| Attempt | Design | Mode | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| 1 | retime words caught on the fb fall and applied on the next fb rise | PI | 0.61 | 0.48 | 1.09 | clean-clone CI run of 5021c31 |
| 1 | the same | fallback | 0.04 | 0.05 | 0.08 | the same run |

Every run holds twelve fb periods. In fallback mode the two 8-code half-steps fall in periods 9
and 10 and period 11 rests. In PI mode the codes run 0, 2, 3, 5, 7, 9, 11, 13, 15, 17, so the
run holds the sign-only steps 7 to 9 and 15 to 17.

At ff_cold the PI-mode run reads -0.068 cycles in the periods of the 2-code steps 5 to 7 and
13 to 15, and +0.024 and +0.020 in those of the sign-only steps. The same pattern shows at tt
(-0.038 and -0.036) and ss_hot (-0.021 twice), scaled with the interpolator's INL at each corner
(0.39, 0.28 and 0.64 codes on the `pi` bench), so we read it as the interpolator's own phase
law between those codes, not as a step landing late. The largest pi_law error that the loop
bench prints at ff_cold is 1.0 code.
