# Area search

The search sizes the whole LNA with the amplifier engine (`kiemat/amplifier.py`) and optuna's TPE sampler
(`kiemat/area.py`). It looks for the least summed area of the three spiral cells whose engine figures meet the
binding rows at all six corners with a design margin, and whose placed core stays within the core_area row.

## Engine

The engine is a nodal analysis of the signal path at one frequency. Q1 and Q2 are hybrid-pi models with rb and
re as elements, Cpi and gpi at the internal junction, Cmu from the internal base to the collector, gm at the
internal junction and Ccs from the collector to ground. Their noise is 2qIB across the junction, 2qIC from
collector to internal emitter and the thermal noise of rb and re. Every spiral is the pi model of
`models/inductor2.lib`, and every passive element with a real part carries its thermal noise 4kT Re(Y). VCC,
VSS and the bias nodes behind C1 and C2 are AC ground, as in the benches with no package leads. NF comes from a
50 ohm source at 290 K into a noiseless 50 ohm load, as the noise bench measures it, and S from the nodal matrix
with both ports terminated in 50 ohm.

The noise of rbp, which ngspice 45's VBIC puts across re (design document, rbp noise in ngspice's VBIC), is
added there too, with the card's rbp at the emitter count, so that the engine reads NF as the rows are judged.

The engine was held against ngspice on the first cut (`python -m kiemat confirm`, the schematic's own bias from
an op run, element values of the MIM and rppd from a small run at the corner, on 53b993c with the rbp term in
the working tree). Without the rbp term it read 0.02 to 0.10 dB under ngspice, and with it 0.02 to 0.03 dB over.

| corner | NF engine | NF ngspice | S21 engine | S21 ngspice | S11 max engine | S11 max ngspice | S22 max engine | S22 max ngspice |
|---|---|---|---|---|---|---|---|---|
| typ_0 | 1.72 | 1.69 | 14.42 | 14.35 | -8.30 | -8.63 | -1.62 | -1.73 |
| typ_85 | 2.61 | 2.58 | 12.99 | 12.91 | -10.78 | -11.18 | -2.02 | -2.13 |
| slow_0 | 1.85 | 1.82 | 15.48 | 15.34 | -9.31 | -9.63 | -2.59 | -2.80 |
| slow_85 | 2.77 | 2.74 | 13.75 | 13.60 | -10.68 | -10.88 | -3.23 | -3.45 |
| fast_0 | 1.71 | 1.69 | 12.68 | 12.66 | -6.09 | -6.27 | -1.01 | -1.06 |
| fast_85 | 2.62 | 2.59 | 11.51 | 11.48 | -7.79 | -8.01 | -1.25 | -1.31 |

All figures in dB, S21 the least and S11 and S22 the greatest from 2.40 to 2.48 GHz.

## Search

Each trial picks:

| variable | range |
|---|---|
| Lp, Le, Lc | a row of `cells/spirals.csv`: L (3 to 15, 0.3 to 2.5 and 4 to 15 nH, log scale), w (4 to 12 um) and s (2.1 or 3.0 um) are picked, and the row of nearest L with that w and s is taken |
| Cs, Cex, C1, Cout | square cap_cmim, sides 7 to 75, 7 to 40, 40 to 75 and 7 to 40 um |
| R_L, R_b2 | rppd 1 um wide, 4 to 80 and 1 to 20 um long |
| Q1 | Nx of 6, 8 or 10, one or two instances |
| Ic | Q1's collector current at typ_0, 0.9 to 1.6 mA |

The cascode bias (C2, R_b, R_cas) keeps the first cut's values. The device data come from
`python -m kiemat.area devices`: Q1 at each emitter count and Q2 at Nx = 10, characterised by ngspice .op at 13
currents from 0.35 to 2.0 mA and every corner, and interpolated in log Ic. The bias comes from `design/bias.toml` (`python -m kiemat.area bias`): an ngspice op of the first cut at
every corner with Q1's emitter count (6, 8 or 10), one or two instances, and design currents of 0.8 to 1.8 mA,
R_ref scaled with the emitters and the current as the search's schematic scales it. The search interpolates
Q1's current and the supply current between those points. The VCEs and Ccs per emitter are read at Nx = 10, one
instance and 1.4 mA. The MIM and rppd values of each corner come from an area-and-edge and a sheet-and-end fit
of a small ngspice run.

The objective is the summed area of the three spiral cells. The constraints are the binding rows less a design
margin, at the worst corner of each:

| row | limit | search target |
|---|---|---|
| nf_db | 3.0 dB | 2.7 dB |
| s21_min_db | 12 dB | 13 dB |
| s11_max_db | -10 dB | -12 dB |
| idd_ma | 2.0 mA | 2.0 mA |
| core_area | 350000 um2 | 350000 um2 from the placement model |

The placement model (`kiemat/placement.py`) places the IND markers as `layout/lna.py` does on the RF floor plan. Lp
is placed at the origin and Le beside it past an 80 um channel, which holds Q1, Cex, Cs, C1 and the RF straps. Lc
goes across the top at its lowest spot that keeps 20 um from both markers, and of the spots with the least box we
take the one furthest from Lp. The core box is the union of the three markers, because nothing of the block reaches
past them. For the committed floor plan (a build of c49e010) the model gives 611.14 x 551.36 um, the drawn block to
within 0.01 um.

The run recorded under First run used the first cut's placement model, with a 25.71 um channel between Lp and Le
that has no room for C1 and the straps. The search was not run again with the floor plan's model.

The sampler runs with seed 1 for 3000 trials and takes the constraints as optuna's constrained TPE. A progress
line is printed every 50 trials. The ten trials that miss the targets least are then polished by Nelder-Mead
(400 steps each) over the continuous values, with their spirals and Q1 kept, towards the targets and a little
inside them. `make size` runs the device grid, the search and the polish.

## First run

`make size` with the code of this commit (seed 1, 3000 trials, on 96553d0 with the bias table in the working
tree): the sampler took 396 s of CPU on one core and found no trial that meets every target, and none of the ten
polished trials does either. The whole run took about 13 minutes with four ngspice workers for the
confirmation. One engine trial (six corners, NF at 2.44 GHz and S at 9 band points) takes 23 ms, and the
ngspice confirmation of one point (op, sp and noise benches at six corners, the sp bench with its 0.1 to 40 GHz
sweep as well) took 6.4 s, about 280 times as long. Since no trial was feasible, there is no trial count at
which the best area stopped improving.

The polished trial that misses least, from trial 2960, has 226706 um2 of spiral cells (12% under the first cut's
256196 um2) and a placed core of 299490 um2 in the first cut's placement model. The floor plan's model places the
same three cells in 570.1 x 556.5 um (317272 um2, from `placement.core` on their boxes alone).
It takes Lp w 6, s 3.0, d 130 um, 4 turns; Le w 12,
s 3.0, d 120 um, 2 turns; Lc w 8, s 3.0, d 140 um, 6 turns; Cs 30.5, Cex 19.7, C1 75 and Cout 19.9 um square;
R_L 49.4 um and R_b2 1.3 um long; two Q1 instances of Nx = 8 at a design current of 1.51 mA. NF is where it
stops:

| figure, worst corner | search target | engine | ngspice (schematic, no package leads) |
|---|---|---|---|
| NF, slow_85 | 2.7 dB | 2.81 dB | 2.75 dB |
| least S21, slow_85 | 13 dB | 13.00 dB | 13.25 dB |
| greatest S11, fast_0 | -12 dB | -12.00 dB | -11.72 dB |
| Idd, fast_85 | 2.0 mA | 2.00 mA | 2.22 mA |

All ten polished trials meet the NF, S21 and S11 rows on the schematic in ngspice (NF 2.74 to 2.81 dB, S21
13.15 dB or more, S11 -11.67 dB or less) and all fail the idd_ma row (2.16 to 2.23 mA). Their Le is wider and
has fewer turns than the first cut's, and the bias table was made with the first cut's Le, so Q1 meets less
emitter resistance in ngspice and draws more than the table holds. The search's NF target of 2.7 dB at slow_85
is out of reach of every trial of this run. These figures have no wiring, coupling or returns, which the first
cut showed to cost 2.2 to 3.7 dB of NF.

The confirmation ran the ten polished trials and every 25th trial of the sampler, 130 in all, at six corners:

| figure | largest miss, any corner | largest miss, worst corner |
|---|---|---|
| NF | 0.09 dB | 0.09 dB |
| least S21 | 0.48 dB | 0.48 dB |
| greatest S11 | 3.57 dB (1.53 dB where ngspice reads -20 dB or more) | 0.70 dB |
| Idd | 0.23 mA | 0.23 mA |

NF and S21 stay inside the issue's 0.3 dB and 1 dB, and so does S11 at the worst corner. S11 at a shallow
corner still misses by up to 1.53 dB, and the supply current by 0.23 mA. An earlier run of the same search with
the bias scaled from the first cut alone missed by 2.49 dB and 0.19 mA. The next mending of the engine is Le's
DC resistance in the bias table (design review A2), and the sized design stays the first cut until it is done.

## Two-port and Shaeffer routes

The paper's case for the two-port route is that its three-element input match (Cs, Lp and Cex) can use a
smaller base inductor than Shaeffer's series Lb. The sizing report (`doc/report.md`, made by
`python -m kiemat report` on 71fb058) sizes both routes on the same device data (npn13G2 Nx = 10 at 1.27 mA,
typ_0) and realises each inductor with the table's spiral of highest Q within 3%. The search's polished trial
that misses least (First run) is set beside them. It uses its own device (two Nx = 8 instances at 1.51 mA), so it shows what
the match allows when Cex is free, not the same device.

| | two-port route (engine optimum) | Shaeffer route (at its bound, Nx = 10) | area search (polished from trial 2960) |
|---|---|---|---|
| base inductor | Lp 10.05 nH to ground, spiral_w8u_s3u_d200u_n5, 364.1 um | Lb 11.01 nH in series, spiral_w8u_s2u1_d210u_n5, 366.9 um | Lp 4.02 nH to ground, spiral_w6u_s3u_d130u_n4, 256.1 um |
| Le | 0.925 nH, 234.0 um | 0.370 nH, 226.0 um | 0.93 nH, 234.0 um |
| Cex | 0.095 pF | 0.316 pF | 0.586 pF |
| input spiral cells | 0.1873 mm2 | 0.1857 mm2 | 0.1204 mm2 |

At its own optimum the two-port route asks for as large a base inductor as Shaeffer's, because with Cex at
0.095 pF the optimum source conductance is small (Gopt 1.10 mS) and the shunt Lp tunes a node near 900 ohm. A
larger Cex pulls Yopt and the input admittance down in impedance, and the search, which trades Fmin against area
and the match at six corners, takes 0.59 pF and a 4.0 nH Lp. Its input spiral cells are then 35% under the
Shaeffer route's, although that trial does not meet every target. So the claim holds on SG13G2 only with Cex chosen for area rather than for the least Fmin.
