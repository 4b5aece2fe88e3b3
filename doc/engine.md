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
