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
| Le | inductor2 | w 6, s 2.1, d 100 um, 3 turns | 1.88 nH, Q 4.8 (27 C) | degeneration |
| Cex | cap_cmim | 14.6 x 14.6 um | 0.32 pF | moves Yopt towards the match |
| Cs | cap_cmim | 23.3 x 23.3 um | 0.82 pF | series element of the input match |
| Lp | inductor2 | w 8, s 2.1, d 170 um, 4 turns | 5.66 nH, Q 7.7 (27 C) | shunt element of the input match |
| C1 | cap_cmim | 60 x 60 um | 5.4 pF | AC ground at the foot of Lp |
| Lc | inductor2 | w 8, s 2.1, d 190 um, 5 turns | 9.74 nH, Q 7.9 (27 C) | load tank |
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
| gm | 50.4 mS | 52.9 mS | q Ic / (nf k T), nf = 1.018 from the card; the run is 5% lower because gm is taken at the internal junction |
| gm at typ_85 | 39.2 mS | 41.8 mS | the same at 358 K and 1.314 mA |
| Cpi | 35.8 fF + CBEO 1.95 fF | 36.8 fF + CBEO | Cje (1 - VBE/pe)^-me + gm tau_F = 27.0 fF + 9.8 fF (tau_F scaled to 273 K), with the card's Nx scaling |
| Cmu | 4.5 + 10.4 fF + CBCO 5.9 fF = 20.8 fF | | cbc + cbep from the run; CBCO = 2.36 fF x Nx/4 from the card |
| fT | | 137 GHz | gm / (2 pi (Cpi + Cmu)), with the run's gm and 37.8 + 20.8 fF |
| rb | 1/gx = 7.5 ohm, plus rbx 2.9 ohm | | rbx and rbi with the card's (4/Nx)^0.95 scaling |

The operating point leaves out the card's overlap capacitances CBEO and CBCO, which ngspice's .ac includes, so
they are added from the card (finding R2 of the design review).

With inductive degeneration the real part of the input impedance is gm Le / (Cpi + Cex). With Cex = 0.32 pF and
Le = 1.88 nH it is 50.4 mS x 1.88 nH / 0.36 pF, about 265 ohm, so the input needs an L-match from 50 ohm up to
that level: a loaded Q of sqrt(265/50 - 1) = 2.1, a series reactance of about 105 ohm (Cs near 0.6 pF) and a
shunt Lp that also absorbs the base's reactance. The schematic runs moved Cs to 0.82 pF and Lp to 5.7 nH, because
the base also sees Cmu, rb and the spiral's own capacitance, and because the match is centred between the fast
corner (lower MIM capacitance, match at the low band edge) and the slow corner (finding R4).

On the output, Lc at 9.7 nH has a reactance of 149 ohm at 2.44 GHz and a parallel loss resistance Q X of about
1.2 kohm. R_L lowers that to about 0.8 kohm, and Cout with Lc transforms it to 50 ohm. The tank needs about
0.44 pF in all at `out`. Q2's output, Cout, the spiral and the wiring give it: the drawn `out` net carries about
45 fF to ground, and a first trim capacitor of 39 fF (Ct) was removed once the extraction showed that wiring.
The schematic alone is therefore tuned slightly high, and its figures below are a little off at the fast corners.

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
| L | mu0 nr_r^2 d_avg (c1/2) (ln(c2/rho) + c3 rho + c4 rho^2), d_avg = (d + d_out)/2, rho = (d_out - d)/(d_out + d), c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19 | Mohan et al., "Simple accurate expressions for planar spiral inductances", current-sheet expression, octagon coefficients |
| R, TopMetal2 turns | 11 mohm/sq times the centre-line length over w, times the larger of the skin and the crowding factor | SG13G2 Process Specification, 2.13 (RSTM2) and 2.16 (TTM2, 3.0 um) |
| R, TopMetal1 leads and bridges | 18 mohm/sq times the length over w, times the skin factor | SG13G2 Process Specification, 2.13 (RSTM1) and 2.16 (TTM1, 2.0 um) |
| R, TopVia2 | 1.1 ohm per via, 2 nr_r landings of n x n vias as the PCell places them | SG13G2 Process Specification, 2.14 (RTV2) |
| skin factor | t / (delta (1 - exp(-t/delta))), 2.02 on TopMetal2 at 2.44 GHz (delta = 1.85 um) | Yue and Wong, "Physical modeling of spiral inductors on silicon" |
| crowding factor | 1 + 0.1 (f/f_crit)^2, f_crit = (3.1 / (2 pi mu0)) (w + s) / w^2 R_sheet; 2.3 at w = 8 um and 4.3 at w = 12 um | Kuhn and Ibrahim, "Analysis of current crowding effects in multiturn spiral inductors" |
| temperature | tc1 of 3800 ppm/K on TopMetal2, 3700 ppm/K on TopMetal1 and the vias, from 27 C; the specification gives no TC2 for the metals and no coefficient for the vias | SG13G2 Process Specification, 2.13 (TC1RSTM2, TC1RSTM1) |
| Cp | 3(nr_r - 1) w^2 times 13 aF/um2 | SG13G2 Process Specification, 2.17 (CATOPMET2) |
| Cox | eps0 4.1 w (l_TM2 / 11.23 um + l_TM1 / 6.43 um), half at each terminal | SG13G2 Process Specification, 1.1 and 2.16; form of Yue and Wong |
| Csub, Rsub per terminal | (A/2) eps0 11.9 / t_sub and 2 rho_sub t_sub / A, rho_sub = 50 ohm cm, t_sub = pi a / 4 | form of Yue and Wong; SG13G2 Process Specification, 2.13 (RSBLK). The depth t_sub is our own estimate |

The skin factor and the crowding factor both estimate how much of the trace's cross-section still carries
current at 2.44 GHz, seen from two sides (the thickness and the width). We take the larger of the two, because
their product counts the same loss twice. On TopMetal2 the crowding factor wins for w of 8 um and more, so a wider
trace no longer buys Q: at 85 C, Q is 6.4 for Lp at w = 8 um, and a w = 12 um spiral of the same inductance has
about 2.5. Without the crowding term the wide spiral would look like the better one (Q 8.2), which was the error
found in the second review. The resistance follows the metal's coefficient, so R rises 22% from 27 to 85 C.

The series resistance is written as two plain resistors with tc1, the TopMetal2 turns (R1) and the TopMetal1
underpass with its TopVia2 landings (R2). An earlier copy wrote one resistor whose value was an expression of
temper. ngspice 45 turns such a resistor into a behavioural source, which makes no thermal noise, so the spirals
added no noise to the NF row. `tests/test_spiral.py` now holds the noise of a three-turn spiral against
4kT Re(Z) from a hand calculation of its resistance at 27 and 85 C (within 2%; the run agrees to 2 ppm), and
`tests/test_temper.py` fails on any resistor in `models/`, `cells/` or `benches/` whose value reads temper,
directly or through `.param` and `.func` (`python -m kiemat.temper FILE`). The skin and crowding
choices are not yet checked against a field solver or measured spirals, so the term `crowding` is a parameter of
both copies of the model.

The kit's LVS deck does not report the PCell's d. It takes the width of the turns' bounding box and subtracts
2 nr_r w and 2(nr_r - 1) times the smallest turn-to-turn space it measures, which is a few nm under s on the lower
diagonals where the PCell rounds the octagon to its 5 nm grid. So d_deck = d + 2(nr_r - 1)(s + 0.01 um -
s_measured). The schematic carries d_deck, the subcircuit converts it back, and `kiemat.spiral.deck_d` holds the
conversion (140 um gives 140.040 um at w = 8 um and three turns, per the deck's own report in the spiral runs).
The PCell raises any d below its least inner diameter to that minimum without a warning, and that minimum is off
the 10 nm grid and fails the kit's DRC, so the model refuses such a d.

A grid of candidate spirals (w of 6 to 12 um, 2 to 4 turns, d of 60 to 200 um in 20 um steps, s = 2.1 um) was
drawn cell by cell and run through the kit's DRC (full rules less density). Every candidate whose d is at or
above the PCell minimum came out clean as long as its cell stays within 400 um. The three spirals of the block
are not all on that grid (Lp and Lc use d of 170 and 190 um, Lc five turns). They are judged in the block by
signoff's drc, which passes. The model gives them these figures (`kiemat.spiral.Spiral` at 2.44 GHz):

| spiral | L | R at 27 / 85 C | Q at 27 / 85 C | cell | d_deck |
|---|---|---|---|---|---|
| Le | 1.88 nH | 5.9 / 7.2 ohm | 4.8 / 4.0 | 204.5 um | 100.068 um |
| Lp | 5.66 nH | 10.0 / 12.2 ohm | 7.7 / 6.4 | 306.7 um | 170.078 um |
| Lc | 9.74 nH | 14.0 / 17.1 ohm | 7.9 / 6.7 | 346.9 um | 190.104 um |

Lp's Q of 6.4 at 85 C is under the Q of 10 that the plan's NF budget assumed, and it is the main reason the gain
has little margin.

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

`make returns` on a local build of 0d6d3e0 gives:

| return | drawn length | runs | R (extracted) | L | k to Le's | k to C1's | k to C_dec's | k to C2's |
|---|---|---|---|---|---|---|---|---|
| Le | 104.5 um | 8 | 2.48 ohm | 74.0 pH | 1 | 0.430 | 0.444 | 0.492 |
| C1 | 743.0 um | 30 | 26.2 ohm | 650 pH | 0.430 | 1 | 0.978 | 0.438 |
| C_dec | 621.0 um | 28 | 26.0 ohm | 593 pH | 0.444 | 0.978 | 1 | 0.449 |
| C2 | 455.5 um | 13 | 10.4 ohm | 439 pH | 0.492 | 0.438 | 0.449 | 1 |

Le's return by hand: 76.5 um of 4 um Metal3 along y (drawn pieces of 28.5 and 46 um, 3.5 um apart) by Ruehli's
formula, 0.2 nH/mm x 76.5 um x (ln(153/4.49) + 0.5) = 62.1 pH, and the 18 um piece along x, 9.3 pH, together
71.4 pH against 74.0 pH; the other 10.5 um are short pieces at the lead and the pin. Le is 1.88 nH, so its
return adds 4%. C1 and C_dec share most of their path, and their returns resonate with the capacitors near 2.7 GHz (C1, 5.4 pF with 650 pH) and 2.3 GHz (C_dec, 7.8 pF with
593 pH), so above the band both act as inductors. `tests/test_partial.py` holds the formulas against Ruehli's bar
formula and a numerical Neumann integral, and `tests/test_returns.py` a 198 um straight return against the hand
value (197.3 pH) and two returns that share a trunk.

**Spiral pairs.** k and M as the coupled bench printed them in the same run (typ_0), and the dipole formula evaluated
on the drawn turns (a short script, not committed):

| pair | k | M | M of two dipoles | ratio |
|---|---|---|---|---|
| Lp, Le | -0.0094 | -30.5 pH | -23.4 pH | 1.30 |
| Lp, Lc | -0.0150 | -111.8 pH | -80.9 pH | 1.38 |
| Le, Lc | -0.0068 | -29.1 pH | -23.1 pH | 1.26 |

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
above. That is no margin, but no instability either. Every value under 1 in the tables below lies between 2.8
and 9.8 GHz (runs of the sp bench that also write mu against frequency).

The sweep stops at 40 GHz because the netlists are lumped. At 40 GHz a tenth of the wavelength in the oxide
(eps_r 4.1) is 370 um, about the length of the bias and ground runs. The two longest returns (621 and 743 um)
reach a tenth of a wavelength near 20 GHz, so above 20 GHz the coupled figures are an estimate. Q1 and Q2 still
have gain above 40 GHz (fT 137 GHz at Q1's bias). The review of the first block found mu 0.96 on a probed die
near 40 to 77 GHz. No row judges that range. A copy of the sp deck swept to 80 GHz (`sp dec 90 0.1G 80G`, run
through `signoff sim` on the local build of 0d6d3e0, not committed) reads mu of 1.058 or more from 40 to 79 GHz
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

They are not enough over the package range. Made by `signoff run signoff/lna.toml` on a local build of 0d6d3e0
(`build/signoff/lna/spec/values.csv`), the least mu at each lead combination:

| lvss, lvcc | mu_min typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 | coupled_mu_min typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0, 0 (probed die) | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| 0, 0.5 nH | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 |
| 0, 1 nH | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9510 | 1.0001 | 0.9573 | 1.0001 | 1.0001 | 1.0001 | 0.7131 | 1.0001 |
| 0.2 nH, 0 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9972 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9984 | 1.0001 |
| 0.2 nH, 0.5 nH | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9973 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9988 | 1.0001 |
| 0.2 nH, 1 nH (nominal) | 1.0001 | 1.0001 | 1.0001 | 1.0001 | 0.9773 | 1.0001 | 0.9777 | 1.0001 | 1.0001 | 1.0001 | 0.7364 | 1.0001 |
| 0.5 nH, 0 | 0.9783 | 0.9842 | 0.9865 | 0.9938 | 0.9702 | 0.9753 | 0.9834 | 0.9887 | 0.9911 | 0.9977 | 0.9749 | 0.9801 |
| 0.5 nH, 0.5 nH | 0.9837 | 0.9884 | 0.9903 | 0.9966 | 0.9778 | 0.9814 | 0.9870 | 0.9918 | 0.9940 | 1.0000 | 0.9791 | 0.9841 |
| 0.5 nH, 1 nH (bonded, worst leads) | 0.9859 | 0.9911 | 0.9925 | 0.9993 | 0.9807 | 0.9846 | 0.9899 | 0.9946 | 0.9969 | 1.0001 | 0.7590 | 0.9869 |

Two mechanisms show. The 0.5 nH VSS lead takes mu under 1 at every corner between 5 and 9.8 GHz, ; the grounds of
Le, C1, C2 and C_dec all ride on that lead. The 1 nH VCC lead takes it under 1 near 2.8 to
3.1 GHz, at fast_0 on the extracted netlist and at typ_0 and fast_0 with the coupling. There the coupling of Lc to
Lp (k -0.015, M -112 pH) is the cause: at fast_0 with lvss 0 and lvcc 1 nH, the coupled run reads 0.713, 0.985
without the spirals' K lines, and 0.700 with the spirals' K lines but without the return inductors (the run's
deck with those lines taken out, through `kiemat.ngspice`).

A probed die is therefore not the safe case. With the ground lead at 0 the block is stable only while the supply
also comes in through a low inductance. A probe needle or a long supply bond of 1 nH at fast_0 gives the lowest
mu of the whole range (0.951, and 0.713 with the coupling), and the probed die with 0 nH at both leads detunes
the input match (S11 up to -7.3 dB at slow_85, table below). Both rows stand in `signoff/pending`.

## Schematic figures

Made by `python -m kiemat.ngspice benches/BENCH.sp --include models/inductor2.lib --corner CORNER` on the
committed `cells/lna.spice` (the VCE row with `--vdd 1.65`), before layout. These are pre-layout figures. The
signed-off ones come from `signoff run` on the extracted netlist and are listed under "Sign-off figures". The NF
row was run again with the noisy spiral loss. The schematic alone misses it at every 85 C corner.

| figure | limit | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|
| idd_ma | 2.0 max | 1.50 | 1.56 | 1.31 | 1.34 | 1.68 | 1.78 |
| vce_max_v at 1.65 V | 1.4 max | 1.16 | 1.09 | 1.17 | 1.11 | 1.16 | 1.08 |
| s21_min_db | 12 min | 13.9 | 12.1 | 14.4 | 12.3 | 12.7 | 11.1 |
| s11_max_db | -10 max | -14.7 | -15.7 | -11.7 | -11.6 | -14.4 | -18.7 |
| s22_max_db | -10 max (stretch) | -4.8 | -5.5 | -8.2 | -9.5 | -2.9 | -3.3 |
| nf_db | 3.0 max | 2.11 | 3.19 | 2.24 | 3.35 | 2.10 | 3.20 |
| k_min (printed, no row) | | 1.20 | 1.26 | 1.26 | 1.27 | 1.12 | 1.22 |
| mos_vmax_v | | 0.52 | 0.52 | 0.55 | 0.55 | 0.49 | 0.50 |

## Sign-off figures

Made by `signoff run signoff/lna.toml` on a local build of 0d6d3e0 (`build/signoff/lna/spec/values.csv`), on the
project's own RC extraction at the nominal package (0.2 nH VSS lead, 1 nH VCC lead). DRC, LVS and pex pass. The
rows below that fail and the fault entries that they disarm stand in `signoff/pending`. The binding rows and the
supply and VCE rows read the same as in the clean-clone run of 4168a55.

| row | limit | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|
| nf_db | 3.0 max | 4.84 | 6.29 | 4.88 | 6.38 | 4.94 | 6.36 |
| s21_min_db | 12 min | 12.33 | 9.80 | 12.15 | 9.38 | 11.17 | 9.06 |
| s11_max_db | -10 max | -16.8 | -13.6 | -10.9 | -9.6 | -13.9 | -14.0 |
| idd_ma | 2.0 max | 1.51 | 1.59 | 1.33 | 1.36 | 1.70 | 1.81 |
| vce_max_v at 1.65 V | 1.4 max | 1.15 | 1.09 | 1.16 | 1.11 | 1.15 | 1.07 |
| s22_max_db (stretch) | -10 max | -6.9 | -9.2 | -11.2 | -15.9 | -3.1 | -4.3 |
| coupled_nf_db (own row) | 3.0 max | 4.73 | 6.19 | 4.78 | 6.29 | 4.81 | 6.25 |
| coupled_s21_min_db (own row) | 12 min | 11.94 | 9.57 | 12.19 | 9.41 | 10.37 | 8.54 |
| coupled_s11_max_db (own row) | -10 max | -19.0 | -16.9 | -13.8 | -11.5 | -10.3 | -11.8 |
| coupled_s22_max_db (own stretch row) | -10 max | -4.7 | -7.2 | -9.3 | -15.5 | -2.1 | -3.4 |

The mu rows are under "Package and stability". The core area is 326,004 um2 (limit 350,000 um2). The gain spread
over 30 mismatch samples at typ_0 is 0.55 dB, over the 0.5 dB stretch limit. The IIP3 stretch row has no bench
yet. The binding rows that fail are NF at every corner (worst 6.38 dB at slow_85, 3.38 dB over), S21 at four
corners (worst 9.06 dB at fast_85) and S11 at slow_85 (-9.64 dB). With the coupling and the return inductance NF
drops by 0.1 dB, S21 falls 0.4 to 0.8 dB at typ_0, fast_0 and fast_85, and S11 meets its row at every corner
(worst -10.3 dB at fast_0). The supply current (1.81 mA at fast_85, 0.19 mA under the row) and the largest VCE
(1.16 V at slow_0) meet their rows.

The binding rows at the two ends of the package range, made by `signoff sim signoff/lna.toml BENCH --at
lvss=0,0.5n --at lvcc=0,1n` on the same build (`build/signoff/lna.sim.BENCH/spec/values.csv`):

| row | leads (VSS, VCC) | typ_0 | typ_85 | slow_0 | slow_85 | fast_0 | fast_85 |
|---|---|---|---|---|---|---|---|
| nf_db | 0, 0 (probed die) | 4.90 | 6.36 | 4.92 | 6.43 | 5.01 | 6.44 |
| nf_db | 0.5 nH, 1 nH | 4.80 | 6.25 | 4.84 | 6.33 | 4.90 | 6.33 |
| s21_min_db | 0, 0 | 11.41 | 9.08 | 11.18 | 8.67 | 10.74 | 8.67 |
| s21_min_db | 0.5 nH, 1 nH | 11.87 | 9.43 | 11.79 | 9.11 | 10.67 | 8.64 |
| s11_max_db | 0, 0 | -10.4 | -8.7 | -8.4 | -7.3 | -14.6 | -10.9 |
| s11_max_db | 0.5 nH, 1 nH | -15.0 | -13.0 | -10.3 | -9.5 | -16.9 | -15.4 |
| coupled_nf_db | 0, 0 | 4.79 | 6.26 | 4.83 | 6.34 | 4.89 | 6.33 |
| coupled_nf_db | 0.5 nH, 1 nH | 4.71 | 6.17 | 4.76 | 6.26 | 4.80 | 6.23 |
| coupled_s21_min_db | 0, 0 | 11.48 | 9.10 | 11.49 | 8.84 | 10.47 | 8.45 |
| coupled_s21_min_db | 0.5 nH, 1 nH | 11.49 | 9.20 | 11.81 | 9.11 | 9.91 | 8.14 |
| coupled_s11_max_db | 0, 0 | -13.9 | -10.4 | -10.0 | -8.4 | -15.4 | -12.1 |
| coupled_s11_max_db | 0.5 nH, 1 nH | -21.4 | -16.8 | -12.6 | -11.1 | -12.1 | -13.1 |

The same runs at the two mixed ends: with 0 nH VSS and 1 nH VCC the coupled S11 reaches -9.2 dB at fast_0, and
with 0.5 nH VSS and no VCC lead the coupled S21 falls to 7.61 dB at fast_85. The input match was centred with the
supply lead in place. On the extracted netlist with 0 nH VSS, taking the 1 nH VCC lead away raises S11 by 2.1 to
8.2 dB at five corners and lowers it by 2.3 dB at fast_0.

The capacitance-only extraction with noiseless spirals read NF 1.20 to 2.25 dB, S21 12.43 dB and S11 -11.65 dB
at worst. Two changes made the figures honest, and the NF study below, run on the same extracted netlist with
`python -m kiemat.ngspice` and chosen wiring resistors set to 1 uohm, splits their shares. It ran on a local
build of 4168a55, whose extracted netlist gives the same sign-off figures as the clean clone:

| extracted netlist | nf_db typ_0 | nf_db slow_85 | s21_min_db slow_85 | s11_max_db slow_85 |
|---|---|---|---|---|
| all wiring R shorted (noisy spirals only) | 2.14 | 3.41 | 12.44 | -11.66 |
| vb1 and VSS wiring shorted | 2.42 | 3.81 | 10.91 | -10.50 |
| VSS wiring shorted | 4.05 | 5.61 | 8.63 | -9.33 |
| vb1 wiring shorted | 3.73 | 5.24 | 11.71 | -9.34 |
| as extracted | 4.84 | 6.38 | 9.38 | -9.64 |

The noisy spiral loss alone takes NF over 3.0 dB at 85 C, as the schematic runs show. The 22.8 ohm between Lp's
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
