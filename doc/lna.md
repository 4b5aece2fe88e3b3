# LNA: design

The block is a 2.4 GHz cascode low-noise amplifier for a receiver front end on IHP SG13G2. Q1 is the input HBT
and Q2 its cascode, both npn13G2 with ten emitters. Le degenerates Q1's emitter and Cex sits across Q1's base and
emitter, so that together they set the real part of the input impedance and move the noise optimum towards it.
The input is matched to 50 ohm by a series MIM capacitor Cs from RFIN and a shunt spiral Lp from Q1's base to an
AC ground (C1). Lc loads Q2's collector and resonates the output node in the band, and Cout couples it to the
50 ohm load. Every element is a kit device: npn13G2, cap_cmim, rppd, sg13_lv_nmos and
the inductor2 spiral, for which the project writes its own model.

This first cut was sized by hand and by short ngspice runs of the schematic at the six corners of the
specification. The sizing engine of the plan is not built yet. Since the spiral loss makes noise and the extraction
carries wiring resistance, the extracted block misses the NF, S21 and S11 rows, our own stability rows and the
coupled rows (see "Sign-off figures"). Those rows stand in `signoff/pending` with their worst figures until the block is sized again with the
area search.

## Ports

| port | kind | description |
|---|---|---|
| RFIN | analog in | RF input, 50 ohm source, DC-blocked on chip by Cs |
| RFOUT | analog out | RF output into 50 ohm, DC-blocked on chip by Cout |
| VCC | supply | 1.5 V nominal, 1.65 V for the VCE row |
| VSS | ground | ground and substrate |

## Devices

Sizes are those of `design/lna.sized.toml`. Spirals are given by trace width w, spacing s, PCell inner diameter
d and turns. Their L and Q at 2.44 GHz come from the spiral model below (`kiemat.spiral.Spiral`). Capacitor and
resistor values are hand numbers from the kit's 1.5 fF/um2 MIM density and 260 ohm/sq rppd sheet resistance,
and the currents are from the `benches/q1_op.sp` run at typ_0 under "Hand calculation".

| device | kit device | size | value | role |
|---|---|---|---|---|
| Q1 | npn13G2 | Nx = 10 | 1.27 mA at typ_0 | input HBT |
| Q2 | npn13G2 | Nx = 10 | | cascode |
| Le | inductor2 | w 6, s 2.1, d 100 um, 3 turns | 1.72 nH, Q 6.9 (27 C) | degeneration |
| Cex | cap_cmim | 14.6 x 14.6 um | 0.32 pF | moves Yopt towards the match |
| Cs | cap_cmim | 23.3 x 23.3 um | 0.82 pF | series element of the input match |
| Lp | inductor2 | w 8, s 2.1, d 170 um, 4 turns | 5.32 nH, Q 11.5 (27 C) | shunt element of the input match |
| C1 | cap_cmim | 60 x 60 um | 5.4 pF | AC ground at the foot of Lp |
| Lc | inductor2 | w 8, s 2.1, d 190 um, 5 turns | 9.21 nH, Q 11.1 (27 C) | load tank |
| R_L | rppd | 1 x 21.6 um | about 5.7 kohm | damps the tank (stability) |
| Cout | cap_cmim | 13.8 x 13.8 um | 0.29 pF | output coupling and match |
| R_ref | rppd | 1 x 14.1 um | about 3.7 kohm | sets the reference current |
| Q3 | npn13G2 | Nx = 1 | 0.18 mA at typ_0 | reference diode for Q1 |
| R_B | rppd | 1 x 8 um | about 2.1 kohm | feeds Q1's base through Lp |
| R_m1, M1, M2 | rppd, sg13_lv_nmos | 0.5 x 80 um; 2/1 um | | mirror that sets VCAS |
| Q5 | npn13G2 | Nx = 1 | | keeps M2's drain one VBE below VCAS |
| R_cas | rppd | 0.5 x 24 um | about 12.5 kohm | VCAS = VCC - I(M2) R_cas |
| C2 | cap_cmim | 45 x 45 um | 3.0 pF | decouples VCAS |
| R_b2 | rppd | 1 x 4 um | about 1.1 kohm | base stopper of Q2 (stability) |
| R_dec, C_dec | rppd, cap_cmim | 8 x 0.5 um; 72 x 72 um | about 25 ohm; 7.8 pF | damped supply decoupling |

## Bias

R_ref from VCC feeds the diode-connected Q3 (Nx = 1), and Q1 (Nx = 10) copies its VBE through R_B and Lp. Q1's
emitter sees Le's DC resistance and its own larger emitter resistance, so the ratio comes out near 7 rather than
10 (1.27 mA against 0.18 mA at typ_0, from the `benches/q1_op.sp` run below). The cascode base VCAS is set by the sg13_lv_nmos mirror: M1 takes its
current from VCC through R_m1, and M2 pulls the same current through R_cas hung from VCC, so VCAS follows the
supply and Q2's collector-emitter voltage stays near I(M2) R_cas + VBE. Q5 drops one VBE between VCAS and M2's
drain, so M2 never sees VCAS. R_b2 feeds Q2's base from VCAS.

The op bench holds the bias at every corner (figures in the table under "Schematic figures"). The largest VDS or
VGS of M1 and M2 (`mos_vmax_v`) is 0.55 V at the slow corners. The SG13G2 Process Specification gives the thin
gate oxide for 1.2 V logic (section 1) and states the sg13_lv_nmos parameters at VDS = VGS = 1.2 V (section 2.1),
so the mirror stays well inside its rating. signoff does not judge this figure, so it is held here by hand.

## Hand calculation

The operating point of Q1 in the block comes from `python -m kiemat.ngspice benches/q1_op.sp --include
models/inductor2.lib --corner typ_0` (and `--corner typ_85`), which prints the VBIC figures of the instance. As
the lecture notes on LNA analysis (Part I) ask, each is held against a hand number:

| figure | typ_0 run | hand number | how |
|---|---|---|---|
| Ic | 1.267 mA | | |
| gm | 50.4 mS | 52.9 mS | q Ic / (nf k T), nf = 1.018 from the card; the run is 5% lower because of high injection (IKF 22.5 mA, see the sizing engine document, Device data) |
| gm at typ_85 | 39.2 mS | 41.8 mS | the same at 358 K and 1.314 mA |
| Cpi | 35.8 fF + CBEO 1.95 fF | 36.8 fF + CBEO | Cje (1 - VBE/pe)^-me + gm tau_F = 27.0 fF + 9.8 fF (tau_F scaled to 273 K), with the card's Nx scaling |
| Cmu | 4.5 + 10.4 fF + CBCO 5.9 fF = 20.8 fF | | cbc + cbep from the run; CBCO = 2.36 fF x Nx/4 from the card |
| fT | | 137 GHz | gm / (2 pi (Cpi + Cmu)), with the run's gm and 37.8 + 20.8 fF |
| rb | 1/gx = 7.5 ohm, plus rbx 2.67 ohm at 0 C | | rbx and rbi with the card's (4/Nx)^0.95 scaling; ngspice divides rbi by the base charge |

The operating point leaves out the card's overlap capacitances CBEO and CBCO, which ngspice's .ac includes, so
they are added from the card (finding R2 of the design review).

The hand calculation and the sizing were made with the first spiral model, whose L was 6 to 8% higher (Le 1.88 nH,
Lp 5.66 nH, Lc 9.74 nH). With inductive degeneration the real part of the input impedance is gm Le / (Cpi + Cex).
With Cex = 0.32 pF and Le = 1.88 nH it is 50.4 mS x 1.88 nH / 0.36 pF, about 265 ohm, so the input needs an L-match from 50 ohm up to
that level: a loaded Q of sqrt(265/50 - 1) = 2.1, a series reactance of about 105 ohm (Cs near 0.6 pF) and a
shunt Lp that also absorbs the base's reactance. The schematic runs moved Cs to 0.82 pF and Lp to 5.7 nH, because
the base also sees Cmu, rb and the spiral's own capacitance, and because the match is centred between the fast
corner (lower MIM capacitance, match at the low band edge) and the slow corner (finding R4).

On the output, Lc at 9.7 nH has a reactance of 149 ohm at 2.44 GHz and a parallel loss resistance Q X of about
1.2 kohm. R_L lowers that to about 0.8 kohm, and Cout with Lc transforms it to 50 ohm. The tank needs about
0.44 pF in all at `out`. Q2's output, Cout, the spiral and the wiring give it: the drawn `out` net carries about
45 fF to ground, and a first trim capacitor of 39 fF (Ct) was removed once the extraction showed that wiring.
The schematic alone is therefore tuned slightly high, and its figures below are a little off at the fast corners.

### rbp noise in ngspice's VBIC

ngspice's VBIC noise routine puts the thermal noise of rbp, the base resistance of the parasitic PNP, between
the internal and external emitter nodes, the pair that re uses, with rbp's own conductance. The resistor itself
sits between the parasitic base node and the extrinsic collector. In `vbicnoise.c` of the ngspice development
tree (gatk555/ngspice at 93c6b99, version 44+, and imr/ngspice at 43dacbc and 0b6a557) the VBICRBPNOIZ source
is stamped on VBICemitEINode and VBICemitNode, while `vbicload.c` takes Vrbp between VBICbaseBPNode and
VBICcollCXNode. We could not read the release source of ngspice 45, but the installed ngspice 45 behaves exactly
as that code does.

The run that shows it is one npn13G2 (Nx = 10, Ic 1.27 mA, VCE 0.45 V, 85 C, 50 ohm source) with copies of the
card in which re and rbp are scaled, made with ngspice 45 on 2026-12-24 outside the repository (its decks are not
committed). The rbp and re terms of `.noise` keep the power ratio re/rbp to five
digits in every variant, and scaling re alone by 4 moves the rbp term by +9.95 dB with rbp unchanged.

| card | rbp | re | rbp term / re term (power) | NF | NF without the rbp term |
|---|---|---|---|---|---|
| kit | 2.2 ohm | 2.645 ohm | 1.2025 | 2.497 dB | 2.301 dB |
| rbp x 4 | 8.8 ohm | 2.645 ohm | 0.3006 | 2.351 dB | 2.301 dB |
| re x 4 | 2.2 ohm | 10.58 ohm | 4.8100 | 4.988 dB | 2.779 dB |

So the finding is confirmed. The misplaced term adds 0.20 dB to that single device's NF. Placed where rbp is,
behind about 19 fF of Cbep and Cbcp, a stand-in noisy resistor gives a term 37 dB lower, about 0.0001 dB of NF.
The NF rows are judged as ngspice computes them, so the term stays in every figure of this document and of
signoff, and the amplifier engine of the area search adds it in the same place (`doc/area.md`).

## Spiral model

Every inductor is the kit's inductor2 PCell. It draws a symmetric octagonal spiral of nr_r turns on TopMetal2, w
wide and s apart around an inner diameter d, with TopMetal1 underpasses for the two leads and for each crossing
between turns. The kit has no SPICE model for it, so we use our own lumped pi model: a series L and R bridged by
Cp, and at each terminal half of the oxide capacitance Cox in series with a substrate branch Rsub parallel Csub
to `sub`. The same formulas are written twice, as Python in `kiemat/spiral.py` and as the subcircuit
`inductor2 p m sub` in `models/inductor2.lib`, and `tests/test_spiral.py` holds the two within 2% on L and Q at
2.44 GHz in an ngspice .ac at three geometries.

The PCell adds 10 nm to the pitch of every turn, so turn k has the inner diameter d + 2k(s + w + 0.01 um), and the
outer diameter is d_out = d + 2(nr_r - 1)(s + w + 0.01 um) + 2w. The drawn cell is d_out + 60.02 um wide and 1 um
taller, because the IND marker and the fill blocks reach 30 um past the turns.

| element | value | source |
|---|---|---|
| L | each turn as a circle of the same area as its centre-line octagon (radius 0.5135 times the diameter across the flats), self term mu0 a (ln(8a / GMD) - 2) with GMD = 0.2235 (w + t), and every pair of turns by Maxwell's formula for coaxial circles, K and E from the polynomials of Abramowitz and Stegun | A. E. Ruehli, IBM J. Res. Dev. 16, 1972 (GMD of a bar); Maxwell's formula as in Grover, Inductance Calculations; Abramowitz and Stegun, Handbook of Mathematical Functions, 17.3.34 and 17.3.36 |
| R, TopMetal2 turns | 11 mohm/sq times the centre-line length over w, times (skin + crowding) | SG13G2 Process Specification, 2.13 (RSTM2) and 2.16 (TTM2, 3.0 um) |
| R, TopMetal1 leads and bridges | 18 mohm/sq times the length over w, times the skin factor | SG13G2 Process Specification, 2.13 (RSTM1) and 2.16 (TTM1, 2.0 um) |
| R, TopVia2 | 1.1 ohm per via, 2 nr_r landings of n x n vias as the PCell places them | SG13G2 Process Specification, 2.14 (RTV2) |
| skin factor | the current enters a trace from both faces: Dowell's layer formula x (sinh 2x + sin 2x) / (cosh 2x - cos 2x) at x = t / (2 delta); 1.038 on TopMetal2 and 1.006 on TopMetal1 at 2.44 GHz | P. L. Dowell, "Effects of eddy currents in transformer windings", Proc. IEE 113, 1966 |
| crowding | 0.0314 H(n) x^2 / (1 + 0.1697 x^1.5), x = f / f_crit, f_crit = (3.1 / (2 pi mu0)) (w + s) / w^2 R_sheet; H(n) is the mean over the turns of (sum over the other turns j of 1 / (j - k)) squared: 1, 1.5, 1.81 and 2.01 for 2 to 5 turns. 0.28 at 2.44 GHz for w = 8 um and three turns | f_crit of Kuhn and Ibrahim, "Analysis of current crowding effects in multiturn spiral inductors"; the two coefficients are fitted to the field solve below |
| temperature | tc1 of 3800 ppm/K on TopMetal2, 3700 ppm/K on TopMetal1 and the vias, from 27 C; the specification gives no TC2 for the metals and no coefficient for the vias | SG13G2 Process Specification, 2.13 (TC1RSTM2, TC1RSTM1) |
| Cp | 3(nr_r - 1) w^2 times 13 aF/um2 | SG13G2 Process Specification, 2.17 (CATOPMET2) |
| Cox | eps0 4.1 w (l_TM2 / 11.23 um + l_TM1 / 6.43 um), half at each terminal | SG13G2 Process Specification, 1.1 and 2.16; form of Yue and Wong |
| Csub, Rsub per terminal | (A/2) eps0 11.9 / t_sub and 2 rho_sub t_sub / A, rho_sub = 50 ohm cm, t_sub = pi a / 4 | form of Yue and Wong; SG13G2 Process Specification, 2.13 (RSBLK). The depth t_sub is our own estimate |

The turns lose power in two ways that add. Each trace carries its own current, whose field pushes it towards
the top and bottom faces (the skin term). The field of the other turns crosses each trace and drives eddy
currents across its width (the crowding term, also called proximity loss). The crowding term is quadratic in f at
low frequency, as Kuhn and Ibrahim derive. Its size follows the field that the other turns put on a trace, which
H(n) counts as for parallel conductors at a pitch, so a two-turn spiral has much less of it than a five-turn one. Above
f_crit the eddy currents confine themselves to the edges and the term rises as the square root of f, which the
roll-off gives. The first model took the larger of a one-sided skin factor (2.02 at 2.44 GHz, even 1.17 at
0.1 GHz) and Kuhn and Ibrahim's 1 + 0.1 x^2 (2.3 at w = 8 um). The field solve below shows both were far too
lossy for these hollow spirals. At 2.44 GHz the field solver reads 1.03 to 1.45 times the DC resistance over
the six spirals of the study, where the first model had 1.6 to 2.1 for the block spirals and w4n2. Lp's Q at 85 C
is now 9.6 (it was 6.4). A wide trace still buys little,
because the crowding grows as w^4 at low frequency.

The series resistance is written as two plain resistors with tc1, the TopMetal2 turns (R1) and the TopMetal1
underpass with its TopVia2 landings (R2). An earlier copy wrote one resistor whose value was an expression of
temper. ngspice 45 turns such a resistor into a behavioural source, which makes no thermal noise, so the spirals
added no noise to the NF row. `tests/test_spiral.py` now holds the noise of a three-turn spiral against
4kT Re(Z) from a hand calculation of its resistance at 27 and 85 C (within 2%; the run agrees to 2 ppm), and
`tests/test_temper.py` fails on any resistor in `models/`, `cells/` or `benches/` whose value reads temper,
directly or through `.param` and `.func` (`python -m kiemat.temper FILE`). The field solve below
checks the metal's L and R. The oxide, substrate and Cp branches are still the model's estimate, with no
field solver or measurement behind them, and the solve was made at 27 C only.

The kit's LVS deck does not report the PCell's d. It takes the width of the turns' bounding box and subtracts
2 nr_r w and 2(nr_r - 1) times the smallest turn-to-turn space it measures, which is a few nm under s on the lower
diagonals where the PCell rounds the octagon to its 5 nm grid. So d_deck = d + 2(nr_r - 1)(s + 0.01 um -
s_measured). The schematic carries d_deck, the subcircuit converts it back, and `kiemat.spiral.deck_d` holds the
conversion (140 um gives 140.040 um at w = 8 um and three turns, per the deck's own report in the spiral runs).
The PCell raises any d below its least inner diameter to that minimum without a warning, and that minimum is off
the 10 nm grid and fails the kit's DRC, so the model refuses such a d.

The spiral library (`make spirals`) draws a grid of candidates, each in a cell of its own, with the same code
that draws the block's spirals, and a ptap1 as the substrate port. The grid takes w of 4, 6, 8, 10 and 12 um,
s of 2.0, 2.1 and 3.0 um, one to six turns, and d from the PCell's least value (rounded up to 10 um) to 240 um in
20 um steps, 660 cells in all. `signoff run signoff/spirals.toml --only drc,lvs` judges them with the kit's decks,
and `python -m kiemat spirals table` keeps the clean ones in `cells/spirals.csv` with the model's figures. On
8f75eb0, 464 of the 660 passed. LVS passed every cell, and the d that the deck reported equals the model's
`deck_d` for all 464. DRC refused two groups:

| rule | cells | what it means for the design |
|---|---|---|
| TM2.b (TopMetal2 space 2.0 um) | 170 | s = 2.0 um fails on the lower diagonals, where the PCell's rounding leaves a few nm under 2.0 um, in every spiral of three or more turns and in 42 of 44 with two. Only s = 2.1 um and up is usable |
| GFil.i (GatPoly no-fill area at most 400 um) | 37 | the IND marker blocks fill, so a cell wider than 400 um fails (least refused 401.1 um, largest clean 398.1 um). That caps the outer diameter near 338 um |

The library ends at 19 nH (six turns). The three spirals of the block are rows of the table, and they are
judged again in the block by signoff's drc. The model gives them these figures (`kiemat.spiral.Spiral` at 2.44 GHz):

| spiral | L | R at 27 / 85 C | Q at 27 / 85 C | cell | d_deck |
|---|---|---|---|---|---|
| Le | 1.72 nH | 3.77 / 4.60 ohm | 6.9 / 5.7 | 204.5 um | 100.068 um |
| Lp | 5.32 nH | 6.10 / 7.43 ohm | 11.5 / 9.6 | 306.7 um | 170.078 um |
| Lc | 9.21 nH | 8.74 / 10.66 ohm | 11.1 / 9.6 | 346.9 um | 190.104 um |

Q here includes the oxide and substrate branches. The block was sized with the first model (L of 1.88, 5.66 and
9.74 nH), so the input and output tanks now sit 3 to 4% higher in frequency than designed. The sized values are
kept until the area search resizes the block, and the sign-off figures below are those of the mended model.

### Field solve

The metal of each spiral was solved with pypeec 5.8.0, a quasi-magnetostatic PEEC solver on voxels, by
`make field-study` (`python -m kiemat.field study`, outside CI). `layout/spiral_shapes.py` draws the kit's
inductor2 PCell alone and writes its TopMetal1, TopVia2 and TopMetal2 polygons and its two pins. `kiemat/field.py`
lays them on a voxel grid aligned with the left pin, with TopMetal1 (2.0 um), the TopVia2 gap (2.8 um) and TopMetal2
(3.0 um) stacked as in the SG13G2 Process Specification, 2.16. Each metal's resistivity is its sheet resistance
times the voxel height it gets, so the sheet resistance is exact on any grid. A landing of n TopVia2 cuts (0.9 um,
too small for the grid) is one block over the cuts' box whose resistivity gives 1.1 / n ohm. A current of 1 A
enters one pin and leaves the other, and the solver's Z = R + j omega L between them is taken at DC, 0.1, 1, 2.44 and
5 GHz at 27 C. The solver has no capacitance and no substrate, so these are the metal's L and R only, and Q is
omega L / R of the metal.

The study covers the three block spirals and three more that span w of 4 to 12 um and 2 to 5 turns, all at
s = 2.1 um. The RF rows use voxels of 1 um across and 0.5 um high. Each spiral's DC resistance was solved again
on a 0.5 um grid, and that row is the check of the solver against the hand DC resistance of the same path (the
model's sheet squares along the centre lines and its cuts). They agree within 2.5%. On the 1 um grid the DC rows
read up to 6.5% high for w = 4 um, where four voxels across a 45 degree trace lose width to the staircase.
`doc/spiral_field.csv` holds the solver's figures. It was made by `make field-study` on the working tree just
before 67317b9, whose solver path in `kiemat/field.py` is the same. `python -m kiemat.field compare
doc/spiral_field.csv` gives this table with the mended model (rows at 0.1 GHz left out; "field/model - 1" in percent):

| spiral | voxel, layer | voxels | f | R field | R model | R field/model - 1 | L field | L model | L field/model - 1 | Q field | Q model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Le | 1, 0.5 um | 47164 | DC | 3.382 | 3.307 | +2.3% | | | | | |
| Le | 1, 0.5 um | 47164 | 1 GHz | 3.481 | 3.412 | +2.0% | 1.750 | 1.724 | +1.5% | 3.2 | 3.2 |
| Le | 1, 0.5 um | 47164 | 2.44 GHz | 3.839 | 3.771 | +1.8% | 1.737 | 1.724 | +0.8% | 6.9 | 7.0 |
| Le | 1, 0.5 um | 47164 | 5 GHz | 4.542 | 4.540 | +0.0% | 1.717 | 1.724 | -0.4% | 11.9 | 11.9 |
| Le | 0.5, 0.5 um | 188124 | DC | 3.294 | 3.307 | -0.4% | | | | | |
| Lp | 1, 0.5 um | 140110 | DC | 4.807 | 4.708 | +2.1% | | | | | |
| Lp | 1, 0.5 um | 140110 | 1 GHz | 5.190 | 5.078 | +2.2% | 5.352 | 5.316 | +0.7% | 6.5 | 6.6 |
| Lp | 1, 0.5 um | 140110 | 2.44 GHz | 6.271 | 6.095 | +2.9% | 5.296 | 5.316 | -0.4% | 12.9 | 13.4 |
| Lp | 1, 0.5 um | 140110 | 5 GHz | 7.871 | 7.847 | +0.3% | 5.238 | 5.316 | -1.5% | 20.9 | 21.3 |
| Lp | 0.5, 0.5 um | 558504 | DC | 4.702 | 4.708 | -0.1% | | | | | |
| Lc | 1, 0.5 um | 198642 | DC | 6.746 | 6.550 | +3.0% | | | | | |
| Lc | 1, 0.5 um | 198642 | 1 GHz | 7.359 | 7.137 | +3.1% | 9.298 | 9.208 | +1.0% | 7.9 | 8.1 |
| Lc | 1, 0.5 um | 198642 | 2.44 GHz | 9.110 | 8.745 | +4.2% | 9.208 | 9.208 | +0.0% | 15.5 | 16.1 |
| Lc | 1, 0.5 um | 198642 | 5 GHz | 11.670 | 11.473 | +1.7% | 9.113 | 9.208 | -1.0% | 24.5 | 25.2 |
| Lc | 0.5, 0.5 um | 793766 | DC | 6.582 | 6.550 | +0.5% | | | | | |
| w4n2 | 1, 0.5 um | 16042 | DC | 3.297 | 3.113 | +5.9% | | | | | |
| w4n2 | 1, 0.5 um | 16042 | 1 GHz | 3.316 | 3.141 | +5.6% | 0.671 | 0.646 | +3.9% | 1.3 | 1.3 |
| w4n2 | 1, 0.5 um | 16042 | 2.44 GHz | 3.402 | 3.261 | +4.3% | 0.669 | 0.646 | +3.7% | 3.0 | 3.0 |
| w4n2 | 1, 0.5 um | 16042 | 5 GHz | 3.647 | 3.609 | +1.1% | 0.665 | 0.646 | +3.0% | 5.7 | 5.6 |
| w4n2 | 0.5, 0.5 um | 63956 | DC | 3.177 | 3.113 | +2.0% | | | | | |
| w4n5 | 1, 0.5 um | 54192 | DC | 9.819 | 9.222 | +6.5% | | | | | |
| w4n5 | 1, 0.5 um | 54192 | 1 GHz | 9.936 | 9.382 | +5.9% | 4.769 | 4.706 | +1.3% | 3.0 | 3.2 |
| w4n5 | 1, 0.5 um | 54192 | 2.44 GHz | 10.460 | 10.045 | +4.1% | 4.759 | 4.706 | +1.1% | 7.0 | 7.2 |
| w4n5 | 1, 0.5 um | 54192 | 5 GHz | 11.923 | 11.842 | +0.7% | 4.732 | 4.706 | +0.6% | 12.5 | 12.5 |
| w4n5 | 0.5, 0.5 um | 215844 | DC | 9.440 | 9.222 | +2.4% | | | | | |
| w12n3 | 1, 0.5 um | 168542 | DC | 2.402 | 2.428 | -1.1% | | | | | |
| w12n3 | 1, 0.5 um | 168542 | 1 GHz | 2.786 | 2.756 | +1.1% | 3.160 | 3.168 | -0.2% | 7.1 | 7.2 |
| w12n3 | 1, 0.5 um | 168542 | 2.44 GHz | 3.478 | 3.408 | +2.0% | 3.109 | 3.168 | -1.9% | 13.7 | 14.3 |
| w12n3 | 1, 0.5 um | 168542 | 5 GHz | 4.360 | 4.341 | +0.4% | 3.074 | 3.168 | -3.0% | 22.1 | 22.9 |
| w12n3 | 0.5, 0.5 um | 672138 | DC | 2.366 | 2.428 | -2.5% | | | | | |

The voxel study on Le (`doc/spiral_field_voxels.csv`, `python -m kiemat.field study --voxels`):

| spiral | voxel, layer | voxels | f | R field | R model | R field/model - 1 | L field | L model | L field/model - 1 | Q field | Q model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Le | 2, 1 um | 5977 | DC | 3.811 | 3.307 | +15.2% | | | | | |
| Le | 2, 1 um | 5977 | 1 GHz | 3.886 | 3.412 | +13.9% | 1.761 | 1.724 | +2.2% | 2.8 | 3.2 |
| Le | 2, 1 um | 5977 | 2.44 GHz | 4.164 | 3.771 | +10.4% | 1.751 | 1.724 | +1.6% | 6.4 | 7.0 |
| Le | 2, 1 um | 5977 | 5 GHz | 4.703 | 4.540 | +3.6% | 1.735 | 1.724 | +0.7% | 11.6 | 11.9 |
| Le | 1, 0.5 um | 47164 | DC | 3.382 | 3.307 | +2.3% | | | | | |
| Le | 1, 0.5 um | 47164 | 1 GHz | 3.481 | 3.412 | +2.0% | 1.750 | 1.724 | +1.5% | 3.2 | 3.2 |
| Le | 1, 0.5 um | 47164 | 2.44 GHz | 3.839 | 3.771 | +1.8% | 1.737 | 1.724 | +0.8% | 6.9 | 7.0 |
| Le | 1, 0.5 um | 47164 | 5 GHz | 4.542 | 4.540 | +0.0% | 1.717 | 1.724 | -0.4% | 11.9 | 11.9 |
| Le | 1, 0.25 um | 94130 | DC | 3.382 | 3.307 | +2.3% | | | | | |
| Le | 1, 0.25 um | 94130 | 1 GHz | 3.481 | 3.412 | +2.0% | 1.750 | 1.724 | +1.5% | 3.2 | 3.2 |
| Le | 1, 0.25 um | 94130 | 2.44 GHz | 3.844 | 3.771 | +1.9% | 1.737 | 1.724 | +0.8% | 6.9 | 7.0 |
| Le | 1, 0.25 um | 94130 | 5 GHz | 4.560 | 4.540 | +0.4% | 1.717 | 1.724 | -0.4% | 11.8 | 11.9 |
| Le | 0.5, 0.5 um | 188124 | DC | 3.294 | 3.307 | -0.4% | | | | | |
| Le | 0.5, 0.5 um | 188124 | 1 GHz | 3.403 | 3.412 | -0.3% | 1.748 | 1.724 | +1.4% | 3.2 | 3.2 |
| Le | 0.5, 0.5 um | 188124 | 2.44 GHz | 3.790 | 3.771 | +0.5% | 1.733 | 1.724 | +0.5% | 7.0 | 7.0 |
| Le | 0.5, 0.5 um | 188124 | 5 GHz | 4.522 | 4.540 | -0.4% | 1.712 | 1.724 | -0.7% | 11.9 | 11.9 |
| Le | 0.5, 0.25 um | 375577 | DC | 3.294 | 3.307 | -0.4% | | | | | |
| Le | 0.5, 0.25 um | 375577 | 1 GHz | 3.404 | 3.412 | -0.2% | 1.748 | 1.724 | +1.4% | 3.2 | 3.2 |
| Le | 0.5, 0.25 um | 375577 | 2.44 GHz | 3.795 | 3.771 | +0.6% | 1.733 | 1.724 | +0.5% | 7.0 | 7.0 |
| Le | 0.5, 0.25 um | 375577 | 5 GHz | 4.540 | 4.540 | -0.0% | 1.712 | 1.724 | -0.7% | 11.8 | 11.9 |

L and the rise of R with frequency settle at 1 um (L within 0.2% and R at 2.44 GHz within 1.3% of the 0.5 um
grid). The DC resistance needs the finer grid, as above. A thinner layer changes nothing that matters, because the
skin depth at 5 GHz (1.3 um) still spans three layers of 0.5 um.

The first model missed the solver by far more than the 10% in R and 5% in L that we allow. At 2.44 GHz it read:

| spiral | R first model | R field | L first model | L field |
|---|---|---|---|---|
| Le | 5.92 ohm | 3.84 ohm | 1.878 nH | 1.737 nH |
| Lp | 9.97 ohm | 6.27 ohm | 5.665 nH | 5.296 nH |
| Lc | 14.01 ohm | 9.11 ohm | 9.739 nH | 9.208 nH |

Two terms were mended in both copies of the model. L now comes from the sum over the turns' rings. The current
sheet read 4 to 9% over the solver's L at 0.1 GHz for the PCell's symmetric octagons, and the modified Wheeler
formula reads about as much, while the ring sum is within 4% on every spiral of the study and within 3% of a third method, the octagons' sides as
filaments with Ruehli's bar term and the Neumann integral (`tests/test_spiral.py`). The loss was mended as described
above. Its two coefficients were fitted to the rise of R over DC in five spirals, with w4n5 held out
(`python -m kiemat.field fit doc/spiral_field.csv --hold-out w4n5`). The fit is within 3% on those five up to
2.44 GHz and within 5% at 5 GHz, and the held-out w4n5 comes within 2.2% at 2.44 GHz and 5.8% at 5 GHz. The
model also had the TopMetal2 length of full octagons while adding the TopMetal1 bridges, so each crossing was
counted twice. That made the DC resistance 5% high at w = 12 um and is mended too.

What the study leaves unchecked stands in `signoff/pending` (`kiemat:spiral_shunt`, `kiemat:spiral_range`). The
oxide, substrate and Cp branches are still the model's estimate, the solve is at 27 C, s was not varied, and the
model keeps L flat with frequency while the solver's falls 2 to 3% from 0.1 to 5 GHz.

## Layout

`layout/lna.py` draws the block with the kit's PCells (npn13G2, cmim, rppd, nmos, inductor2, ptap1) and routes
it on Metal1 to TopMetal2 with its own maze router (`layout/wiring.py`). The block is 537.3 by 606.75 um.

| region | contents |
|---|---|
| bottom left | Lp, leads facing right |
| bottom right | Le, leads facing left, 25.7 um from Lp |
| channel between them | Q1 turned between Lp's base1 lead and Le's e1 lead, Cex below it, Q2 and R_b2 above it, a VSS rail with ptap1 ties along Le |
| bottom edge | Cs under the channel, RFIN and VSS |
| top | Lc, placed for the least box with every IND marker 20 um or more from the others |
| left edge | bias devices, C1 and C_dec, VCC |
| right edge | Cout and RFOUT, C2 |

The IND markers of the spirals stay at least 20 um apart, which is the one spacing rule the project keeps for
them. Every port and every net a bench probes (base1, e1, mid, out, vcas, vb1, ref, m1d, m2d, dec, b2) is
labelled in the top cell on `<metal>/25` (the kit's LVS deck reads labels there), and the ports also carry a pin
shape and text on `<metal>/2` for Magic. Nothing is placed at a fixed coordinate, so the faults that resize Le,
delete Cex or halve Q1 still build clean.

signoff extracts the block with the kit's KLayout deck because the schematic holds inductor2, and compares each
spiral on w, s, d and nr_r within 1%. The deck joins a spiral lead to its net only through TopMetal2 at the pin
outside the marker, so no route enters a marker.

Two weaknesses of this placement are left: C2 ends up at the right edge, about 180 um from Q2's base, and the
bias and ground runs between the left edge and the channel are 2 to 4 um wide and 250 to 400 um long.

## Extraction

`make extract` runs kpex 0.11.1 (2.5D engine) twice on the GDS. A quick capacitance-only pass finds the ptap1 ties,
which the copy of the schematic for kpex must hold, and the second pass runs in mode RC. kiemat.pex then names
every device and net after the schematic, ties the substrate to VSS, writes each spiral's oxide and substrate
branch as elements, and keeps kpex's resistor network. A net keeps its name at its label, and its other pieces
become NET__1, NET__2 and so on, which benches reach as `v(xdut.NET__3)`. Each wiring resistor on one metal gets
that metal's tc1 from the SG13G2 Process Specification, 2.13 (Metal1 3400 ppm/K, Metal2 to Metal5 3500 ppm/K,
TopMetal1 3700 ppm/K, TopMetal2 3800 ppm/K). A via or contact keeps its 27 C value, since the specification
gives no coefficient for them. In the `.ci/run` of a clean clone of 4168a55 the extraction holds 5163 wiring
resistors and 574 fF of wiring capacitance, and signoff's pex check passes on it (867.9 fF with the spiral
branches).

kpex's own netlist check fails the run because the nets that the layout labels for the benches (base1, e1, mid,
out, vcas, vb1, ref, m1d, m2d, dec, b2) are ports of its netlist and no pins of the schematic. kiemat.pex reads
the top cell's labels from the GDS and takes the netlist only if the check names exactly those nets and nothing
else. Every other check problem fails the build, and kpex's warnings are printed on every run. The substrate is
taken as an ideal ground at the VSS pin, so the resistance of the substrate between the ties is not modelled, and
the extracted wiring carries no inductance. The coupled bench adds the partial inductance of the four RF returns
(see "Coupled bench").

The resistance of each RF return is measured on the extracted wiring by `make returns` (`kiemat/returns.py`,
1 A into the device terminal with the end node held, solved on the resistor network). `tests/test_returns.py`
holds the solver against series, parallel and bridge networks and against ngspice. `make returns` in the
`.ci/run` of a clean clone of 4168a55 gives:

| path | from | to | R |
|---|---|---|---|
| Le's return | Le's foot | VSS pin | 2.48 ohm |
| C1's return | C1's bottom plate | VSS pin | 26.2 ohm |
| C_dec's return | C_dec's bottom plate | VSS pin | 26.0 ohm |
| C2's return | C2's bottom plate | VSS pin | 10.4 ohm |
| Lp's AC ground | Lp's foot (vb1) | C1's top plate | 22.8 ohm |

Two of these were checked by hand from the drawn path in the GDS, with the typical sheet and via resistances of
the SG13G2 Process Specification (2.13 and 2.14). Lp's foot leaves on TopMetal1 through one TopVia1 cut, runs
300 um of 2 um Metal4 around Lp's marker, dips 13 um to Metal3 under another net, climbs a stack with one
TopVia1 and one TopVia2 cut, and ends in 121 um of 2 um TopMetal2 on C1's pad:

| part | layer or cut | squares or cuts | R |
|---|---|---|---|
| foot stack | TopVia1, Via4 | 1, 16 | 2.20 + 0.56 ohm |
| main run | Metal4, 307 x 2 um | 153.5 sq at 88 mohm | 13.51 ohm |
| crossing | Via3, Metal3 13 x 2 um, Via3 | 16, 6.5 sq, 16 | 1.69 ohm |
| stack | Via4, TopVia1, TopVia2 | 16, 1, 1 | 0.56 + 2.20 + 1.10 ohm |
| to C1 | TopMetal2, 121 x 2 um | 60.7 sq at 11 mohm | 0.67 ohm |
| C1's pad and plate | TopVia2 10 x 10, TopMetal1 plate | | 0.04 ohm |
| sum | | | 22.5 ohm (22.2 ohm with the bends solved on a grid) |

This is 3% under the extraction's 22.8 ohm. Le's return is 108 um of 4 um Metal3 into the 8 um pad, 2.2 to
2.3 ohm by hand against 2.48 ohm extracted; kpex lumps the run into one 26.5-square resistor. The other three
returns were not checked by hand. The route to C1 is not a detour (445 um against 461 um Manhattan), but 2 um
lines and single top-via cuts make it about twice C1's reactance at 2.44 GHz, so Lp's cold end is poorly grounded.

## Coupled bench

signoff's netlist can hold no inductor or K line (its pex check refuses them), so the spirals' mutual inductance
and the inductance of the ground returns come in through a bench `command` (`benches/coupled.py`, run by
`make coupled-run` in the folder that signoff gives each corner and lead combination). It reads signoff's header
and netlist, and from the GDS:
- the mutual inductance of each pair of placed spirals, by the Neumann integral over the drawn turns
  (`kiemat/coupling.py`), written as top-level K lines between the spirals' series inductors;
- the partial inductance of each RF return from the device's ground terminal to the VSS pin along its drawn path
  (`kiemat/returns.py`, `kiemat/partial.py`), written as an inductor between the terminal and its extracted node,
  with K lines for the mutual terms between the returns.

It then runs `benches/sp.sp` and `benches/noise.sp` unchanged on that netlist and prints their figures. Rows
`coupled_nf_db`, `coupled_s21_min_db`, `coupled_s11_max_db` (binding, at the specification's limits),
`coupled_s22_max_db` (stretch) and `coupled_mu_min` (over the package range) judge them at every corner.

**Return path.** The VSS net's metal and cuts are read from the GDS through KLayout and laid on a 0.5 um grid,
one plane per metal. The path from each terminal to the pin is the least-cost walk over that metal, where a step
costs the metal's sheet resistance (SG13G2 Process Specification, 2.13), a bend ten squares more and a change of
metal where the net has a cut 0.05 ohm. The walk is cut into straight runs at each bend, change of metal and
junction of two returns, so two returns share the very same runs from their junction to the pin. Each run is a bar
as wide as the metal across it (the median along the run) and as thick as its metal, at the height of kpex's layer
stack. Its self term is the filament formula at the geometric mean distance 0.2235 (w + t), which is Ruehli's bar
formula (A. E. Ruehli, IBM J. Res. Dev. 16, 1972); two parallel runs couple by Grover's formula for parallel
filaments (Inductance Calculations, Chapter 5), and crossing runs not at all. Via stacks add nothing. The current
is taken as one filament along the path, so the spreading of the current in a wide plate is not modelled.

`make returns` on a local build of 0d6d3e0 gives (the coupled bench of 67317b9 writes the same inductances):

| return | drawn length | runs | R (extracted) | L | k to Le's | k to C1's | k to C_dec's | k to C2's |
|---|---|---|---|---|---|---|---|---|
| Le | 104.5 um | 8 | 2.48 ohm | 74.0 pH | 1 | 0.430 | 0.444 | 0.492 |
| C1 | 743.0 um | 30 | 26.2 ohm | 650 pH | 0.430 | 1 | 0.978 | 0.438 |
| C_dec | 621.0 um | 28 | 26.0 ohm | 593 pH | 0.444 | 0.978 | 1 | 0.449 |
| C2 | 455.5 um | 13 | 10.4 ohm | 439 pH | 0.492 | 0.438 | 0.449 | 1 |

Le's return by hand: 76.5 um of 4 um Metal3 along y (drawn pieces of 28.5 and 46 um, 3.5 um apart) by Ruehli's
formula, 0.2 nH/mm x 76.5 um x (ln(153/4.49) + 0.5) = 62.1 pH, and the 18 um piece along x, 9.3 pH, together
71.4 pH against 74.0 pH; the other 10.5 um are short pieces at the lead and the pin. Le is 1.72 nH, so its
return adds 4%. C1 and C_dec share most of their path, and their returns resonate with the capacitors near 2.7 GHz (C1, 5.4 pF with 650 pH) and 2.3 GHz (C_dec, 7.8 pF with
593 pH), so above the band both act as inductors. `tests/test_partial.py` holds the formulas against Ruehli's bar
formula and a numerical Neumann integral, and `tests/test_returns.py` a 198 um straight return against the hand
value (197.3 pH) and two returns that share a trunk.

**Spiral pairs.** k and M as the coupled bench printed them in the signoff run of 67317b9 (typ_0), and the dipole
formula evaluated on the drawn turns (a short script, not committed). M is the same as with the first spiral model,
and k is 7% larger because the mended L is smaller:

| pair | k | M | M of two dipoles | ratio |
|---|---|---|---|---|
| Lp, Le | -0.0101 | -30.5 pH | -23.4 pH | 1.30 |
| Lp, Lc | -0.0160 | -111.8 pH | -80.9 pH | 1.38 |
| Le, Lc | -0.0073 | -29.1 pH | -23.1 pH | 1.26 |

The dipole column is -mu0 m1 m2 / (4 pi D^3), with m the sum of the turn areas and D the distance
of the centres (286 to 350 um). At these distances the dipole term alone reads 20 to 40% low, as for two loops
side by side. A factor of 2 or a swapped sign would show. `tests/test_coupling.py` holds the same ratio for a
placed pair, and the Neumann integral against Maxwell's formula for coaxial loops.

## Package and stability

The block is meant to work from a probed die to a bonded package: a VSS lead of 0 to 0.5 nH and a VCC lead of 0 to
1 nH. The RF benches carry them as `lvss` and `lvcc`. The binding rows are judged at the nominal package, 0.2 nH
in the ground (several ground bonds) and 1 nH in the supply (one bond and the package trace).

Two rows of our own in `signoff/lna.toml` hold the Edwards-Sinsky stability factor mu at 1 or more from 0.1 to
40 GHz, at every corner and at each of nine lead combinations (`at = {lvss = [0, 0.2, 0.5 nH], lvcc = [0, 0.5,
1 nH]}`): `mu_min` on the extracted netlist, and `coupled_mu_min` with the spirals' coupling and the return
inductance. mu of 1 or more is the test for unconditional stability that needs a single figure. Rollett's K also
needs abs(Delta) under 1, and both tend to 1 where the block is lossless, so a K row can pass on a fourth decimal.
The sp bench still prints K for this page.

Where mu sits at 1.0001, the least point is the first one, at 0.1 GHz. There Cs (0.82 pF) and Cout (0.29 pF)
block the ports, abs(S11) is 0.998 and abs(S22) 0.9999, and the block is nearly lossless, so mu tends to 1 from
above. That is no margin, but no instability either. In the two cases of the table below that were run again
with mu written against frequency, mu is under 1 between 2.15 and 12.9 GHz.

The sweep stops at 40 GHz because the netlists are lumped. At 40 GHz a tenth of the wavelength in the oxide
(eps_r 4.1) is 370 um, about the length of the bias and ground runs. The two longest returns (621 and 743 um)
reach a tenth of a wavelength near 20 GHz, so above 20 GHz the coupled figures are an estimate. Q1 and Q2 still
have gain above 40 GHz (fT 137 GHz at Q1's bias). The review of the first block found mu 0.96 on a probed die
near 40 to 77 GHz. No row judges that range. A copy of the sp deck swept to 80 GHz (`sp dec 90 0.1G 80G`, run
through `signoff sim` on the local build of 0d6d3e0 with the first spiral model, not committed, not run again
with the mended model) reads mu of 1.058 or more from 40 to 79 GHz
with the VSS lead at 0 and the VCC lead at 0 or 1 nH, at all six corners, with and without the coupling. As a
lumped estimate above 20 GHz it is no sign-off figure.

Three parts of the circuit are there for stability:
- C_dec (7.8 pF) with R_dec in series decouples VCC on chip, so Lc's RF current does not return through the
  supply lead. Without it the 1 nH lead adds to Lc and detunes the tank. R_dec damps the resonance of the lead
  with C_dec near 1.8 GHz. It is 25.0 ohm at typ and 27 C (23.0 to 26.7 ohm over res_bcs to res_wcs and 0 to
  85 C, from a one-resistor ngspice .op of the kit's rppd with cornerRES.lib), of which the 0.5 um long body is
  about 16 ohm and the rest the heads.
- R_b2 in series with Q2's base. With only C2 at the cascode base, the ground lead made K fall below 0 near
  34 GHz.
- R_L across Lc. Without it abs(S22) reaches 0.96 near 6 GHz and K falls to 0.92 at the fast corner.

They are not enough over the package range, and less so with the mended spiral model, whose spirals damp the
block less. Made by `signoff run signoff/lna.toml` on a local build of 67317b9
(`build/signoff/lna/spec/values.csv`), the least mu at each lead combination:

| lvss, lvcc | mu_min typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 | coupled_mu_min typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0, 0 (probed die) | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| 0, 0.5 nH | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9991 | 1.0001 | 0.9527 | 1.0001 | 1.0001 | 1.0001 | 0.7292 | 1.0001 |
| 0, 1 nH | 0.7906 | 0.9976 | 0.9767 | 1.0001 | 0.5497 | 0.8942 | 0.5828 | 0.9550 | 0.8456 | 1.0001 | 0.3386 | 0.6966 |
| 0.2 nH, 0 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9943 | 0.9982 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9956 | 0.9993 |
| 0.2 nH, 0.5 nH | 0.9982 | 1.0001 | 1.0001 | 1.0001 | 0.9928 | 0.9970 | 0.9927 | 1.0001 | 1.0001 | 1.0001 | 0.7877 | 0.9990 |
| 0.2 nH, 1 nH (nominal) | 0.8276 | 0.9968 | 0.9895 | 1.0001 | 0.5870 | 0.9225 | 0.5988 | 0.9707 | 0.8651 | 1.0001 | 0.3586 | 0.7158 |
| 0.5 nH, 0 | 0.9725 | 0.9778 | 0.9809 | 0.9876 | 0.9640 | 0.9686 | 0.9783 | 0.9831 | 0.9862 | 0.9922 | 0.9690 | 0.9742 |
| 0.5 nH, 0.5 nH | 0.9780 | 0.9819 | 0.9845 | 0.9901 | 0.9722 | 0.9751 | 0.9824 | 0.9864 | 0.9894 | 0.9945 | 0.8640 | 0.9787 |
| 0.5 nH, 1 nH (bonded, worst leads) | 0.8739 | 0.9814 | 0.9826 | 0.9906 | 0.6348 | 0.9498 | 0.6147 | 0.9862 | 0.8833 | 0.9969 | 0.3812 | 0.7351 |

34 of the 54 combinations of mu_min and 35 of coupled_mu_min are under 1. Two mechanisms show. The 0.5 nH VSS
lead takes mu just under 1 at every corner (typ_0 with no supply lead: under 1 from 4.4 to 12.9 GHz, least 0.978
at 8.8 GHz); the grounds of Le, C1, C2 and C_dec all ride on that lead. The supply lead takes it far under 1 near
2.8 GHz, worst at fast_0 and at every corner but slow_85 with the coupling. At fast_0 with lvss 0 and lvcc 1 nH
the coupled run reads 0.339 at 2.78 GHz (under 1 from 2.15 to 5.27 GHz), 0.597 without the spirals' K lines,
and 0.327 with the K lines but without the return inductors (the run's deck with those lines taken out, run
through `kiemat.ngspice` on the same build). The coupling of Lc to Lp (k -0.016, M -112 pH) feeds the output back
to the input, and the supply resonance with C_dec is what the lead adds.

A probed die is therefore not the safe case. With the ground lead at 0 the block is stable only while the supply
also comes in through a low inductance. A probe needle or a long supply bond of 1 nH at fast_0 gives the lowest
mu of the whole range (0.550, and 0.339 with the coupling), and the probed die with 0 nH at both leads detunes
the input match (S11 up to -8.2 dB at slow_85, table below). Both rows stand in `signoff/pending`.

## Schematic figures

Made by `python -m kiemat.ngspice benches/BENCH.sp --include models/inductor2.lib --corner CORNER` on the
committed `cells/lna.spice` (the VCE row with `--vdd 1.65`), before layout, with the mended spiral model of
67317b9. These are pre-layout figures. The signed-off ones come from `signoff run` on the extracted netlist and
are listed under "Sign-off figures". The NF row meets its limit at every corner on the schematic. With the first
spiral model it missed at every 85 C corner (3.19 to 3.35 dB).

| figure | limit | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|
| idd_ma | 2.0 max | 1.59 | 1.66 | 1.38 | 1.41 | 1.80 | 1.91 |
| vce_max_v at 1.65 V | 1.4 max | 1.17 | 1.11 | 1.18 | 1.13 | 1.17 | 1.10 |
| s21_min_db | 12 min | 14.4 | 13.0 | 15.2 | 13.5 | 12.9 | 11.7 |
| s11_max_db | -10 max | -12.8 | -14.9 | -11.6 | -11.6 | -10.4 | -12.4 |
| s22_max_db | -10 max (stretch) | -3.2 | -3.6 | -5.1 | -5.9 | -2.0 | -2.2 |
| nf_db | 3.0 max | 1.72 | 2.61 | 1.85 | 2.78 | 1.71 | 2.61 |
| k_min (printed, no row) | | 1.12 | 1.23 | 1.18 | 1.31 | 1.06 | 1.15 |
| mos_vmax_v | | 0.52 | 0.52 | 0.55 | 0.55 | 0.49 | 0.50 |

The supply current rose by about 0.1 mA against the first model. The spiral's series resistor is held at its
2.44 GHz value, so the operating point also sees Le's RF resistance in the emitter, and that fell from 5.9 to
3.8 ohm.

## Sign-off figures

Made by `signoff run signoff/lna.toml` on a local build of 67317b9 (`build/signoff/lna/spec/values.csv`), on the
project's own RC extraction at the nominal package (0.2 nH VSS lead, 1 nH VCC lead), with the mended spiral model.
DRC, LVS, pex and the rebuilt netlist pass. The rows below that fail and the fault entries that they disarm stand
in `signoff/pending`.

| row | limit | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|
| nf_db | 3.0 max | 4.87 | 6.26 | 4.88 | 6.32 | 4.99 | 6.37 |
| s21_min_db | 12 min | 12.46 | 10.41 | 13.07 | 10.61 | 10.62 | 9.01 |
| s11_max_db | -10 max | -16.6 | -17.3 | -14.3 | -12.6 | -9.5 | -10.8 |
| idd_ma | 2.0 max | 1.60 | 1.68 | 1.39 | 1.43 | 1.81 | 1.94 |
| vce_max_v at 1.65 V | 1.4 max | 1.16 | 1.10 | 1.17 | 1.12 | 1.16 | 1.08 |
| s22_max_db (stretch) | -10 max | -2.9 | -4.4 | -5.9 | -8.7 | -1.2 | -2.0 |
| coupled_nf_db (own row) | 3.0 max | 4.73 | 6.14 | 4.76 | 6.22 | 4.84 | 6.23 |
| coupled_s21_min_db (own row) | 12 min | 11.66 | 9.87 | 12.73 | 10.41 | 9.56 | 8.24 |
| coupled_s11_max_db (own row) | -10 max | -11.5 | -13.7 | -19.6 | -16.9 | -7.5 | -8.8 |
| coupled_s22_max_db (own stretch row) | -10 max | -1.8 | -3.3 | -4.0 | -6.8 | -0.8 | -1.5 |

The mu rows are under "Package and stability". The core area is 326,004 um2 (limit 350,000 um2). The gain spread
over 30 mismatch samples at typ_0 is 0.64 dB, over the 0.5 dB stretch limit. The IIP3 stretch row has no bench
yet. The binding rows that fail are NF at every corner (worst 6.37 dB at fast_85), S21 at four corners (worst
9.01 dB at fast_85) and S11 at fast_0 (-9.49 dB). The supply current (1.94 mA at fast_85) and the largest VCE
(1.17 V at slow_0) meet their rows. With the coupling and the return inductance NF drops by 0.1 dB, S21 falls
up to 1.1 dB, and S11 now fails at fast_0 and fast_85 (-7.5 and -8.8 dB).

Against the first spiral model (the clean-clone run of 9ee7691), NF at 85 C fell by less than 0.1 dB, because the
wiring resistance dominates it (below). S21 rose by 0.1 to 1.2 dB. The input and output tanks moved 3 to 4% up in
frequency with the lower L, so the fast corners lost their match and the damping of the less lossy spirals
dropped, which takes mu from 0.951 to 0.550 at the worst lead combination. The block has to be sized again with
the mended model. That comes with the area search.

The binding rows at the two ends of the package range, made by `signoff sim signoff/lna.toml BENCH --at
lvss=0,0.5n --at lvcc=0,1n` on the same build of 67317b9 (`build/signoff/lna.sim.BENCH/spec/values.csv`):

| row | leads (VSS, VCC) | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|
| nf_db | 0, 0 (probed die) | 4.93 | 6.33 | 4.93 | 6.38 | 5.07 | 6.46 |
| nf_db | 0.5 nH, 1 nH | 4.83 | 6.22 | 4.84 | 6.28 | 4.96 | 6.33 |
| s21_min_db | 0, 0 | 11.86 | 9.89 | 12.08 | 9.84 | 10.70 | 9.02 |
| s21_min_db | 0.5 nH, 1 nH | 11.94 | 9.97 | 12.61 | 10.25 | 10.11 | 8.56 |
| s11_max_db | 0, 0 | -13.4 | -10.6 | -9.6 | -8.2 | -15.3 | -12.6 |
| s11_max_db | 0.5 nH, 1 nH | -20.9 | -19.4 | -12.9 | -12.1 | -11.5 | -12.4 |
| coupled_nf_db | 0, 0 | 4.80 | 6.21 | 4.81 | 6.27 | 4.93 | 6.32 |
| coupled_nf_db | 0.5 nH, 1 nH | 4.72 | 6.12 | 4.75 | 6.19 | 4.83 | 6.22 |
| coupled_s21_min_db | 0, 0 | 11.61 | 9.68 | 12.19 | 9.88 | 10.10 | 8.55 |
| coupled_s21_min_db | 0.5 nH, 1 nH | 11.19 | 9.46 | 12.29 | 10.05 | 9.11 | 7.82 |
| coupled_s11_max_db | 0, 0 | -18.6 | -13.4 | -12.8 | -10.0 | -12.0 | -11.6 |
| coupled_s11_max_db | 0.5 nH, 1 nH | -13.8 | -15.7 | -17.4 | -15.7 | -9.0 | -10.1 |

The same runs at the two mixed ends: with 0 nH VSS and 1 nH VCC the coupled S11 reaches -6.7 dB at fast_0, and
with 0.5 nH VSS and no VCC lead the coupled S21 falls to 7.71 dB at fast_85. On the extracted netlist with 0 nH
VSS, taking the 1 nH VCC lead away raises S11 by 1.0 to 5.8 dB at the typical and slow corners and lowers it by
2.9 and 7.0 dB at fast_85 and fast_0.

The capacitance-only extraction with noiseless spirals read NF 1.20 to 2.25 dB, S21 12.43 dB and S11 -11.65 dB
at worst. Two changes made the figures honest, and the NF study below, run on the same extracted netlist with
`python -m kiemat.ngspice` and chosen wiring resistors set to 1 uohm, splits their shares. It ran on a local
build of 4168a55 with the first spiral model, whose extracted netlist gives the same sign-off figures as the clean
clone of that commit. It was not run again with the mended model:

| extracted netlist | nf_db typ_0 | nf_db slow_85 | s21_min_db slow_85 | s11_max_db slow_85 |
|---|---|---|---|---|
| all wiring R shorted (noisy spirals only) | 2.14 | 3.41 | 12.44 | -11.66 |
| vb1 and VSS wiring shorted | 2.42 | 3.81 | 10.91 | -10.50 |
| VSS wiring shorted | 4.05 | 5.61 | 8.63 | -9.33 |
| vb1 wiring shorted | 3.73 | 5.24 | 11.71 | -9.34 |
| as extracted | 4.84 | 6.38 | 9.38 | -9.64 |

With the first model the noisy spiral loss alone took NF over 3.0 dB at 85 C. The mended model puts the
schematic at 2.61 to 2.78 dB at 85 C and moves the extracted NF by less than 0.1 dB. The 22.8 ohm between Lp's
foot and C1 and the 26.2 ohm of C1's return then add about 2.6 dB, because they sit in series with Lp's AC ground
at the input. Their share of S21 has both signs, since they also damp and detune the input match. A redesign with
a sized layout is needed, with Lp's cold end and C1 grounded by wide TopMetal straps and via arrays.

## Faults

Each fault was first run on the schematic: the patch applied to a copy, `make netlist`, and the benches run with
`python -m kiemat.ngspice` at the six corners. signoff's fault check then plants it in a copy of the project,
rebuilds, and runs the row it names on the extracted netlist.

The two bench faults patch the coupled bench's own code and are judged on the coupled S11 row, the one coupled row
that passes. The doubled return inductance moves the coupled S21 and mu rows, which fail without it, and leaves
S11 inside its row, so that entry stands in `signoff/pending`. `tests/test_partial.py` catches the same change
against Ruehli's bar formula.

A fault entry can catch only a row that passes without it. On the RC extraction the S11, S21 and NF rows fail on
the unfaulted block, so signoff judges the five spec entries as unable to catch anything, and each stands in
`signoff/pending` until its row is met. The last column gives the result on the capacitance-only extraction with
noiseless spirals, before that change.

| fault | planted by | entry | signoff result now | before |
|---|---|---|---|---|
| Le doubled in the layout only | `tests/faults/le_doubled_layout.patch`, `make gds` | `lvs` | caught | caught |
| Le doubled (1.88 to 3.72 nH, both views) | `tests/faults/le_doubled.patch`, `make netlist gds extract` | `spec:s11_max_db` | row fails unfaulted; listed | survived: worst S11 -10.99 dB (fast_0) |
| the same | the same | `spec:s21_min_db` (le_doubled_gain) | row fails unfaulted; listed | caught: 8.76 dB at fast_85 |
| Cex deleted | `tests/faults/cex_deleted.patch` | `spec:s11_max_db` | row fails unfaulted; listed | caught: -6.43 dB at slow_0 |
| Q1 with 5 emitters | `tests/faults/q1_half_emitters.patch` | `spec:s21_min_db` | row fails unfaulted; listed | caught: 9.66 dB at slow_85 |
| the same | the same | `spec:nf_db` | row fails unfaulted; listed | caught: 3.13 dB at slow_85 |
| spiral coupling twice its value (mu0/(2 pi) in the Neumann sum) | `tests/faults/mutual_doubled.patch` | `spec:coupled_s11_max_db` | caught: -8.16 dB at fast_0 | (new) |
| return inductance twice its value (mu0/(2 pi) in the filament formula) | `tests/faults/return_doubled.patch` | `spec:coupled_s11_max_db` | survived: worst -10.08 dB at fast_0; listed | (new) |

On the first schematic sizing, Le doubled sent S11 to -8.5 dB at fast_0. The match was then retuned on the
capacitance-only extraction (Cs, Cex and Cout moved, the tank trim removed), and the doubled Le then kept S11
inside the row while the worst gain fell by 3.7 dB. The design was not changed to make the S11 entry catch it.
