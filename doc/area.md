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

The engine was held against ngspice on the first cut (`python -m kiemat.confirm`, the schematic's own bias from
an op run, element values of the MIM and rppd from a small run at the corner, on 3800e92 with the engine in the
working tree). It reads 0.02 to 0.10 dB under ngspice on NF, which is about the rbp term that ngspice 45's VBIC
puts across the emitter resistance (design document, rbp noise in ngspice's VBIC).

| corner | NF engine | NF ngspice | S21 engine | S21 ngspice | S11 max engine | S11 max ngspice | S22 max engine | S22 max ngspice |
|---|---|---|---|---|---|---|---|---|
| typ_0 | 1.64 | 1.69 | 14.42 | 14.35 | -8.30 | -8.63 | -1.62 | -1.73 |
| typ_85 | 2.54 | 2.58 | 12.99 | 12.91 | -10.78 | -11.18 | -2.02 | -2.13 |
| slow_0 | 1.72 | 1.82 | 15.48 | 15.34 | -9.31 | -9.63 | -2.59 | -2.80 |
| slow_85 | 2.65 | 2.74 | 13.75 | 13.60 | -10.68 | -10.88 | -3.23 | -3.45 |
| fast_0 | 1.67 | 1.69 | 12.68 | 12.66 | -6.09 | -6.27 | -1.01 | -1.06 |
| fast_85 | 2.58 | 2.59 | 11.51 | 11.48 | -7.79 | -8.01 | -1.25 | -1.31 |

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
currents from 0.35 to 2.0 mA and every corner, and interpolated in log Ic. The bias at the other corners follows
`design/bias.toml`, made from the first cut's operating point: Q1's current scales with the corner's ratio to
typ_0, the rest of the supply current is added as it is, and Ccs is taken per emitter. The MIM and rppd values
of each corner come from an area-and-edge and a sheet-and-end fit of a small ngspice run.

The objective is the summed area of the three spiral cells. The constraints are the binding rows less a design
margin, at the worst corner of each:

| row | limit | search target |
|---|---|---|
| nf_db | 3.0 dB | 2.7 dB |
| s21_min_db | 12 dB | 13 dB |
| s11_max_db | -10 dB | -12 dB |
| idd_ma | 2.0 mA | 2.0 mA |
| core_area | 350000 um2 | 350000 um2 from the placement model |

The placement model (`kiemat/placement.py`) places the IND markers as `layout/lna.py` does: Lp at the origin, Le
beside it past a 25.7 um channel, and Lc across the top at its lowest spot that keeps 20 um from both markers.
On the first cut it gives 540.8 x 603.9 um against the drawn 537.3 x 606.7 um (0.2% in area).

The sampler runs with seed 1 for 3000 trials and takes the constraints as optuna's constrained TPE. A progress
line is printed every 50 trials. The ten trials that miss the targets least are then polished by Nelder-Mead
(400 steps each) over the continuous values, with their spirals and Q1 kept, towards the targets and a little
inside them. `make size` runs the device grid, the search and the polish.

## First run

`make size` on 3800e92 with the search in the working tree: 3000 trials in 376 s of CPU on one core, no trial
met every target, and five of the ten polished trials did. The whole run took 7 min 40 s. One trial of the engine
(six corners, NF at 2.44 GHz and S at 9 band points) takes 23 ms. The ngspice confirmation of the same point
(op, sp and noise benches at six corners, the sp bench with its 0.1 to 40 GHz sweep as well) took 6.4 s, about
280 times as long. The sampler found no feasible trial, so there is no trial count at which its best area stopped improving.

| polished from trial | spiral cells | core (model) | worst NF | worst S21 | worst S11 | worst Idd |
|---|---|---|---|---|---|---|
| 2519 | 245341 um2 | 307411 um2 | 2.67 dB slow_85 | 13.03 dB slow_85 | -12.03 dB fast_0 | 2.00 mA fast_85 |

That trial takes Lp w 6, s 3.0, d 210 um, 3 turns; Le w 8, s 2.1, d 120 um, 2 turns; Lc w 6, s 3.0, d 150 um,
6 turns; Cs 29.9, Cex 19.5, C1 75 and Cout 19.2 um square; R_L 70.2 um and R_b2 1.0 um long; two Q1 instances
of Nx = 8 at 1.43 mA. Its spiral cells are 4% under the first cut's 256196 um2. A schematic of it (the first
cut's netlist with these values, R_ref scaled with the emitter count and the current) was run with the benches
at every corner, no package leads:

| corner | NF search | NF ngspice | S21 search | S21 ngspice | S11 search | S11 ngspice | Idd search | Idd ngspice |
|---|---|---|---|---|---|---|---|---|
| typ_0 | 1.59 | 1.64 | 16.60 | 16.70 | -13.78 | -14.00 | 1.66 | 1.69 |
| typ_85 | 2.49 | 2.52 | 14.87 | 15.00 | -14.71 | -15.19 | 1.74 | 1.76 |
| slow_0 | 1.72 | 1.82 | 14.91 | 14.94 | -13.30 | -13.66 | 1.44 | 1.44 |
| slow_85 | 2.67 | 2.76 | 13.03 | 13.07 | -12.55 | -12.82 | 1.48 | 1.46 |
| fast_0 | 1.53 | 1.54 | 18.28 | 18.42 | -12.03 | -11.90 | 1.88 | 1.95 |
| fast_85 | 2.40 | 2.39 | 16.62 | 16.81 | -14.63 | -14.61 | 2.00 | 2.08 |

The engine holds within 0.10 dB on NF, 0.2 dB on S21 and 0.5 dB on S11, inside the issue's 0.3 dB and 1 dB. The
bias model does not: the supply current reads 0.08 mA low at fast_85, so this trial fails the idd_ma row in
ngspice. The schematic generator and the layout draw one Q1 instance only, so the trial can't be laid out yet.
The review of the plan (design review table, A1 to A7) names these and the other open points, and the sized
design is still the first cut.
