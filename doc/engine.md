# Sizing engine: device data, two-port noise engine and its invariants

The sizing tool starts from the input HBT. `python -m kiemat devices` finds the npn13G2's small-signal data at
its bias at every corner. The noise engine (`kiemat/noise.py`) turns them into the noise parameters of the
degenerated input stage, after "Two different LNA optimizing techniques", Section 2. It then picks Cex and Le so
that the source the input match presents is Yopt. Two invariants hold the engine to ngspice at all six corners
(`make check-invariants`). Their limits are in the locked `spec/invariants.toml`.

The figures below were made on 6800d06 with the target `design/lna.toml` (npn13G2 with Nx = 10 at Ic = 1.27 mA and
VCE = 0.45 V, band 2.40 to 2.48 GHz, 50 ohm source).

## Device data

`python -m kiemat devices --nx 10 --ic 1.27e-3 --vce 0.45` runs one npn13G2 in ngspice .op at each corner, with
the corner libraries of the kit. The base current is found by a bounded search (brentq on ln IB, at most 40
steps) until Ic is within 0.1%. gm, gpi and the junction capacitances come from the VBIC instance. CBEO and CBCO
are added from the card with its Nx scaling (finding R2 of the design review), and rb and re are the card's values
as ngspice scales them with Nx, the corner and temperature.

| corner | IB | VBE | gm | gpi | Cpi | Cmu | beta | rb | re | fT |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_0 | 1.28 uA | 0.823 V | 50.48 mS | 50.8 uS | 37.8 fF | 20.0 fF | 995 | 11.89 ohm | 2.96 ohm | 139 GHz |
| typ_85 | 2.25 uA | 0.741 V | 37.96 mS | 68.1 uS | 36.6 fF | 21.0 fF | 557 | 12.62 ohm | 2.65 ohm | 105 GHz |
| slow_0 | 2.27 uA | 0.832 V | 50.48 mS | 90.0 uS | 43.4 fF | 22.0 fF | 561 | 13.31 ohm | 3.76 ohm | 123 GHz |
| slow_85 | 4.00 uA | 0.751 V | 37.96 mS | 121.3 uS | 42.2 fF | 23.2 fF | 313 | 14.14 ohm | 3.36 ohm | 93 GHz |
| fast_0 | 0.69 uA | 0.817 V | 50.48 mS | 27.3 uS | 32.2 fF | 18.2 fF | 1849 | 10.46 ohm | 2.16 ohm | 160 GHz |
| fast_85 | 1.21 uA | 0.732 V | 37.96 mS | 36.5 uS | 31.1 fF | 19.0 fF | 1039 | 11.11 ohm | 1.93 ohm | 121 GHz |

As the lecture notes on LNA analysis (Part I) ask, each figure was held once against a hand number at typ_0
(`tests/test_devices.py`):

| figure | run | hand number | how |
|---|---|---|---|
| gm | 50.48 mS | 50.36 mS | q Ic / (nf k T) = 53.05 mS, lowered 5.1% by high injection (IKF 22.5 mA) |
| gm at the pins, 1 GHz | 43.88 mS | 43.91 mS | gm / (1 + gm re) |
| Cpi | 37.77 fF | 38.08 fF | Cje (1 - VBE/pe)^-me = 26.29 fF with pe at 0 C, plus gm tau_F = 9.83 fF and CBEO 1.95 fF |
| Cmu | 20.04 fF | 20.04 fF | cbc 4.26 + cbep 9.88 + CBCO 5.9 fF |
| fT | 139.0 GHz | 137.9 GHz | gm / (2 pi (Cpi + Cmu)) |
| Cpi + Cmu | 57.81 fF | 57.87 fF | Im Y / omega of the base at 100 MHz in an .ac of the same device |

The gm shortfall of about 5% against q Ic / (nf k T) is high injection. The design document's earlier reason (gm
taken at the internal junction) was wrong.

## Engine

Base shot noise 2qIB, collector shot noise 2qIC and the thermal noise of rb are referred to the input as v_n and
i_n, the coefficients Z_n1, Z_n2, A_n1 and A_n2 of Eqs. 7 and 10. The engine gets them by solving the small-signal
nodes of the stage (Fig. 3 of the paper) at each frequency, with Cbc kept and the collector terminated by the
cascode's 1/gm, and sums them into a 2x2 chain correlation matrix (Hillbrand and Russer). The two shot noise sources
are uncorrelated (tau_n = 0, Eq. 11). Gc, Bc, Gopt, Bopt, Rn and Fmin follow from Eqs. 2 to 6, with the source at
290 K. The input admittance is Eq. 15 with the Miller factor of 2, plus rb in series.

Two places differ from the paper's closed forms, and both were forced by the invariants:
- Cex sits at the pins, from the base pin to the emitter, outside rb, as the MIM of the block does. The paper puts
  it across the internal junction. With Cex inside rb the engine read Fmin 0.70 dB at typ_0 against 0.26 dB from
  ngspice, because rb's noise then drives the whole of Cex.
- re is folded into the junction (gm, gpi and Cpi over 1 + gm re). Taken as part of the emitter impedance, re also
  degenerated Cex, and the admittance invariant missed by 12 to 17%.

The closed forms of Eq. 8 remain in the tests as a check of the nodal solve: with rb = re = 0 they agree within 1%
on Z_n1 and Z_n2 and within 2% on A_n1 = 1. A_n2, which the paper gives as an approximation, is 7 to 28% off.
`tests/test_noise.py` also holds the chain form against the noise factor solved directly on the nodes with the
source attached, and the single-transistor limit against Eq. 14.

The deviation f_d(Cex, Le) = (Gin - Gopt)^2 + (Bin + Bopt)^2 is swept on an 81 x 81 grid (Cex 0 to 2 pF, Le 0 to
2 nH) and its least point is refined with scipy inside the neighbouring cells. A least point on the edge of the
grid is an error (finding R1). The match is then a series Cs from the source and a shunt Lp at the base.

**The paper's transistor** (Table 2, multiplier 10, with an assumed rb of 10 ohm since the paper gives none, at
2.4 GHz): the optimum lies inside the grid at Cex 0.148 pF and Le 1.035 nH, Fmin 0.47 dB, Yopt 2.73 - j3.70 mS
against Yin 2.73 + j3.70 mS (Bin Bopt < 0), and the noise factor with the source at conj(Yin) equals Fmin.
The paper read Le near 0.9 nH and Cex near 0.4 pF from its contours. It states no rb, and its engine put Cex inside
rb, so the optimum moves. Eq. 15 alone (rb 0) gives 62.4 - j93.5 ohm at the paper's design point (Cex 0.42 pF,
Le 0.9 nH) against the 58.9 - j93.3 ohm that the paper quotes from SpectreRF.

## Two-port route

`python -m kiemat size --route twoport` sizes the stage at every corner at 2.44 GHz and writes
`build/size/twoport.json`:

| corner | Fmin | Yopt | Cex | Le | Cs | Lp |
|---|---|---|---|---|---|---|
| typ_0 | 0.25 dB | 1.10 - j1.87 mS | 0.095 pF | 0.925 nH | 0.318 pF | 10.05 nH |
| typ_85 | 0.39 dB | 1.21 - j2.06 mS | 0.103 pF | 1.125 nH | 0.331 pF | 9.57 nH |
| slow_0 | 0.34 dB | 1.38 - j2.35 mS | 0.123 pF | 0.889 nH | 0.356 pF | 8.79 nH |
| slow_85 | 0.54 dB | 1.54 - j2.75 mS | 0.145 pF | 0.995 nH | 0.377 pF | 8.07 nH |
| fast_0 | 0.18 dB | 0.87 - j1.45 mS | 0.069 pF | 0.975 nH | 0.282 pF | 11.64 nH |
| fast_85 | 0.28 dB | 0.94 - j1.56 mS | 0.074 pF | 1.218 nH | 0.290 pF | 11.25 nH |

A simultaneous noise and power match of this HBT wants a high base impedance (Gopt near 1 mS), so Lp comes out
at 8 to 12 nH. With the spirals' loss that is a poor trade, and the block keeps Cex 0.32 pF and Le 1.72 nH. The
area search will weigh Fmin against the match and the spirals' loss.

## Invariants

`make check-invariants` (`python -m kiemat invariants`) checks both invariants at every corner on the sized
stage (Cex 0.320 pF from the MIM's area, Le 1.724 nH from the spiral model) and prints each failure as
"admittance invariant: ..." or "noise-parameter invariant: ...". The ngspice benches are in `kiemat/stage.py`:
Q1 with Cex and an ideal Le, the cascode Q2 with its base set so that Q1's VCE is 0.45 V, Q1's base fed by a DC
current source. Yin is the .ac admittance at Q1's base at 9 points across the band. The noise figures use a
noiseless source resistance with an ideal L or C and NF = 10 log10(1 + v_in^2 / (4 k 290 Rs)) (finding R5), at 6
source admittances on two rings (0.4 and 0.8 Gopt) around the engine's Yopt, and Lane's least squares
(`kiemat/noisefit.py`) fits Fmin, Rn and Yopt to them.

Run on 6800d06 (`make check-invariants`, exit 0):

| corner | Yin sized Cex | Yin 0.1 pF | 0.1 pF without Cbc | Fmin engine | Fmin fitted | Yopt engine | Yopt fitted | Yopt off |
|---|---|---|---|---|---|---|---|---|
| typ_0 | 7.6% | 4.0% | 37.4% | 0.248 dB | 0.255 dB | 1.41 - j6.05 mS | 1.50 - j6.19 mS | 2.6% |
| typ_85 | 8.2% | 3.9% | 34.4% | 0.394 dB | 0.405 dB | 1.52 - j6.11 mS | 1.63 - j6.24 mS | 2.6% |
| slow_0 | 8.8% | 4.8% | 39.0% | 0.341 dB | 0.357 dB | 1.74 - j6.06 mS | 1.81 - j6.19 mS | 2.3% |
| slow_85 | 9.4% | 4.7% | 36.4% | 0.539 dB | 0.560 dB | 1.91 - j6.11 mS | 2.00 - j6.24 mS | 2.4% |
| fast_0 | 6.5% | 3.3% | 35.8% | 0.175 dB | 0.178 dB | 1.12 - j6.04 mS | 1.22 - j6.18 mS | 2.7% |
| fast_85 | 7.0% | 3.2% | 32.6% | 0.280 dB | 0.287 dB | 1.20 - j6.09 mS | 1.30 - j6.22 mS | 2.6% |

The admittance columns are the worst over the band of the larger relative error in G or in B (limit 10%). The
forms without Cbc miss the 0.1 pF stage by 33 to 39%, more than the locked 10%. Fmin is within 0.03 dB (limit
0.3 dB) and Yopt within 2.7% (limit 15%). The admittance invariant has the least margin, 9.4% at slow_85 on the
sized stage, where Bin is the larger error. At one point (typ_0, sized stage) the engine was also held against
ngspice's own `.sp ... donoise` NFmin and SOpt within 0.05 dB and 5% (`tests/test_invariants.py`).

Two faults in `signoff/lna.toml` plant a broken engine and run `make check-invariants`: `engine_drop_cbc` drops Cbc
and must print "admittance invariant", and `yopt_sign_swap` swaps the signs of Gopt and Bopt and must print
"noise-parameter invariant". `signoff run signoff/lna.toml --only faults` on 6800d06 found both caught: with
Cbc dropped Yin misses by 20 to 25% on the sized stage and by 33 to 39% on the 0.1 pF stage, and with the signs
swapped the engine's Yopt has a negative conductance at every corner, which the noise-parameter invariant reports.

## Open points

- `Device.rb` is the card's rbx + rbi, 11.89 ohm at typ_0. ngspice divides rbi by the base charge, so the base
  resistance it simulates is about 10.2 ohm. The engine takes the card value. A strict xfail in
  `tests/test_devices.py` lists this.
- Q2's noise and the load's are outside the engine. The invariant benches carry Q2's noise, and the fit still
  agrees within 0.03 dB.
- fT in the table is the intrinsic gm / (2 pi (Cpi + Cmu)). At the pins |h21| f reads 122 GHz at typ_0.
- The engine's device temperature is the corner's ambient. The HBT self-heats by about 0.8 K at this bias.

## Shaeffer route

The second route follows "Two different LNA optimizing techniques", Section 3 (`kiemat/shaeffer.py`). Eq. 19
gives F of the degenerated stage with a base inductor Lb, and the input match of Eqs. 20 and 21 fixes Le and Lb.
With Ct = m C0 + Cex (C0 = Cbe0 + Cbc0 of one unit), K = m C0 / Ct and wT = gm / (m C0) from Eqs. 22 and 23, the
match becomes

| element | value |
|---|---|
| Le | Rs Ct / gm |
| Lb + Le | 1 / (w^2 Ct) |

so the last term of Eq. 19 vanishes and F is a function of Cex and the multiplier m alone. gm is the whole device's
and is held by the bias current (Eq. 24), so the unit's own gm0 is gm/m. Holding gm0 per unit instead (current
growing with m) sends the paper's transistor to m near 1 and Le near 1.7 nH, far from Section 4.2. The square in the
rb term of Eq. 19 is taken over the whole bracket, as printed. That form gives the paper's m = 5 and Cex 0.41 pF,
while squaring the two terms apart gives m near 10 and Cex 0.32 pF at a small rb.

With a continuous m (the paper's transistor) F is evaluated on an 81 x 40 grid (Cex 0 to 2 pF, m 1 to 40) and its
least point is refined by L-BFGS-B inside the same bounds. An optimum closer to a bound than 1e-4 of the range is an
error, never a result. rb0 = 0 is refused as well, because F then depends on Ct only and m is not determined.

On SG13G2 the multiplier is the emitter count Nx of one npn13G2, a whole number from 1 to 10. Every count is
characterised at the target's Ic and VCE with `kiemat.devices.characterise`, because the per-emitter figures move
with current density: C0 falls from 13.0 fF at Nx = 1 to 5.8 fF at Nx = 10 (the diffusion part gm tau_F follows the
current, not the emitters), while rb Nx grows from 106 to 119 ohm. Cex is optimised at each count, and the least F at
Nx = 1 or Nx = 10 is an error that names F at the end and at its neighbour. Eq. 19 has no re (2.96 ohm at Nx = 10,
29 ohm at Nx = 1) and takes the device at the source's temperature, and we keep it so.

`python -m kiemat size --route shaeffer` runs typ_0 unless `--corner` is given and writes
`build/size/shaeffer.json`. On 8f75eb0, with the route in the working tree, it ends with exit 1 at typ_0:

| Nx | F | NF | Cex | Le | Lb | rb |
|---|---|---|---|---|---|---|
| 1 | 1.063665 | 0.2680 dB | 0.300 pF | 0.399 nH | 13.21 nH | 106.38 ohm |
| 2 | 1.052119 | 0.2206 dB | 0.309 pF | 0.374 nH | 12.59 nH | 54.94 ohm |
| 3 | 1.048163 | 0.2043 dB | 0.315 pF | 0.367 nH | 12.20 nH | 37.35 ohm |
| 4 | 1.046244 | 0.1963 dB | 0.317 pF | 0.364 nH | 11.92 nH | 28.41 ohm |
| 5 | 1.045176 | 0.1919 dB | 0.319 pF | 0.364 nH | 11.70 nH | 22.97 ohm |
| 6 | 1.044545 | 0.1893 dB | 0.319 pF | 0.365 nH | 11.53 nH | 19.32 ohm |
| 7 | 1.044168 | 0.1877 dB | 0.319 pF | 0.366 nH | 11.37 nH | 16.68 ohm |
| 8 | 1.043952 | 0.1868 dB | 0.318 pF | 0.367 nH | 11.24 nH | 14.69 ohm |
| 9 | 1.043842 | 0.1863 dB | 0.317 pF | 0.369 nH | 11.12 nH | 13.14 ohm |
| 10 | 1.043807 | 0.1862 dB | 0.316 pF | 0.370 nH | 11.01 nH | 11.89 ohm |

F falls with every emitter added, so the least F lies at Nx = 10, the end of the card's range, and the route gives
no result. The fall is shallow (0.0001 dB from Nx = 9 to 10, 0.003 dB from Nx = 6). The noise of re, which Eq. 19
leaves out, would add most at small counts. Run on the same commit one corner at a time (`--corner NAME`), typ_85,
slow_0 and slow_85 also end at Nx = 10, while fast_0 finds Nx = 8 (NF 0.138 dB, Cex 0.281 pF, Le 0.323 nH, Lb 12.86 nH) and
fast_85 finds Nx = 9 (NF 0.173 dB, Cex 0.279 pF, Le 0.430 nH, Lb 12.68 nH). An Lb of 11 to 13 nH on chip is what
Section 4.4 of the paper warns about, and the two-port route stays the one laid out.

## Worked example

`python -m kiemat example` runs both routes on the paper's transistor (Table 2, multiplier 10) at 2.4 GHz from
50 ohm and prints them beside the paper's figures, which it reads from `tests/fixtures/paper_table2.toml`. The
figures are compared, never gated. The paper gives no rb, so both routes assume 10 ohm at multiplier 10, the value
the two-port route was first run with (100 ohm per unit in Eq. 19). `--rb` changes it and `--json FILE` writes the
figures. Note that Table 2 is not consistent in itself: its fT of 48.6 GHz does not follow from its gm, Cpi and Cmu,
which give gm / (2 pi (Cpi + Cmu)) = 42.6 GHz. Both routes take Cpi + Cmu and never the fT. On 8f75eb0, with the
route in the working tree:

| route | figure | kiemat | paper, Section | paper, Table (ideal inductors) |
|---|---|---|---|---|
| two-port | Cex | 0.148 pF | 0.4 pF (4.1) | 0.42 pF (Table 3) |
| two-port | Le | 1.035 nH | 0.9 nH (4.1) | 0.9 nH (Table 3) |
| two-port | Cs | 0.527 pF |  | 0.78 pF (Table 3) |
| two-port | Lp | 6.276 nH |  | 3.8 nH (Table 3) |
| two-port | Fmin | 0.468 dB |  |  |
| Shaeffer | Cex | 0.398 pF | 0.41 pF (4.2) | 0.41 pF (Table 4) |
| Shaeffer | m | 4.289 | 5 (4.2) | 5 (Table 4) |
| Shaeffer | Le | 0.507 nH | 0.53 nH (4.2) | 0.54 nH (Table 4) |
| Shaeffer | Lb | 8.791 nH | 8.4 nH (4.2) | 8.4 nH (Table 4) |
| Shaeffer | NF | 0.390 dB |  |  |

Section 4.2 is reproduced only with a small rb. With `--rb 1.5` the Shaeffer route gives m = 4.998, Cex 0.408 pF,
Le 0.531 nH and Lb 8.346 nH. From 0.5 to 2 ohm m stays within 0.1 of 5 and Cex, Le and Lb within 2%
(`tests/test_example.py`), and m falls to 4.50 at 7.5 ohm. So the paper's own run of Eq. 19 most likely had rb near
zero. We keep 10 ohm for both routes, because no rb brings the two-port route to Section 4.1 (1.5 ohm gives Cex
0.385 pF but Le 0.488 nH) and the cause there is the placement of Cex, as explained under Engine. The NF of
the Shaeffer route and the Fmin of the two-port route should not be compared, because Eq. 19 is analytic only by
neglecting Cbc (Section 3) and is taken at the match of Eqs. 20 and 21 rather than at Yopt.
