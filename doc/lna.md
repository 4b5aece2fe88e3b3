# LNA: design

The block is a 2.4 GHz cascode low-noise amplifier for a receiver front end on IHP SG13G2. Q1 is the input HBT
and Q2 its cascode, both npn13G2 with ten emitters. Le degenerates Q1's emitter and Cex sits across Q1's base and
emitter, so that together they set the real part of the input impedance and move the noise optimum towards it.
A small series RC (C_sn and R_sn) from the emitter to ground damps a loss of stability at high frequency that
the extraction showed (see "Package and stability"). The input is matched to 50 ohm by a series MIM capacitor Cs
from RFIN and a shunt spiral Lp from Q1's base to an AC ground (C1). Lc loads Q2's collector and resonates the
output node in the band, and Cout couples it to the 50 ohm load. Every element is a kit device: npn13G2,
cap_cmim, rppd, sg13_lv_nmos and the inductor2 spiral, for which the project writes its own model.

The sizing is a hand retune on the mended spiral model (see "Retune"), drawn on an RF floor plan in which every
RF path is a planned TopMetal strap on via arrays and has a resistance row of its own. The area search has not
yet found a design that meets every target (`doc/area.md`), so it did not make this sizing. On the extracted
block the binding rows (NF, S21, S11, supply current, VCE) are met at all six corners in the nominal package,
with the least margin at slow_85 (NF 2.90 dB, S21 12.62 dB, S11 -10.49 dB). Three path rows, the two mu rows
over the package range and three stretch rows are missed (see "Path resistances", "Package and stability" and
"Sign-off figures").

## Ports

| port | kind | description |
|---|---|---|
| RFIN | analog in | RF input, 50 ohm source, DC-blocked on chip by Cs |
| RFOUT | analog out | RF output into 50 ohm, DC-blocked on chip by Cout |
| VCC | supply | 1.5 V, and 1.65 V for the VCE row. NF, S21 and S11 hold from 1.40 to 1.65 V. At 1.35 V the slow corners miss S11, and slow_85 misses S21 and NF as well. From 1.55 V fast_85 draws more than 2.0 mA (see "Sign-off figures", Supply). |
| VSS | ground | ground and substrate |

## Devices

Sizes are those of `design/lna.sized.toml`. Spirals are given by trace width w, spacing s, PCell inner diameter
d and turns. Their L and Q at 2.44 GHz come from the spiral model below (`kiemat.spiral.Spiral`). Capacitor and
resistor values are hand numbers from the kit's 1.5 fF/um2 MIM density, the 260 ohm/sq rppd sheet resistance and
about 35 ohm um for each rppd head. The currents are from the `benches/q1_op.sp` run at typ_0 on the committed
schematic (see "Bias").

| device | kit device | size | value | role |
|---|---|---|---|---|
| Q1 | npn13G2 | Nx = 10 | 1.37 mA at typ_0 | input HBT |
| Q2 | npn13G2 | Nx = 10 | | cascode |
| Le | inductor2 | w 6, s 2.1, d 100 um, 3 turns | 1.72 nH, Q 6.9 (27 C) | degeneration |
| Cex | cap_cmim | 11 x 11 um | 0.18 pF | moves Yopt towards the match |
| C_sn, R_sn | cap_cmim, rppd | 8 x 8 um; 1 x 1 um | 0.10 pF; about 330 ohm | emitter snubber (stability) |
| Cs | cap_cmim | 21.46 x 21.46 um | 0.69 pF | series element of the input match |
| Lp | inductor2 | w 8, s 2.1, d 190 um, 4 turns | 6.04 nH, Q 11.6 (27 C) | shunt element of the input match |
| C1 | cap_cmim | 60 x 60 um | 5.4 pF | AC ground at the foot of Lp |
| Lc | inductor2 | w 8, s 2.1, d 170 um, 5 turns | 8.13 nH, Q 11.3 (27 C) | load tank |
| R_L | rppd | 1 x 8.5 um | about 2.3 kohm | damps the tank (stability) |
| Cout | cap_cmim | 17.79 x 17.79 um | 0.47 pF | output coupling and match |
| R_ref | rppd | 1 x 14.0 um | about 3.7 kohm | sets the reference current |
| Q3 | npn13G2 | Nx = 1 | 0.18 mA at typ_0 | reference diode for Q1 |
| R_B | rppd | 1 x 7.58 um | about 2.0 kohm | feeds Q1's base through Lp |
| R_m1, M1, M2 | rppd, sg13_lv_nmos | 0.5 x 80 um; 2/1 um | | mirror that sets VCAS |
| Q5 | npn13G2 | Nx = 1 | | keeps M2's drain one VBE below VCAS |
| R_cas | rppd | 0.5 x 24 um | about 12.5 kohm | VCAS = VCC - I(M2) R_cas |
| C2 | cap_cmim | 45 x 45 um | 3.0 pF | decouples VCAS |
| R_b2 | rppd | 1 x 4.78 um | about 1.3 kohm | base stopper of Q2 (stability) |
| R_dec, C_dec | rppd, cap_cmim | 8 x 0.57 um; 72 x 72 um | about 27 ohm; 7.8 pF | damped supply decoupling |

## Bias

R_ref from VCC feeds the diode-connected Q3 (Nx = 1), and Q1 (Nx = 10) copies its VBE through R_B and Lp. Q1's
emitter sees Le's DC resistance and its own larger emitter resistance, so the ratio comes out near 7.6 rather
than 10 (1.37 mA against 0.18 mA at typ_0, from the `benches/q1_op.sp` run on the committed schematic). The
cascode base VCAS is set by the sg13_lv_nmos mirror: M1 takes its current from VCC through R_m1, and M2 pulls the
same current through R_cas hung from VCC, so VCAS follows the supply and Q2's collector-emitter voltage stays near
I(M2) R_cas + VBE. Q5 drops one VBE between VCAS and M2's
drain, so M2 never sees VCAS. R_b2 feeds Q2's base from VCAS.

The op bench holds the bias at every corner (figures under "Schematic figures" and "Sign-off figures"). On the
extracted block the largest VDS or VGS of M1 and M2 (`mos_vmax_v`) is 0.55 V at the slow corners with a 1.5 V supply
and 0.60 V at fast_85 with 1.65 V (op bench of the sign-off sim run). The SG13G2 Process Specification gives the
thin gate oxide for 1.2 V logic (section 1) and states the sg13_lv_nmos parameters at VDS = VGS = 1.2 V (section
2.1), so the mirror stays well inside its rating. signoff does not judge this figure, so it is held here by hand.

## Hand calculation

The hand calculation was made for the first cut, and its figures are those of the first cut (Ic 1.27 mA, Cex
0.32 pF, Cs 0.82 pF, Lp 5.32 nH and Lc 9.21 nH on the mended model). It is kept as the reasoning behind the
topology. The retune was sized on schematic runs and on the extraction (see "Retune") and was not worked through
by hand again. On the committed schematic the same bench reads Ic 1.370 mA, gm 54.3 mS, VBE 0.826 V and VCE
0.364 V for Q1 at typ_0.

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
The first cut's schematic alone was therefore tuned slightly high.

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
the six spirals of the study, where the first model had 1.6 to 2.1 for the first cut's spirals and w4n2. The
first cut's Lp has Q 9.6 at 85 C on the mended model (it was 6.4). A wide trace still buys little, because the
crowding grows as w^4 at low frequency.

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
| Lp | 6.04 nH | 6.60 / 8.04 ohm | 11.6 / 9.8 | 326.7 um | 190.078 um |
| Lc | 8.13 nH | 8.10 / 9.88 ohm | 11.3 / 9.6 | 326.9 um | 170.104 um |

Q here includes the oxide and substrate branches. The retune was sized on the mended model. The first cut had Lp
at d 170 um (5.32 nH) and Lc at d 190 um (9.21 nH) and was sized with the first model (L of 1.88, 5.66 and
9.74 nH).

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

The study covers the three spirals of the first cut (Le as now, Lp at d 170 um and Lc at d 190 um) and three
more that span w of 4 to 12 um and 2 to 5 turns, all at s = 2.1 um. The retune's Lp (d 190 um) and Lc (d 170 um)
were not solved. They have the w, s and turns of the solved Lp and Lc, and d differs by 20 um.

The RF rows use voxels of 1 um across and 0.5 um high. Each spiral's DC resistance was solved again on a 0.5 um
grid, and that row is the check of the solver against the hand DC resistance of the same path (the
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

## Retune

The first cut was sized by hand and by short ngspice runs of the schematic with the first spiral model. On the
mended model it missed S21 at fast_85 even with no wiring (11.74 dB), and after extraction its maze-routed RF paths
took NF to 4.87 to 6.37 dB. The sizing in `design/lna.sized.toml` is the review retune given in the floor-plan
issue (Design review of the plan, Review of the floor-plan change), with two changes made on the extraction of the
new floor plan. It is a hand sizing and stays one until the area search replaces it.

| element | first cut | review retune | committed |
|---|---|---|---|
| Lp | d 170 um | d 190 um | d 190 um |
| Lc | d 190 um | d 170 um | d 170 um |
| Cs | 23.3 um square | 21.46 um square | 21.46 um square |
| Cex | 14.6 um square | 13.53 um square | 11.0 um square |
| Cout | 13.8 um square | 17.79 um square | 17.79 um square |
| R_L | 21.6 um | 8.5 um | 8.5 um |
| R_ref | 14.1 um | 14.0 um | 14.0 um |
| R_B | 8 um | 7.58 um | 7.58 um |
| R_b2 | 4 um | 4.78 um | 4.78 um |
| R_dec | 0.5 um | 0.57 um | 0.57 um |
| C_sn, R_sn | | | 8 um square, 1 um |

The review retune met every binding row on the schematic with an allowance for wiring added, and with the coupling
of its placement once Lc was drawn reversed (the same review). On the
extraction of the new floor plan it read NF 3.035 dB and S21 12.01 dB at slow_85, and mu far under 1 at fast_0
(see "Package and stability"). The two changes were the emitter snubber, which "Package and stability" describes,
and a smaller Cex. Cex was scanned on the extraction at slow_85 with a 5.5 um C_sn and a 0.5 um R_sn in place
(experiment runs on copies of the extracted netlist, scripts outside the repository):

| Cex | NF, slow_85 | S21, slow_85 | S11, slow_85 |
|---|---|---|---|
| 13.53 um square | 3.046 dB | 11.92 dB | -10.64 dB |
| 11.5 um square | 2.906 dB | 12.54 dB | -10.63 dB |
| 10 um square | 2.859 dB | 12.93 dB | -10.18 dB |
| 8.5 um square | 2.846 dB | 13.26 dB | -9.50 dB |

A smaller Cex lowers NF and raises S21 at slow_85, and at 8.5 um S11 at slow_85 misses the row (-9.50 dB). At 10 um
fast_0 read S11 -11.54 dB and mu 0.933 at the nominal leads. Cs was tried at 19 and 24 um with Cex at 13.53 um
(NF 3.288 and 2.984 dB, S11 -13.04 and -8.47 dB at slow_85), so Cs trades NF against S11 and stayed at 21.46 um.
Cex 11 um lies between the 11.5 and 10 um points and keeps S11 at slow_85 under -10.4 dB. It needed the larger
snubber of the committed sizing.

Both changes were made on the extraction, so the schematic is no longer tuned for itself: it misses S11 at
slow_0, fast_0 and fast_85 (see "Schematic figures"), while the extracted block meets it at every corner.

## Layout

`layout/lna.py` draws the block with the kit's PCells (npn13G2, cmim, rppd, nmos, inductor2, ptap1). The RF paths
are drawn first as planned straps on TopMetal1 and TopMetal2, and every change of metal on them is an array of
vias across the strap. No RF path is maze-routed. The project's own maze router (`layout/wiring.py`) then joins the
bias nets on Metal1 to Metal4 and whatever else is still apart. The block is 611.14 by 551.36 um, and signoff
reports `lna.area_um2` = 336,960 um2 against the core_area row of 350,000 um2 (the first cut was 537.3 by
606.75 um, 326,004 um2).

| region | contents |
|---|---|
| bottom left | Lp, leads facing right into the channel |
| bottom right | Le, leads facing left into the channel |
| channel, 80 um between the IND markers of Lp and Le | from Lp's wall: a 7 um VSS trunk on TopMetal1, the 12 um base1 via column, Q1 on its side under an e1 plate with an 8 um TopMetal2 e1 bar to Le's lead, the mid escape, a substrate tie, and a 24 um VSS strap (TopMetal1 and TopMetal2) from Le's foot down to the VSS pin |
| under Q1 | Cex (bottom plate on base1), C_sn beside it under the e1 bar with R_sn below, and Cs under Cex with its RFIN flanges and a TopMetal2 strap to the RFIN pin |
| above Q1 | C1 (60 um) beside Lp's foot lead, joined to it by a 20 um TopMetal2 strap |
| right of C1, under Lc | Q2 and R_b2 |
| top right | Lc, mirrored; Cout beside its out lead with a 16 um RFOUT strap to the top edge; R_L between the two lead straps |
| above Lp, left of Lc | the bias block, C2 and C_dec; VCC leaves at the left edge |
| bottom edge | RFIN and VSS pins |

The strap widths are the constants at the top of `layout/lna.py` (`CHANNEL`, `TRUNK`, `COLUMN`, `GROUND`, `STRAP`,
`RFOUT_STRAP`, `OUT_RUN`, `GROUND_RUN`). For example, C1's pad lands on its TopMetal1 plate through 100 TopVia2
cuts, 11 mohm at 1.1 ohm each, where the first cut reached C1 through single TopVia1 and TopVia2 cuts of 2.2 and
1.1 ohm. Cex has its bottom plate on base1, so that the plate's capacitance to the substrate loads the input and not
the emitter.

Le's foot goes straight down the 24 um strap to the VSS pin. C1's bottom plate is led out along two sides and has
its own TopMetal1 run down the same strap to the pin. It is kept apart from C_dec's return as far as the bottom
edge, because a shared return made the first cut unstable once its input path was mended (Design review of the plan,
Review of the honest block, C2). The returns of C2 and C_dec leave the free room 5 um wide on TopMetal1 and run down
Lp's side of the gap between Lp and Lc to the trunk. `out` runs from Q2 to Lc's lead strap on TopMetal2 only, 5 um
wide (the widest that needs no wide-line space), along Lc's side of the same gap, with no other net under it.

Lc takes the spot of least box that keeps 20 um from the other two markers, and is drawn mirrored
(`LOAD_ORIENTATION = (90, True)`), so that its winding runs against Lp's and their mutual inductance is positive
(see "Coupled bench"). The IND markers stay at least 20 um apart, which is the one spacing rule the project keeps
for them.

Every port and every net a bench probes (base1, e1, mid, out, vcas, vb1, ref, m1d, m2d, dec, b2, sn) is labelled
in the top cell on `<metal>/25` (the kit's LVS deck reads labels there), and the ports also carry a pin shape and
text on `<metal>/2` for Magic. Nothing is placed at a fixed coordinate. The faults that delete Cex, halve Q1,
narrow C1's return or restore Lc's winding sense build clean, but a doubled Le no longer does (see "Faults").

signoff extracts the block with the kit's KLayout deck because the schematic holds inductor2, and compares each
spiral on w, s, d and nr_r within 1%. The deck joins a spiral lead to its net only through TopMetal2 at the pin
outside the marker, so no route enters a marker. `signoff run signoff/lna.toml --only drc,lvs` passes on the
committed layout, snubber included.

The placement model of the area search (`kiemat/placement.py`) places the three markers as this floor plan
does: the 80 um channel holds Q1, Cex, Cs, C1 and their straps, and of the spots with the least box Lc takes the
one furthest from Lp. For the committed spirals it gives Lc at (282.69, 224.46) um in a 611.14 x 551.36 um box,
the drawn box (`tests/test_placement.py`). It does not check that the bias block, C2 and C_dec fit in the room
above Lp for other spirals, nor that the out run finds its way (it does not for a doubled Le, see "Faults"), so
that part stays open (`kiemat:area_placement`).

## Extraction

`make extract` runs kpex 0.11.1 (2.5D engine) twice on the GDS. A quick capacitance-only pass finds the ptap1 ties,
which the copy of the schematic for kpex must hold, and the second pass runs in mode RC. kiemat.pex then names
every device and net after the schematic, ties the substrate to VSS, writes each spiral's oxide and substrate
branch as elements, and keeps kpex's resistor network. A net keeps its name at its label, and its other pieces
become NET__1, NET__2 and so on, which benches reach as `v(xdut.NET__3)`. On the committed block `make extract`
writes 30 devices, 9248 wiring resistors and 889.6 fF of wiring capacitance (the first cut had 5163 resistors and
574 fF).

Each wiring resistor on one layer gets that layer's tc1:

| layer | tc1 | source |
|---|---|---|
| Metal1 | 3400 ppm/K | SG13G2 Process Specification, 2.13 |
| Metal2 to Metal5 | 3500 ppm/K | the same |
| TopMetal1 | 3700 ppm/K | the same |
| TopMetal2 | 3800 ppm/K | the same |
| GatPoly | 3100 ppm/K | SG13G2 Process Specification, 2.7 (Rsil TC1); kpex takes GatPoly wiring as salicided poly at 7 ohm/sq, and the figure is measured on n-doped poly, as the nMOS gates are |
| MIM | none | the specification gives the MIM top plate no sheet resistance or coefficient in 2.13, and the coefficients of 2.12 are those of the capacitance |

A via or contact keeps its 27 C value, since the specification gives no coefficient for them. kpex writes the
MIM top plate as a resistive layer of its own (13.36 ohm/sq, with the Vmim cuts at TopVia1's 2.2 ohm, both
estimates of kpex's technology generator), and those resistors keep their 27 C value too. A resistor on any layer
that is in neither list fails the extraction with the layer named and counted. Before this check the MIM
resistors were written without tc1 and without a word (Design review of the plan, Review of the honest block,
C6). `tests/test_pex.py` holds each
listed layer's tc1, the MIM case, an unlisted layer and a resistor with no layer.

kpex's own netlist check fails the run because the nets that the layout labels for the benches (base1, e1, mid,
out, vcas, vb1, ref, m1d, m2d, dec, b2, sn) are ports of its netlist and no pins of the schematic. kiemat.pex
reads the top cell's labels from the GDS and takes the netlist only if the check names exactly those nets and
nothing else. Every other check problem fails the build, and kpex's warnings are printed on every run. The
substrate is taken as an ideal ground at the VSS pin, so the resistance of the substrate between the ties is not
modelled, and the extracted wiring carries no inductance. The coupled bench adds the partial inductance of the
four returns (see "Coupled bench").

The resistance of each RF path is measured on this network at the corner's temperature (see "Path resistances").
The network solve is that of `kiemat/returns.py`, which `tests/test_returns.py` holds against series, parallel
and bridge networks and against ngspice.

## Path resistances

The first cut's RF paths were 2 um maze routes with single top-via cuts. Lp's foot reached C1 through 22.8 ohm and
C1 returned to the VSS pin through 26.2 ohm, and the extracted block read NF 4.87 to 6.37 dB against 1.71 to
2.78 dB on the schematic. In this floor plan each RF path has a row of its own in `signoff/lna.toml`, with a limit
taken from what an ohm in that path costs in F and S21.

### Rates

`benches/sensitivity.py` puts a plain (noisy) resistor between a path's device terminal and its net in a copy of
the schematic. With 1 ohm in one path at a time, the noise and sp benches were run on the committed
`cells/lna.spice` at slow_85 and fast_85 at the nominal leads (0.2 nH and 1 nH), by a script outside the
repository. The schematic alone reads F = 1.85138 (2.675 dB) at slow_85 and 1.83150 (2.628 dB) at fast_85.

| path | from, to | d(F - 1)/dR, slow_85 | dS21/dR, slow_85 | d(F - 1)/dR, fast_85 | dS21/dR, fast_85 |
|---|---|---|---|---|---|
| rfin_cs | RFIN pin to Cs | 0.03950 /ohm | -0.086 dB/ohm | 0.03796 /ohm | -0.110 dB/ohm |
| cs_base | Cs to Q1's base | 0.03950 | -0.086 | 0.03796 | -0.110 |
| lp_base | Lp's base lead to Q1's base | 0.04877 | -0.134 | 0.05932 | -0.157 |
| lp_c1 | Lp's foot to C1 | 0.05021 | -0.138 | 0.06108 | -0.163 |
| c1_return | C1's bottom plate to the VSS pin | 0.05006 | -0.137 | 0.06075 | -0.161 |
| le_return | Le's foot to the VSS pin | 0.01946 | -0.166 | 0.02056 | -0.201 |
| q1_le | Q1's emitter to Le | 0.01453 | -0.201 | 0.01344 | -0.220 |
| q2_cout | Q2's collector to Cout | -0.00001 | -0.000 | -0.00002 | +0.002 |
| cout_rfout | Cout to the RFOUT pin | 0.00128 | -0.089 | 0.00097 | -0.102 |
| cdec_return | C_dec's bottom plate to the VSS pin | -0.00093 | +0.015 | -0.00123 | +0.063 |
| c2_return | C2's bottom plate to the VSS pin | 0.00004 | -0.000 | 0.00003 | +0.000 |

rfin_cs and cs_base read the same because in the schematic both resistors sit in series with Cs, one on each
side. Lp's base lead, Lp's foot and C1's return cost most in F, about 0.05 per ohm at slow_85 and 0.06 at fast_85.
The emitter paths cost less in F but most in S21. The two bias returns move F by less than 0.0013 per ohm either
way.

### Budget and limits

The NF row of 3.0 dB allows F = 1.99526. At slow_85 the schematic leaves 0.14388 of that, and half of it,
0.07194, is given to the path resistances. The other half is kept for what else the extraction adds (wiring
capacitance, coupling, return inductance). Keeping 0.15 dB for that instead would give F(2.85 dB) = 1.92752 and
0.07614 for the paths, so half the headroom is the tighter of the two. At fast_85 half the headroom is 0.08188,
so slow_85 binds.

The limits are the allowance of the review retune where it names a path (RFIN to Cs 0.2 ohm, Cs to the base 0.2 ohm,
Lp's foot to C1 0.3 ohm, C1's return 0.3 ohm, Le's foot 0.3 ohm, Q1's emitter to Le 0.2 ohm, Q2's collector to Cout
0.2 ohm), 0.15 ohm for Lp's base lead and 0.3 ohm for Cout to RFOUT. The returns of C_dec and C2 get 2.5 ohm, since
their rates are under 0.0013 per ohm in size. A limit there still keeps out a maze-routed return like the first
cut's 10 to 26 ohm. With every path at its limit the rates give:

| path | limit | F - 1, slow_85 | F - 1, fast_85 | S21, slow_85 | S21, fast_85 |
|---|---|---|---|---|---|
| rfin_cs | 0.2 ohm | +0.00790 | +0.00759 | -0.017 dB | -0.022 dB |
| cs_base | 0.2 ohm | +0.00790 | +0.00759 | -0.017 dB | -0.022 dB |
| lp_base | 0.15 ohm | +0.00732 | +0.00890 | -0.020 dB | -0.024 dB |
| lp_c1 | 0.3 ohm | +0.01506 | +0.01832 | -0.041 dB | -0.049 dB |
| c1_return | 0.3 ohm | +0.01502 | +0.01822 | -0.041 dB | -0.048 dB |
| le_return | 0.3 ohm | +0.00584 | +0.00617 | -0.050 dB | -0.060 dB |
| q1_le | 0.2 ohm | +0.00291 | +0.00269 | -0.040 dB | -0.044 dB |
| q2_cout | 0.2 ohm | -0.00000 | -0.00000 | -0.000 dB | +0.000 dB |
| cout_rfout | 0.3 ohm | +0.00038 | +0.00029 | -0.027 dB | -0.031 dB |
| cdec_return | 2.5 ohm | -0.00233 | -0.00308 | +0.037 dB | +0.158 dB |
| c2_return | 2.5 ohm | +0.00010 | +0.00008 | -0.000 dB | +0.000 dB |
| sum | | 0.0601 | 0.0668 | -0.216 dB | -0.142 dB |
| sum without C_dec's negative term | | 0.0624 | 0.0698 | -0.253 dB | -0.300 dB |

Both sums stay inside half the headroom (0.07194 at slow_85, 0.08188 at fast_85). At slow_85 the schematic's F
plus 0.0601 is 1.9115, or NF 2.81 dB. The sums are linear in the rates, which holds while each path stays near an
ohm or less.

### Measured

Made by `signoff sim signoff/lna.toml paths` on the committed block (`build/signoff/lna.sim.paths/spec/values.csv`).
The paths bench (`make paths-run`, `kiemat/paths.py`) solves the extracted resistor network between the two device
terminals of each path at the corner's temperature, with each resistor's tc1. The corners differ only in
temperature, so 0 C and 85 C cover all six. The last two columns are the rate times the 85 C value.

| row | 0 C | 85 C | limit | status | F - 1, slow_85 | F - 1, fast_85 |
|---|---|---|---|---|---|---|
| path_rfin_cs_ohm | 0.1079 ohm | 0.1253 ohm | 0.2 ohm | met | +0.00495 | +0.00476 |
| path_cs_base_ohm | 0.2118 ohm | 0.2275 ohm | 0.2 ohm | missed | +0.00899 | +0.00864 |
| path_lp_base_ohm | 0.0903 ohm | 0.1025 ohm | 0.15 ohm | met | +0.00500 | +0.00608 |
| path_lp_c1_ohm | 0.0645 ohm | 0.0706 ohm | 0.3 ohm | met | +0.00354 | +0.00431 |
| path_c1_return_ohm | 0.1310 ohm | 0.1660 ohm | 0.3 ohm | met | +0.00831 | +0.01008 |
| path_le_return_ohm | 0.0504 ohm | 0.0659 ohm | 0.3 ohm | met | +0.00128 | +0.00135 |
| path_q1_le_ohm | 1.3206 ohm | 1.3559 ohm | 0.2 ohm | missed | +0.01970 | +0.01822 |
| path_q2_cout_ohm | 1.0403 ohm | 1.2465 ohm | 0.2 ohm | missed | -0.00001 | -0.00002 |
| path_cout_rfout_ohm | 0.2275 ohm | 0.2472 ohm | 0.3 ohm | met | +0.00032 | +0.00024 |
| path_cdec_return_ohm | 1.4234 ohm | 1.9113 ohm | 2.5 ohm | met | -0.00178 | -0.00235 |
| path_c2_return_ohm | 1.7432 ohm | 2.3371 ohm | 2.5 ohm | met | +0.00009 | +0.00007 |
| sum | | | | | 0.0504 | 0.0514 |

Eight rows are met and three missed. By the rates the measured paths add 0.0504 to F at slow_85, inside the
0.07194 given to them, which is about 0.12 dB of the 0.23 dB between schematic (2.675 dB) and extraction
(2.904 dB). The rest of that difference was not broken down.

- q1_le reads 1.32 to 1.36 ohm. On an earlier extraction of this floor plan with the same Q1 cell, a breakdown
  of the path by node put about 1.15 ohm inside Q1's npn13G2 cell: kpex joins the emitter terminal at one
  finger's Metal1, and the current then passes the cell's own vias. That breakdown was not run again on this
  build. The path is the largest share of F - 1 here (0.0197 at slow_85).
- q2_cout reads 1.04 to 1.25 ohm, probably for the same reason at Q2's collector. That is a guess, since the path
  was not broken down. Its rate is nil, so it costs nothing the benches see.
- cs_base reads 0.21 to 0.23 ohm against 0.2 ohm and was not broken down.

The three rows are open (`lna:spec:path_cs_base_ohm`, `lna:spec:path_q1_le_ohm`, `lna:spec:path_q2_cout_ohm`).
`tests/test_paths.py` holds the bench against series and parallel networks, tc1 at 0 and 85 C, ngspice at 85 C, and
a case just inside and just past each limit.

### Hand check

Lp's foot to C1 (lp_c1) was checked by hand on the drawn GDS (`build/gds/lna.gds`, read with KLayout's Python
module). The path is one TopMetal2 rectangle, 39.39 by 20 um, from Lp's foot lead at the marker edge
(x = 326.68 um) to the far side of C1's 20 by 20 um pad. The pad lands on C1's TopMetal1 plate through 100 TopVia2
cuts (10 by 10, spanning 18.54 um from x = 346.80 um), and the plate reaches the MIM through 2209 Vmim cuts. The
sheet and via values are those of the SG13G2 Process Specification quoted under "Spiral model", and the metal is
scaled from 27 C by its tc1 (3800 ppm/K on TopMetal2).

| part | layer or cut | squares or cuts | R at 27 C | R at 85 C |
|---|---|---|---|---|
| lead to the first cut of the pad | TopMetal2, 20.12 x 20 um | 1.006 sq at 11 mohm | 11.1 mohm | 13.5 mohm |
| pad, current taken down evenly over 18.54 um | TopMetal2, 20 um wide | 0.927 sq / 3 | 3.4 mohm | 4.2 mohm |
| pad to plate | TopVia2 | 100 at 1.1 ohm | 11.0 mohm | 11.0 mohm |
| sum, foot to C1's TopMetal1 plate | | | 25.5 mohm | 28.7 mohm |
| extraction, the same part | | | 25.2 mohm | 28.2 mohm |
| extraction, foot to C1's terminal | | | 66.4 mohm | 70.6 mohm |

The hand sum is 1.1% over the extraction's part at 27 C and 1.6% over at 85 C. The extraction's part is the same
network with kpex's MIM plate and Vmim resistors set to zero. Against the whole path (0.0706 ohm at 85 C) the hand
sum is 59% under. The difference, 42 mohm, lies between C1's TopMetal1 plate and the terminal that kpex gives the
capacitor on the MIM layer, in the plate and Vmim values of kpex's own generator (13.36 ohm/sq and 2.2 ohm per
cut). The specification values quoted here do not cover that part, so it is not checked by hand. C1's return
(c1_return) was not checked by hand.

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

The coupled bench prints the returns it writes in its run log. In the sign-off sim run of the committed block
(`build/signoff/lna.sim.op+sp+noise+coupled/spec/coupled/typ_0/command.log`):

| return | drawn length | runs | L | R (path row, 0 / 85 C) |
|---|---|---|---|---|
| Le | 93.0 um | 3 | 39.5 pH | 0.050 / 0.066 ohm |
| C1 | 200.0 um | 9 | 116.0 pH | 0.131 / 0.166 ohm |
| C_dec | 673.5 um | 39 | 543.9 pH | 1.42 / 1.91 ohm |
| C2 | 802.0 um | 42 | 674.1 pH | 1.74 / 2.34 ohm |

The first cut's returns were 74 to 650 pH, with C1 and C_dec sharing most of a 743 um path. Le's return now adds 2%
to Le's 1.72 nH. C1's own return resonates with its 5.4 pF near 6.4 GHz, well above the band, and C_dec's with
7.8 pF near 2.4 GHz, with R_dec (about 27 ohm) in the same series loop. A hand check of Le's return against Ruehli's
formula was made on the first cut (71.4 pH by hand against 74.0 pH) and not repeated on this floor plan.
`tests/test_partial.py` holds the formulas against Ruehli's bar formula and a numerical Neumann integral, and
`tests/test_returns.py` a 198 um straight return against the hand value (197.3 pH) and two returns that share a
trunk.

**Spiral pairs.** k and M as the coupled bench printed them in the same run:

| pair | k | M |
|---|---|---|
| Lp, Le | -0.00569 | -18.4 pH |
| Lp, Lc | +0.01432 | +100.3 pH |
| Le, Lc | +0.01067 | +40.0 pH |

Lc is drawn mirrored, so its coupling to Lp is positive. On the first cut, drawn in the original sense, it was
-0.0160 (M -111.8 pH). The review's second method (the Neumann integral over the solved DC current, Design review of the plan, Review of
the honest block, C9) was not run again on this layout. The signs were checked instead by the rule for coplanar
loops side by side: the field of one loop returns outside it, so two loops couple negatively when their currents
circulate in the same sense and positively when they circulate in opposite senses. inductor2 winds clockwise
from LA, its left lead as drawn (`tests/test_coupling.py`, drawn winding test), and LA carries the first node of
each spiral in the schematic (base1, e1 and VCC), where the K lines put their dots. Rotation keeps the sense and
mirroring reverses it, so Lp and Le (not mirrored) circulate alike and Lc (mirrored) the other way. The rule gives
k(Lp, Le) < 0, k(Lp, Lc) > 0 and k(Le, Lc) > 0, the three signs the bench printed. It says nothing of the size of
k. The review of the floor-plan change found the same flip of k(Lp, Lc), -0.0165 to +0.0165, when Lc was
mirrored. The dipole estimate made on the first cut (20 to 40% under the Neumann sum at those distances) was not
made again. `tests/test_coupling.py` holds the dipole ratio for a placed pair, the Neumann integral against
Maxwell's formula for coaxial loops, and the sign flip of a mirrored instance.

## Package and stability

The binding rows are met in the nominal package, 0.2 nH in the ground (several ground bonds) and 1 nH in the
supply (one bond and the package trace). The RF benches carry the leads as `lvss` and `lvcc`. The input match
rests on both leads. The VSS lead sits in series with Le (1.72 nH) in Q1's emitter loop, and S11 moves with the
VCC lead as well, so the match is centred on the nominal pair. S11 misses -10 dB at 18 of the 54 corner and
lead combinations (table below), among them a probed die at fast_0 and every corner with a 0.5 nH VSS lead and
no VCC lead. S21 and NF hold over the whole range, with the least S21 12.18 dB (0.5 nH VSS, 1 nH VCC) and the
worst NF 2.96 dB (0.5 nH VSS, no VCC lead), both at slow_85. Only the two mu rows are judged over the whole
range (below).

Greatest S11 from 2.40 to 2.48 GHz in dB, against the -10 dB row, with the misses in bold. These are experiment
runs of `benches/sp.sp` and `benches/noise.sp` on the extracted netlist of `make lna` at each corner and lead
pair, made by a script outside the repository through `kiemat.ngspice.run`, the function behind `python -m
kiemat.ngspice BENCH --netlist build/extracted/lna.spice --include models/inductor2.lib --corner CORNER --param
lvss=... --param lvcc=...`. At the nominal leads they give the figures of `make lna` (signoff sim op sp noise)
to every digit printed.

| lvss, lvcc | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|
| 0, 0 (probed die) | -13.18 | -14.88 | -11.75 | -11.67 | **-9.50** | -11.99 |
| 0, 0.5 nH | -13.92 | -15.53 | -12.18 | -12.02 | -10.03 | -12.55 |
| 0, 1 nH | -14.40 | -16.09 | -12.49 | -12.30 | -10.36 | -12.89 |
| 0.2 nH, 0 | **-9.99** | -10.66 | **-8.85** | **-9.03** | -10.06 | -12.18 |
| 0.2 nH, 0.5 nH | -11.67 | -12.14 | **-9.85** | **-9.84** | -12.27 | -14.60 |
| 0.2 nH, 1 nH (nominal) | -12.75 | -13.37 | -10.54 | -10.49 | -12.69 | -15.45 |
| 0.5 nH, 0 | **-7.04** | **-7.37** | **-6.43** | **-6.64** | **-7.95** | **-8.52** |
| 0.5 nH, 0.5 nH | **-9.17** | **-9.21** | **-7.73** | **-7.74** | -11.71 | -11.81 |
| 0.5 nH, 1 nH | -10.74 | -10.79 | **-8.62** | **-8.61** | -14.62 | -15.12 |

Two rows of our own in `signoff/lna.toml` hold the Edwards-Sinsky stability factor mu at 1 or more from 0.1 to
40 GHz, at every corner and at each of nine lead combinations (`at = {lvss = [0, 0.2, 0.5 nH], lvcc = [0, 0.5,
1 nH]}`): `mu_min` on the extracted netlist, and `coupled_mu_min` with the spirals' coupling and the return
inductance. mu of 1 or more is the test for unconditional stability that needs a single figure. Rollett's K also
needs abs(Delta) under 1, and both tend to 1 where the block is lossless, so a K row can pass on a fourth decimal.
The sp bench still prints K for this page.

On the first cut, where mu sat at 1.0001, the least point was the first one, at 0.1 GHz. There the series
capacitors block the ports and the block is nearly lossless, so mu tends to 1 from above. That is no margin, but
no instability either. The 1.0001 entries of this block were not run again with mu written against frequency.

The sweep stops at 40 GHz because the netlists are lumped. At 40 GHz a tenth of the wavelength in the oxide
(eps_r 4.1) is 370 um. The two longest returns (C2's 802 um and C_dec's 673.5 um) reach a tenth of a wavelength
near 18 and 22 GHz, so above 20 GHz the coupled figures are an estimate. Q1 and Q2 still have gain above 40 GHz
(fT 137 GHz at the first cut's bias). No row judges that range, and the one sweep to 80 GHz was made on the first
cut only.

### Damping

Four parts of the circuit are there for stability:
- C_dec (7.8 pF) with R_dec in series decouples VCC on chip, so Lc's RF current does not return through the
  supply lead, and R_dec damps the resonance of the lead with C_dec. R_dec is about 27 ohm by hand (0.57 um of
  body, 8 um wide, and its two heads).
- R_b2 in series with Q2's base. With only C2 at the cascode base, the ground lead made K fall below 0 near
  34 GHz on the first cut's schematic.
- R_L across Lc, shortened in the retune from 21.6 to 8.5 um (about 2.3 kohm).
- The emitter snubber, C_sn (8 um square, about 0.10 pF) in series with R_sn (1 by 1 um, about 330 ohm) from e1
  to VSS, placed under the e1 bar beside Cex.

The snubber answers a dip that the extraction showed and the schematic did not. The schematic of the review
retune, before the two changes of "Retune", has mu of 1 or more at all 54 corner and lead combinations (by `signoff
sim --schematic` in an earlier session whose run folder was not kept, and again in this work at fast_0 and slow_85
over the nine lead combinations with `python -m kiemat.ngspice benches/sp.sp`). The extraction of the new floor plan without a snubber (Cex 13.53 um) read NF 3.035 dB, S21 12.01 dB and
S11 -10.49 dB at slow_85, but mu -0.811 at fast_0 with no VSS lead and 0.5 nH in VCC (near 40 GHz), and 0.968 at the
nominal leads (near 32 GHz). These and the runs below are experiment runs: `python -m kiemat.ngspice
benches/BENCH.sp` on copies of the extracted netlist with device sizes edited or elements added, by scripts outside
the repository. With all wiring capacitance taken out of that netlist mu was 1.00006. Scaling runs showed that the
40 GHz dip goes with e1's wiring capacitance to ground and is cured by a snubber at e1. From them we infer the
cause, which no run shows directly: above its self-resonance Le looks like a capacitance, and with e1's capacitance
to ground the base then shows a negative resistance.

An ideal 200 ohm with 50 fF at e1 took the worst mu at fast_0 to 0.939 (0.5 nH VSS, 1 nH VCC, at 12.6 GHz) for
0.010 dB of NF and 0.08 dB of S21 at slow_85. These changes were tried on the dip that then remains near 12 to
13 GHz with 0.5 nH in VSS and 1 nH in VCC:

| attempt | mu at fast_0, 0.5 nH and 1 nH | cost at slow_85 |
|---|---|---|
| RC at mid (200 ohm, 30 fF) | dip removed | NF 3.188 dB, 0.15 dB more |
| RC at out (300 ohm, 50 fF) | dip removed | S21 11.02 dB, 0.9 dB less, under the row |
| R_L shortened to 6 or 4 um | 0.951 or 0.969 | |
| R_b2 lengthened to 12 um | 0.923 | S21 11.65 dB, under the row |
| shunt C at b2 (tried in passing) | 0.82 to 0.86, worse | |

None was kept, so the dip remains. When Cex was made smaller (see "Retune") the snubber had to grow: with Cex
11 um, a 5.5 um C_sn and a 0.5 um R_sn left mu at 0.19 at fast_0 with no leads (near 30 GHz), and the 8 um C_sn
with the 1 um R_sn gives 1.0 there. The committed sizing on the extraction (experiment runs, nominal leads for the
first six columns):

| corner | NF | S21 | S11 | S22 | mu, nominal leads | mu, least of nine | leads of the least (VSS, VCC) |
|---|---|---|---|---|---|---|---|
| typ_0 | 1.815 dB | 15.79 dB | -12.74 dB | -5.84 dB | 0.9933 | 0.9476 | 0.5 nH, 0 |
| typ_85 | 2.730 dB | 14.32 dB | -13.33 dB | -6.09 dB | 1.0001 | 0.9687 | 0.5 nH, 0 |
| slow_0 | 1.945 dB | 14.22 dB | -10.51 dB | -4.38 dB | 1.0001 | 0.9740 | 0.5 nH, 0 |
| slow_85 | 2.905 dB | 12.62 dB | -10.46 dB | -4.61 dB | 1.0001 | 0.9908 | 0.5 nH, 0 |
| fast_0 | 1.803 dB | 17.10 dB | -12.78 dB | -8.73 dB | 0.9356 | 0.8888 | 0.5 nH, 1 nH |
| fast_85 | 2.720 dB | 15.73 dB | -15.59 dB | -8.98 dB | 0.9794 | 0.9360 | 0.5 nH, 1 nH |

The sign-off sim run of the committed block agrees with these to 0.01 dB in NF and S21, 0.14 dB in S11 and
0.001 in mu (see "Sign-off figures").

### Cost of the damping

The snubber's cost per corner, from the noise and sp benches on the committed schematic with and without XCSN and
XRSN (`python -m kiemat.ngspice benches/noise.sp` and `benches/sp.sp`, nominal leads, on a copy of
`cells/lna.spice` outside the repository):

| corner | NF without | NF with | NF cost | S21 without | S21 with | S21 cost |
|---|---|---|---|---|---|---|
| typ_0 | 1.678 dB | 1.698 dB | +0.020 dB | 16.95 dB | 16.74 dB | -0.20 dB |
| typ_85 | 2.539 dB | 2.566 dB | +0.026 dB | 15.42 dB | 15.23 dB | -0.19 dB |
| slow_0 | 1.762 dB | 1.784 dB | +0.022 dB | 15.73 dB | 15.54 dB | -0.19 dB |
| slow_85 | 2.646 dB | 2.675 dB | +0.029 dB | 14.06 dB | 13.89 dB | -0.17 dB |
| fast_0 | 1.719 dB | 1.737 dB | +0.019 dB | 16.92 dB | 16.72 dB | -0.21 dB |
| fast_85 | 2.603 dB | 2.628 dB | +0.025 dB | 15.55 dB | 15.36 dB | -0.19 dB |

The snubber also raises the greatest S11 by 0.06 to 0.28 dB in the same runs. Its cost on the extraction was
measured only for the ideal 200 ohm and 50 fF at slow_85 (above). R_L's cost, 0.010 to 0.016 dB of NF and 0.41 to
0.64 dB of S21 over the corners for 21.6 to 8.5 um, comes from a sensitivity study on the review retune and was not
run again on this sizing.

The committed schematic is not quite unconditionally stable over the lead range either. Run at all 54 corner and
lead combinations with `benches/sp.sp` (`--param lvss=... --param lvcc=...` on `cells/lna.spice`), it has mu under
1 at 21 of them, all at the 0 C corners or with 0.5 nH in VSS, and all but one with no VCC lead or 0.5 nH in
VCC. The least is 0.983 at fast_0 with 0.5 nH in VSS and no VCC lead. Without XCSN and XRSN the same point reads
0.991. The only other change from the review retune is the smaller Cex, which was not run on its own here.

### Status of the rows

Made by `signoff sim signoff/lna.toml op sp noise coupled` on the committed block
(`build/signoff/lna.sim.op+sp+noise+coupled/spec/values.csv`), the least mu at each lead combination:

| lvss, lvcc | mu_min typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 | coupled_mu_min typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0, 0 (probed die) | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9780 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| 0, 0.5 nH | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9941 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| 0, 1 nH | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9904 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| 0.2 nH, 0 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9582 | 0.9900 | 0.9644 | 1.0001 | 1.0001 | 1.0001 | 0.9095 | 0.9539 |
| 0.2 nH, 0.5 nH | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9619 | 1.0001 | 0.9693 | 1.0001 | 1.0001 | 1.0001 | 0.9164 | 0.9579 |
| 0.2 nH, 1 nH (nominal) | 0.9937 | 1.0001 | 1.0001 | 1.0001 | 0.9359 | 0.9797 | 0.9727 | 1.0001 | 1.0001 | 1.0001 | 0.9198 | 0.9597 |
| 0.5 nH, 0 | 0.9484 | 0.9692 | 0.9744 | 0.9911 | 0.9108 | 0.9378 | 0.9113 | 0.9667 | 0.9752 | 1.0001 | 0.8520 | 0.9029 |
| 0.5 nH, 0.5 nH | 0.9757 | 0.9892 | 0.9917 | 1.0001 | 0.9311 | 0.9638 | 0.9077 | 0.9622 | 0.9706 | 1.0001 | 0.8490 | 0.8992 |
| 0.5 nH, 1 nH (bonded, worst leads) | 0.9497 | 0.9972 | 1.0001 | 1.0001 | 0.8895 | 0.9366 | 0.9009 | 0.9557 | 0.9641 | 1.0001 | 0.8430 | 0.8924 |

24 of the 54 combinations of mu_min and 24 of coupled_mu_min are under 1. The VSS lead is now what takes mu under 1:
with 0.5 nH every corner falls under 1 on the plain extraction and every corner but slow_85 in the coupled run, and
fast_0 falls under 1 at every lead combination on the plain extraction (0.978 even on a probed die). The VCC lead no
longer does much harm. With no VSS lead and 1 nH in VCC the first cut read 0.550 at fast_0, and 0.339 with the
coupling, where this block reads 0.990 and 1.0001. The coupled run (spiral coupling and return inductance) raises mu
where there is no VSS lead and lowers it with one at typ_0, fast_0 and fast_85, and the coupled row is the worse of
the two (0.843 against 0.889 at fast_0, 0.5 nH and 1 nH). The damping was sized against the plain extraction. Both
rows are open (`lna:spec:mu_min`, `lna:spec:coupled_mu_min`).

## Schematic figures

Made by `python -m kiemat.ngspice benches/BENCH.sp --include models/inductor2.lib --corner CORNER` on the committed
`cells/lna.spice` at the nominal leads (the VCE row with `--vdd 1.65`, the least mu over the nine lead combinations
with `--param lvss=... --param lvcc=...`), not by `signoff sim --schematic`. These are pre-layout figures. Cex and
the snubber were set on the extraction (see "Retune"), so the schematic is not tuned for itself and misses S11 at
slow_0, fast_0 and fast_85, while the extracted block meets it everywhere. The signed-off figures are those of the
extraction, under "Sign-off figures". The typ_0 column is the one that `tests/test_benches.py` pins.

| figure | limit | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|
| idd_ma | 2.0 max | 1.60 | 1.67 | 1.39 | 1.43 | 1.81 | 1.92 |
| vce_max_v at 1.65 V | 1.4 max | 1.17 | 1.11 | 1.18 | 1.13 | 1.17 | 1.10 |
| s21_min_db | 12 min | 16.74 | 15.23 | 15.54 | 13.89 | 16.72 | 15.36 |
| s11_max_db | -10 max | -10.03 | -11.99 | -9.50 | -10.14 | -7.93 | -9.51 |
| s22_max_db | -10 max (stretch) | -9.27 | -10.50 | -6.54 | -7.27 | -10.65 | -12.14 |
| nf_db | 3.0 max | 1.70 | 2.57 | 1.78 | 2.67 | 1.74 | 2.63 |
| mu_min at the nominal leads | 1 min | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| mu_min, least of nine lead combinations | 1 min | 0.9882 | 0.9986 | 0.9879 | 1.0001 | 0.9827 | 0.9929 |
| k_min (printed, no row) | | 1.07 | 1.17 | 1.12 | 1.22 | 1.02 | 1.10 |
| mos_vmax_v | | 0.52 | 0.52 | 0.55 | 0.55 | 0.49 | 0.50 |

## Sign-off figures

Made by `signoff sim signoff/lna.toml op sp noise coupled` on the committed block
(`build/signoff/lna.sim.op+sp+noise+coupled/spec/values.csv`), on the project's own RC extraction at the nominal
package (0.2 nH VSS lead, 1 nH VCC lead), with the mended spiral model. DRC and LVS pass (`signoff run
signoff/lna.toml --only drc,lvs`), and the core area is 336,960 um2 against the 350,000 um2 row. The faults are under "Faults". Each extracted figure stands above the
schematic figure of the same corner (see "Schematic figures").

| row | limit | netlist | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|---|
| nf_db | 3.0 max | extracted | 1.82 | 2.73 | 1.95 | 2.90 | 1.80 | 2.72 |
| | | schematic | 1.70 | 2.57 | 1.78 | 2.67 | 1.74 | 2.63 |
| s21_min_db | 12 min | extracted | 15.79 | 14.33 | 14.23 | 12.62 | 17.10 | 15.73 |
| | | schematic | 16.74 | 15.23 | 15.54 | 13.89 | 16.72 | 15.36 |
| s11_max_db | -10 max | extracted | -12.75 | -13.37 | -10.54 | -10.49 | -12.68 | -15.45 |
| | | schematic | -10.03 | -11.99 | -9.50 | -10.14 | -7.93 | -9.51 |
| idd_ma | 2.0 max | extracted | 1.61 | 1.69 | 1.40 | 1.44 | 1.83 | 1.95 |
| | | schematic | 1.60 | 1.67 | 1.39 | 1.43 | 1.81 | 1.92 |
| vce_max_v at 1.65 V | 1.4 max | extracted | 1.18 | 1.11 | 1.18 | 1.13 | 1.17 | 1.10 |
| | | schematic | 1.17 | 1.11 | 1.18 | 1.13 | 1.17 | 1.10 |
| s22_max_db (stretch) | -10 max | extracted | -5.84 | -6.08 | -4.38 | -4.60 | -8.72 | -8.98 |
| | | schematic | -9.27 | -10.50 | -6.54 | -7.27 | -10.65 | -12.14 |
| coupled_nf_db (own row) | 3.0 max | extracted | 1.79 | 2.68 | 1.92 | 2.87 | 1.76 | 2.66 |
| coupled_s21_min_db (own row) | 12 min | extracted | 15.01 | 13.68 | 13.65 | 12.15 | 16.11 | 14.91 |
| coupled_s11_max_db (own row) | -10 max | extracted | -15.07 | -13.96 | -11.43 | -10.67 | -23.64 | -21.69 |
| coupled_s22_max_db (own stretch row) | -10 max | extracted | -7.20 | -7.07 | -5.43 | -5.41 | -10.20 | -9.82 |
| mu_min, nominal leads | 1 min | extracted | 0.9937 | 1.0001 | 1.0001 | 1.0001 | 0.9359 | 0.9797 |
| | | schematic | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| mu_min, least of nine lead combinations | 1 min | extracted | 0.9484 | 0.9692 | 0.9744 | 0.9911 | 0.8895 | 0.9366 |
| | | schematic | 0.9882 | 0.9986 | 0.9879 | 1.0001 | 0.9827 | 0.9929 |
| coupled_mu_min, least of nine | 1 min | extracted | 0.9009 | 0.9557 | 0.9641 | 1.0001 | 0.8430 | 0.8924 |
| mos_vmax_v at 1.5 V | | extracted | 0.52 | 0.52 | 0.55 | 0.55 | 0.49 | 0.50 |

Every binding row is met at all six corners: NF at worst 2.90 dB, S21 at least 12.62 dB and S11 at worst
-10.49 dB (all at slow_85), the supply current at most 1.95 mA (fast_85) and VCE at most 1.18 V (slow_0 at
1.65 V). The coupled rows are met as well, with the least margin at slow_85 (NF 2.87 dB, S21 12.15 dB, S11
-10.67 dB). The gain spread over 30 mismatch samples at typ_0 is 0.26 dB against the 0.5 dB stretch row. The NF
stretch row (2.0 dB) and both S22 stretch rows are missed, and the IIP3 stretch row has no bench yet. Both mu rows
are missed (see "Package and stability").

The floor-plan issue asked for an extracted block within 0.15 dB of the schematic in NF and within 0.5 dB in S21:

| corner | NF, extracted less schematic | within 0.15 dB | S21, extracted less schematic | within 0.5 dB | target |
|---|---|---|---|---|---|
| typ_0 | +0.12 dB | yes | -0.95 dB | no | missed |
| typ_85 | +0.16 dB | no | -0.90 dB | no | missed |
| slow_0 | +0.16 dB | no | -1.32 dB | no | missed |
| slow_85 | +0.23 dB | no | -1.27 dB | no | missed |
| fast_0 | +0.07 dB | yes | +0.39 dB | yes | met |
| fast_85 | +0.09 dB | yes | +0.38 dB | yes | met |

The target is met at fast_0 and fast_85 only. At the other corners the extraction loses 0.90 to 1.32 dB of S21,
and at three of them 0.16 to 0.23 dB of NF. At the fast corners the schematic is the less well matched of the two
(S11 -7.93 and -9.51 dB against -12.68 and -15.45 dB) and the extraction's S21 is the higher, since Cex and the
snubber were set on the extraction. By the rates
of "Path resistances" the measured paths account for about 0.12 dB of NF and 0.35 dB of S21 at slow_85. The rest
of the difference was not broken down.

### Supply

The supply was stepped from 1.35 to 1.65 V in the nominal package with the op, sp and noise benches on the
extracted netlist at the six corners. These are experiment runs through `kiemat.ngspice.run` with the corner's
supply changed, as `--vdd` does, made as under "Package and stability". The 1.50 V line is `make lna`. The worst
corner of each figure:

| supply | worst NF | least S21 | greatest S11 | greatest Idd |
|---|---|---|---|---|
| 1.35 V | **3.03 dB** (slow_85) | **11.93 dB** (slow_85) | **-9.82 dB** (slow_85) | 1.627 mA (fast_85) |
| 1.40 V | 2.98 dB (slow_85) | 12.19 dB (slow_85) | -10.07 dB (slow_85) | 1.736 mA (fast_85) |
| 1.45 V | 2.94 dB (slow_85) | 12.42 dB (slow_85) | -10.29 dB (slow_85) | 1.844 mA (fast_85) |
| 1.50 V | 2.90 dB (slow_85) | 12.62 dB (slow_85) | -10.49 dB (slow_85) | 1.951 mA (fast_85) |
| 1.55 V | 2.87 dB (slow_85) | 12.81 dB (slow_85) | -10.66 dB (slow_0) | **2.057 mA** (fast_85) |
| 1.60 V | 2.84 dB (slow_85) | 12.98 dB (slow_85) | -10.75 dB (slow_0) | **2.163 mA** (fast_85) |
| 1.65 V | 2.82 dB (slow_85) | 13.14 dB (slow_85) | -10.82 dB (slow_0) | **2.268 mA** (fast_85) |

Figures past a row's limit are in bold. At 1.35 V slow_0 misses S11 as well (-9.99 dB). At 1.65 V fast_0 draws
2.169 mA, and the largest HBT VCE is 1.185 V (slow_0) against the 1.4 V row. mu at the nominal leads falls with
the supply at fast_0, from 0.971 at 1.35 V to 0.910 at 1.65 V.

## Faults

signoff's fault check plants each patch of `tests/faults` in a copy of the project, rebuilds it with the entry's
build command, and runs the check or row that the entry names on the rebuilt netlist. A fault entry can catch only
a row that passes without it. The patches were rebuilt on the new floor plan, and two entries are new:
`c1_return_narrow` draws C1's return 2 um wide on TopMetal1 from its bottom-plate lead down to Le's foot, in place
of the full width of the VSS strap and with no TopMetal2 over it, and `lc_original_sense` draws Lc rotated by 270
degrees and not mirrored, so that its coupling to Lp is negative again.

Each patched copy was built with `make netlist gds` before the full run. The copies of `c1_return_narrow`,
`lc_original_sense`, `cex_deleted` and `q1_half_emitters` build. Le doubled, in the layout only and in both views,
no longer builds. With the larger Le, Lc's least-box spot moves about 80 to 100 um to the left, and the out run
on TopMetal2 alone then finds no way (`layout/lna.py: out: no route on ['TopMetal2']`). The three entries that
use those patches can therefore catch nothing until the layout finds a route for a larger Le.

On the first cut the NF, S21 and S11 rows failed without any fault, so the five entries on them could catch
nothing. On this block those rows and the coupled S11 row are met, so their entries can now catch. The coupled mu
row is missed without the fault (0.843 at fast_0), so `lc_original_sense` can catch nothing until that row is met.
`c1_return_narrow` is judged on a row that is met (0.166 ohm at 85 C against 0.3 ohm). The results below are
those of the `.ci/run` of a clean clone of the commit that brought the pending list for this floor plan
(faults: 8 of 13 entries caught). Doubling the spirals' coupling leaves the coupled S11 inside its row, so that
entry survives and is listed; the same patch is caught by the coupled S21 row through a second entry,
`mutual_doubled_gain`. The doubled return inductance is caught by a margin of 0.08 dB.

| fault | planted by | entry | result on this block | result on the first cut (RC extraction) |
|---|---|---|---|---|
| Le doubled in the layout only | `tests/faults/le_doubled_layout.patch`, `make gds` | `lvs` | does not build (listed) | caught |
| Le doubled (d 100 to 180 um, both views) | `tests/faults/le_doubled.patch`, `make netlist gds extract` | `spec:s11_max_db` | does not build (listed) | row failed unfaulted |
| the same | the same | `spec:s21_min_db` (le_doubled_gain) | does not build (listed) | row failed unfaulted |
| Cex deleted | `tests/faults/cex_deleted.patch` | `spec:s11_max_db` | caught: -5.98 dB at slow_0 | row failed unfaulted |
| Q1 with 5 emitters | `tests/faults/q1_half_emitters.patch` | `spec:s21_min_db` | caught: 10.54 dB at slow_85 | row failed unfaulted |
| the same | the same | `spec:nf_db` | caught: 3.43 dB at slow_85 | row failed unfaulted |
| spiral coupling twice its value (mu0/(2 pi) in the Neumann sum) | `tests/faults/mutual_doubled.patch` | `spec:coupled_s11_max_db` | survived: -11.13 dB at slow_85 (listed) | row failed unfaulted |
| return inductance twice its value (mu0/(2 pi) in the filament formula) | `tests/faults/return_doubled.patch` | `spec:coupled_s11_max_db` | caught: -9.92 dB at slow_85 | row failed unfaulted |
| C1's return drawn 2 um wide | `tests/faults/c1_return_narrow.patch` | `spec:path_c1_return_ohm` | caught: 0.731 ohm at 85 C | (new) |
| Lc in its original winding sense | `tests/faults/lc_original_sense.patch` | `spec:coupled_mu_min` | row missed unfaulted (listed) | (new) |
| the same as mutual_doubled | the same | `spec:coupled_s21_min_db` (mutual_doubled_gain) | caught: 11.66 dB at slow_85 | (new) |

The two bench faults patch the coupled bench's own code. `tests/test_partial.py` catches the doubled return
inductance against Ruehli's bar formula as well. The two faults of the noise engine (`engine_drop_cbc`,
`yopt_sign_swap`) run `make check-invariants` and are described in the sizing engine document.
