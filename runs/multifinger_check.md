# Multi-finger devices against nf = 1 with m

Every multi-finger device in `cells/` was simulated at its operating point beside its nf = 1
equivalent (the finger width, with m equal to nf), with the kit's combined models that signoff
uses. No device is off by more than 5 % in the cells that carry the VCO and the output buffer,
so they keep their fingers. The two inverter nmos of `cml2cmos` (MN4, MN14) were off by up to
7.4 % at the corners, so they are now single fingers. Every other cell (bias, cp, div2, lpf, pfd, pi, retime, tspc_div2) has
nf = 1 on every device.

## Results

Drain current of the multi-finger device at its operating point, and its ratio to the nf = 1
equivalent at the same terminal voltages.

| Cell | Devices | Size (W, nf, L in um) | nf = 1 equivalent | Current at tt (uA) | Ratio tt | Ratio ss_hot | Ratio ff_cold |
|---|---|---|---|---|---|---|---|
| vco | MP1, MP2 | 480, 60, 0.15 | W = 8, m = 60 | 1864 | 1.000 | 1.008 | 0.989 |
| vco | MN1, MN2 | 96, 12, 0.15 | W = 8, m = 12 | 1882 | 1.000 | 1.016 | 0.976 |
| vco | MTAIL (before the tail filter) | 460, 92, 0.25 | W = 5, m = 92 | 3732 | 1.000 | 1.018 | 0.975 |
| vco | MDIVEN | 40, 10, 0.15 | W = 4, m = 10 | 115 | 1.000 | 1.001 | 0.998 |
| outbuf | MINP, MINN | 24, 4, 0.15 | W = 6, m = 4 | 1524 | 1.000 | 1.010 | 0.988 |
| outbuf | MTAIL | 390, 78, 0.3 | W = 5, m = 78 | 3049 | 1.000 | 1.013 | 0.979 |
| cml2cmos | MN1, MN2 | 8, 2, 0.15 | W = 4, m = 2 | 225 | 1.000 | 1.018 | 0.987 |
| cml2cmos | MN3 | 3, 2, 0.5 | W = 1.5, m = 2 | 451 | 1.000 | 1.003 | 0.997 |
| cml2cmos | MP2, MP12 | 4, 2, 0.15 | W = 2, m = 2 | 44 | 1.000 | 1.011 | 0.988 |
| cml2cmos | MN4, MN14 | 2, 2, 0.15 | W = 1, m = 2 | 44 | 1.000 | **1.068** | **0.926** |
| cml2cmos | MP20 | 4, 2, 0.15 | W = 2, m = 2 | 535 | 1.000 | 1.003 | 0.997 |
| tspc_div3 | MP2 | 10, 2, 0.15 | W = 5, m = 2 | 1386 | 1.000 | 1.001 | 0.999 |
| tspc_div3 | MN2 | 4, 2, 0.15 | W = 2, m = 2 | 1680 | 1.000 | 1.005 | 0.996 |

The VCO tail and every device of its mirror, filter and foot switch now have nf = 1.

The operating points are these:

- vco and outbuf: a DC operating point of the `vco` bench circuit (`vco_char`, band 14,
  vctrl 0.9 V, bias cell on), where the tank sits balanced at its common mode.
- cml2cmos MN1 to MN4: a DC operating point of the `pi` bench deck, whose interpolator outputs
  settle balanced, so the preamplifier is at balance and the self-biased inverters at their trip
  point.
- Switching devices (cml2cmos MP20, tspc_div3 MP2 and MN2): full gate drive and half the supply
  on the drain, the peak of their switching current. MDIVEN is the on switch at its 11 mV drop.

A sweep over the whole on region (gate and drain from 0 to 1.8 V, points above 1 % of the
largest current) gives the worst ratios below. They occur near threshold, where a small shift
of Vt moves the current most.

| Size | ss_hot | ff_cold |
|---|---|---|
| vco MN1, MN2 | 1.001 to 1.024 | 0.965 to 0.999 |
| outbuf MINP, MINN | 1.001 to 1.027 | 0.963 to 0.999 |
| cml2cmos MN4, MN14 | 1.007 to 1.115 | 0.876 to 0.995 |
| tspc_div3 MN2 | 1.003 to 1.051 | 0.931 to 0.998 |
| W = 6, nf = 2, L = 0.15 nmos | 1.002 to 1.033 | 0.955 to 0.998 |

Every other size stays within 1.000 ± 0.031 over the sweep.

## Cause

At tt the two forms agree to 0.01 %. At ss and ff the combined models add a corner shift of Vt
to each device, and that shift is scaled by terms in 1/w and 1/(w·l) that take the W given to
the instance. With nf > 1 that is the total width, so the narrow-finger part of the shift is
lost. The nf = 1 form takes the finger width, which is the physical one. Every device but MN4
and MN14 differs by at most 2.5 % at its operating point. MN4 and MN14 have 1 um fingers and
differ by 6.8 % at ss_hot and 7.4 % at ff_cold. They were then redrawn as one 2 um finger
(W = 2, nf = 1), which the models take at its physical width, so no multi-finger device is left
in `cml2cmos` off by more than 5 %. The `div12` and `pi` figures after that change come from the
CI run of the same commit.

We did not see the factor of eight quoted for W = 6, nf = 2 at L = 0.15. With the tt header
that device carries exactly the current of W = 3, nf = 1, m = 2, and 0.983 of W = 6, nf = 1, at
a gate and drain of 1.8 V.

## How it was run

The decks are `tests/cases/multifinger_op.sp`, with the operating points of each corner in
`tests/cases/multifinger_op_CORNER.spice`, and `tests/cases/multifinger_grid.sp` for the sweep.
Each was run by hand with ngspice 45 in a scratch folder, next to signoff's `.spiceinit` and
the corner's header as `corner.spice` (both copied from a `signoff sim` run of `pfd_cp`, where
they are `spice/.spiceinit` and `spec/pfd_cp/CORNER/header.spice`):

```
cp tests/cases/multifinger_op.sp tests/cases/multifinger_grid.sp RUN/
cp tests/cases/multifinger_op_tt.spice RUN/operating_point.spice
cd RUN && ngspice -b multifinger_op.sp && ngspice -b multifinger_grid.sp
```

Each deck takes under 2 CPU-seconds at a corner. Results are from the schematic sizes of
cells/*.sch as of this check.
