Design review table
===================

The plan was reviewed before design work began (first review, findings R1 to R10) and read again later
(second review, cases S1 to S3). The landed block (B rows), the area-search plan (A rows) and the floor-plan
change (F, C8, C9 and D rows) were reviewed after that. The table says what the project does about each finding,
and which test or run holds it. A finding whose part is not built yet, or whose row is missed, names that part or
row as open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The deviation f_d compared Yopt with Yin instead of its conjugate, so its least point ran to the
       edge of the grid (Cex = 0).
     - high
     - The noise engine (``kiemat/noise.py``) sweeps f_d = (Gin - Gopt)^2 + (Bin + Bopt)^2, the source being
       the conjugate of Yin, on an 81 x 81 grid with Cex 0 to 2 pF and Le 0 to 2 nH, refines the least point,
       and fails on a least point at the grid edge. On the paper's transistor the optimum lies inside the grid
       (Cex 0.148 pF, Le 1.035 nH), Bin Bopt < 0, and F with the source at conj(Yin) equals Fmin (the sizing
       engine document, Engine). ``make check-invariants`` holds the engine's Fmin and Yopt to noise
       parameters fitted to ngspice at all six corners (within 0.03 dB and 2.7% on 6800d06).
     - ``tests/test_noise.py`` (optimum inside the grid, conjugate match, the same-sign source missing, a
       least point on the edge failing); ``make check-invariants`` and the fault ``yopt_sign_swap``
   * - R2
     - The operating point lacks the overlap capacitances CBEO and CBCO, so Bin missed by 20 to 26%.
     - high
     - ``python -m kiemat devices`` finds the npn13G2's small-signal data at each corner and adds CBEO and
       CBCO from the card with its Nx scaling. At typ_0 its Cpi + Cmu is 57.81 fF against 57.87 fF from a
       100 MHz .ac of the same device. The admittance invariant of ``make check-invariants`` holds the
       engine's Gin and Bin to the ngspice .ac within 10% at the sized Cex and at 0.1 pF, at all six corners
       (worst 9.4%, slow_85), and the forms without Cbc must miss the 0.1 pF stage (33 to 39%).
     - ``tests/test_devices.py`` (capacitance against the .ac); ``make check-invariants`` and the fault
       ``engine_drop_cbc``
   * - R3
     - The area search saw NF and S11 only and shrank Lc until S21 failed.
     - high
     - The area search (``make size``, ``kiemat/area.py``) sizes the whole amplifier with the amplifier
       engine (``kiemat/amplifier.py``: Q1, Q2, the Lc tank, Cout and the 50 ohm load) and holds S21 at all
       six corners with a 13 dB target, 1 dB over the row (the area search document). Its recorded run found
       no trial that meets every target, so the committed sizing is a hand retune, which meets S21 at all six
       corners on the extraction (least 12.62 dB, slow_85).
     - ``tests/test_area.py`` (each target just inside and just past); sp bench at six corners; open:
       ``kiemat:area_search``
   * - R4
     - The MIM corners move the input resonance by about 5%, so a match centred at typical fails at fast
       (low edge) and slow (high edge).
     - high
     - The first cut is sized at all six corners and the match is centred between fast and slow.
     - sp bench at six corners in ``signoff run``
   * - R5
     - A source at instance temp=16.85 reads 317 K in ngspice, so NF read 0.39 dB low.
     - high
     - The noise bench uses a noiseless source resistor and NF = 10 log10(1 + v_in^2 / (4 k 290 Rs)).
     - ``tests/test_benches.py``: noiseless load reads 0.00 dB at 0 and 85 C; noise bench against
       ``.sp donoise``
   * - R6
     - Lp's series loss is the largest NF term, and summed spiral boxes hid the gaps of the placement.
     - high
     - Lp's loss is modelled with skin effect, current crowding and the metal's temperature coefficient
       (see S3), which makes a narrow trace better, not a wide one. The core area row is the bounding box
       of the drawn block.
     - ``tests/test_spiral.py``; core_area row in ``signoff run``
   * - R7
     - Halving Q1's emitters may keep S21 above 12 dB, and the current row has no lower bound.
     - medium
     - Two fault entries (``spec:s21_min_db`` and ``spec:nf_db``); both catch it (9.66 dB and 3.13 dB at
       slow_85).
     - [[fault]] entries in ``signoff/lna.toml``
   * - R8
     - A spiral changed in the layout only can't be caught by S11, because signoff then refuses the
       extraction.
     - medium
     - Two entries: the layout-only change against ``lvs`` (caught), and Le doubled in the sized design
       against ``spec:s11_max_db``. With the match retuned on the extracted layout the second survives
       (worst S11 -10.99 dB) and is a listed miss, so a third entry holds the same patch against
       ``spec:s21_min_db`` (8.76 dB).
     - [[fault]] entries in ``signoff/lna.toml``
   * - R9
     - M2's drain sat at VCAS, above a thin-oxide rating, and signoff does not check device voltages.
     - low
     - A diode-connected npn13G2 (Q5) sits between VCAS and M2's drain, and the op bench prints
       ``mos_vmax_v``, which the design document holds against the rating.
     - op bench; design document, bias section
   * - R10
     - The own TopMetal2 wide-spacing rule on the whole GDS flags every usable spiral.
     - medium
     - The rule will be measured on the regions the kit applies it to, outside the IND marker.
     - not built yet (``kiemat:rules``)

Second review
-------------

Each case was run on the schematic first (one block, the six corners of the specification) before it was
entered here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - The spirals sit 20 um apart but the extraction writes them without mutual inductance. On the first
       placement the filament model gives k of -0.007 to -0.015, and with those couplings the worst S11 of the
       schematic moves from -13.2 to -8.1 dB (fast_0), past the -10 dB row, while every uncoupled row passes.
     - high
     - ``kiemat/coupling.py`` computes M between the placed spirals from the GDS. signoff's netlist can't hold
       the coupling (its pex check refuses L and K), so the coupled bench, a bench ``command`` that signoff runs at
       each corner, adds the K lines (and the return inductance, B3) to signoff's netlist and runs the sp and noise
       benches; rows of our own judge its figures at the specification's limits. The match was retuned with the
       coupling in the loop on the schematic. On the RC extraction the coupled S11 meets its row at every corner
       (worst -10.3 dB at fast_0) and the coupled S21 and NF fail with the uncoupled rows. The IND markers keep
       one spacing rule, 20 um, which fits the area row. A planted doubling of M is caught (coupled S11 -8.16 dB).
     - ``tests/test_coupling.py``, ``tests/test_coupled.py``; rows coupled_* and fault mutual_doubled in
       ``signoff/lna.toml``
   * - S2
     - The stability factor was printed with ideal supplies, to 20 GHz only and with no limit, and VCC had no
       on-chip decoupling. With a 1 nH supply lead and 0.2 nH in the ground the schematic reached K = -0.64
       near 34 GHz, and the lead detuned the tank.
     - high
     - A damped C_dec from VCC to VSS, a base stopper at Q2 and a damping resistor across Lc. The RF benches
       carry the package leads, and the K and abs(Delta) rows gave way to mu rows over the package range (B3).
     - rows mu_min and coupled_mu_min in ``signoff/lna.toml``; sp bench
   * - S3
     - The spiral loss had no temperature term and no width-dependent current crowding, so wide traces looked
       better than they are and NF passed on too high a Q.
     - medium
     - Both copies of the spiral model carry the metal's temperature coefficient (22% more R at 85 C). The
       field solve of six spirals with pypeec (design document, Spiral model) showed the first model's loss
       and L too high, so L is now a sum over the turns' rings and the loss a two-sided skin term plus a
       crowding term fitted to the solver, within 6% in R and 4% in L of it.
     - ``tests/test_spiral.py``, ``tests/test_field.py``; ``kiemat:spiral_shunt`` and ``kiemat:spiral_range``
       in ``signoff/pending``

Review of the first landed block
--------------------------------

The findings that the work so far answers. B4 to B7 belong to the parts that come next (the repairs to our own
checks, the field solver and the area search) and stand in ``signoff/pending`` through those parts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - The spiral's series R was an expression of temper, which ngspice 45 turns into a noiseless behavioural
       source, so the spirals added no noise to the NF row.
     - high
     - Both copies of the model write the series R as plain resistors with tc1 (TopMetal2 turns and TopMetal1
       underpass). With the loss noisy the schematic reads NF 3.19 to 3.35 dB at the 85 C corners, over the
       3.0 dB row, which stands in ``signoff/pending``. The block was not resized.
     - noise test at 4kT Re(Z) in ``tests/test_spiral.py``; temper scan in ``tests/test_temper.py``
   * - B2
     - The extraction held wiring C only, while the ground returns and bias runs are 2 to 4 um wide and
       hundreds of um long.
     - high
     - kpex runs in mode RC, and kiemat.pex keeps the resistor network with each metal's tc1. signoff's pex
       check passes on it. The returns measure 2.48 ohm (Le), 26.2 ohm (C1), 26.0 ohm (C_dec) and 10.4 ohm (C2)
       to the VSS pin, and Lp's foot reaches C1 through 22.8 ohm, checked by hand from the drawn path (22.2 ohm).
       NF, S21, S11 and K then fail and stand in ``signoff/pending``. Inductance is not extracted.
     - ``tests/test_pex.py``, ``tests/test_returns.py``; ``make returns``
   * - B3
     - A 0.5 nH VSS lead gave K 0.62 near 18 GHz at fast_0, and a probed die mu 0.96 near 40 to 77 GHz. K tends
       to 1 where the block is nearly lossless, so a K row passing by 4e-4 showed no margin.
     - high
     - The design document states the package range (VSS lead 0 to 0.5 nH, VCC lead 0 to 1 nH). Two rows hold
       mu at 1 or more from 0.1 to 40 GHz at every corner and at nine lead combinations, on the extracted netlist
       and in the coupled bench, which also carries the partial inductance of the four RF returns from their
       drawn paths. Both fail (least 0.951, and 0.713 with the coupling, at fast_0 with 0 nH VSS and 1 nH VCC)
       and stand in ``signoff/pending``; a probed die is not the safe case. The design document says why the
       sweep stops at 40 GHz and where mu sits at 1 only because the block is lossless.
     - rows mu_min and coupled_mu_min; ``tests/test_benches.py`` (mu against the closed form, at its limit),
       ``tests/test_partial.py``, ``tests/test_returns.py``

Review of the area-search plan
------------------------------

One reviewer read the specification, the architecture and the plan of the search (``doc/area.md``, Engine and
Search) and nothing else, while the first search was running. Numbers marked "rough model" are the reviewer's own
hybrid-pi sums, not ngspice. The recorded run of the search (``doc/area.md``, First run) shows A1 and A2 on
ngspice and in its choice. Only the rbp term of A4, the spiral variable of A5 and part of A2 are built. The rest stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A1
     - Stability is not a constraint, while R_L and R_b2 are free and a larger R_L buys gain. Rough model with
       a 0.5 nH VSS lead: R_L of 20.8 kohm gives mu 0.972 near 10.7 GHz and 2.08 kohm gives 1.01, and both meet
       every in-band target.
     - high
     - Add the package leads to the engine and hold mu from 0.1 to 40 GHz at the lead combinations of the mu
       rows, with a margin above 1 GHz, for trials that meet the in-band targets; add the mu bench to the
       ngspice confirmation.
     - ``kiemat:area_stability``
   * - A2
     - Idd follows the first cut's reference current and has no margin, while the least area sits on the
       2.0 mA target. With two Q1 instances of Nx = 8 the reference branch carries more current than the model
       holds: a run with that model read 2.00 mA at fast_85 in the search and 2.12 to 2.14 mA in ngspice.
     - high
     - Built in part: the search interpolates Q1's current and Idd from ngspice op runs of the first cut at each
       emitter count, instance count and design current (``design/bias.toml``). Le's DC resistance is not in the
       table yet, and the recorded run still reads 0.23 mA low against ngspice with a wide two-turn Le. No Idd
       margin is kept yet.
     - ``kiemat:area_bias``
   * - A3
     - Lp and Le sit 25.7 um apart, where the rough model gives k of about 0.034, and the returns add
       inductance. A design at -12 dB S11 ended at -9.8 dB with 0.09 nH of mutual and 0.2 nH of return, and
       S21 fell 1.1 dB, past the 1 dB margin.
     - medium
     - Put the spirals' mutual inductance from the placement model and an estimate of the returns in the
       engine, as the coupled bench does, and run the coupled bench on the best trials.
     - ``kiemat:area_coupling``
   * - A4
     - The 0.3 dB NF margin is mostly spent before layout: the engine reads up to 0.10 dB under ngspice at the
       slow corners, and 1 ohm of wiring in Lp's loop adds about 0.17 dB. The first cut lost 2.2 to 3.7 dB to
       its wiring after extraction.
     - medium
     - The rbp term is now in the engine, which reads 0.02 to 0.03 dB over ngspice on the first cut. The
       margin is still to be taken from the extracted block once the returns are wide and short.
     - ``kiemat:area_margin``
   * - A5
     - An index into the table sorted by L is no smooth variable: neighbouring rows jump in Q and area, so TPE
       learns little from it.
     - medium
     - Changed before the recorded run, after the index form had found no trial that met every target in
       2350 trials and was stopped: each spiral is chosen by a continuous L, a width and a space, and the row
       of nearest L with those is taken. The recorded run still found none, and a Nelder-Mead polish of the ten
       nearest trials was needed (``doc/area.md``).
     - ``tests/test_area.py``; ``kiemat:area_search``
   * - A6
     - The objective sums the spiral cells, and the core box places only the IND markers, with no room for a
       75 um C1 or two Q1 instances and no margin on the core_area row.
     - medium
     - Place the MIM, HBT and bias footprints in the placement model and keep a margin on core_area. The
       objective stays the summed spiral cells, which the issue asks for, with the placed box as a constraint.
     - ``kiemat:area_placement``
   * - A7
     - Ccs is scaled per emitter, while the card scales it as (Nx/4)^0.8, 10% low at Nx = 6; Q1's VCE and R_B
       are held while Nx and Ic change.
     - low
     - Characterise at the VCE that each corner and current imply, and read Ccs per emitter count.
     - ``kiemat:area_bias``

Review of the floor-plan change
-------------------------------

The floor-plan issue lists eight findings from the review of the honest block, numbered F1 to F8 here, and the
review of the floor-plan change (D1 to D5) read the plan of the change against the specification with its budgets
recomputed, without simulation. C8 and C9 are findings of the honest block that the change answers as well.
Both reviews are in "Design review of the plan" (sections "Review of the honest block" and "Review of the
floor-plan change"). The figures below are from the committed block: the sign-off sim run of op, sp, noise and
coupled, the paths bench, and the runs named in the design document.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The extracted block read NF 4.87 to 6.37 dB against 1.71 to 2.78 dB on the schematic, because the RF
       paths were 2 um maze routes with single top-via cuts (Lp's foot to C1 22.8 ohm, C1's return 26.2 ohm).
     - high
     - Every RF path is a planned strap on TopMetal1 and TopMetal2 with via arrays, and no RF path is
       maze-routed. Lp's foot reaches C1 through 0.065 to 0.071 ohm and C1 returns through 0.131 to
       0.166 ohm (0 to 85 C). The extracted block reads NF 1.80 to 2.90 dB.
     - path rows ``path_*`` through the paths bench; nf_db row; design document, Path resistances and
       Sign-off figures
   * - F2
     - Lowering the input path's resistance alone made the block unstable, because C1's return shared its
       path with C_dec's.
     - high
     - C1's bottom plate has its own TopMetal1 return down the VSS strap to the pin, kept apart from C_dec's,
       which runs down Lp's side of the gap to the trunk. Both are path rows and both are met. The mu rows
       still miss over the package range (least 0.889, and 0.843 with the coupling, at fast_0 with 0.5 nH VSS
       and 1 nH VCC), from the VSS lead (F6).
     - ``path_c1_return_ohm``, ``path_cdec_return_ohm``; open: ``lna:spec:mu_min``,
       ``lna:spec:coupled_mu_min``
   * - F3
     - The path budget rests on d(F - 1)/dR at slow_85, 0.070 per ohm at Lp's foot and 0.050 per ohm on
       C1's return on the first cut.
     - high
     - The rates were measured again on the damped retune with ``benches/sensitivity.py`` (1 ohm per path,
       slow_85 and fast_85): about 0.050 per ohm at Lp's foot and on C1's return at slow_85. The limits give
       0.0601 of F at slow_85 with every path at its limit, inside half the headroom (0.07194).
     - ``tests/test_sensitivity.py``, ``tests/test_paths.py``; design document, Path resistances
   * - F4
     - TopMetal2 is 11 mohm/sq, but a single TopVia2 cut is about 1.1 ohm, so a strap needs via arrays.
     - high
     - Every change of metal on an RF strap is an array across the strap. C1's pad lands on its plate through
       100 TopVia2 cuts (11 mohm). A hand check of Lp's foot to C1 on the GDS with the specification's values
       is within 1.6% of the extraction's metal and TopVia2 part at 85 C. The other 42 mohm of that path lie in
       kpex's model of the MIM plate and were not checked by hand.
     - ``path_lp_c1_ohm``; design document, Path resistances (hand check)
   * - F5
     - The first cut missed S21 at fast_85 even with no wiring (11.74 dB), and the earlier retune that met it
       placed at 0.388 mm2.
     - high
     - The review retune, with Cex and the snubber set on the extraction, meets S21 at all six corners on the
       extraction (least 12.62 dB at slow_85, 15.73 dB at fast_85) in a placed block of 336,960 um2 against
       the 350,000 um2 row.
     - s21_min_db and core_area rows; design document, Retune and Layout
   * - F6
     - The schematic alone was not unconditionally stable (mu 0.882), so damping is needed, with its NF cost
       stated.
     - high
     - See C8.
     - See C8.
   * - F7
     - k(Lp, Lc) of -0.016 as placed took mu to 0.359; Lc mirrored gives +0.016.
     - high
     - See C9.
     - See C9.
   * - F8
     - kiemat.pex wrote wiring resistors on MIM without tc1 and without a word.
     - medium
     - A wiring resistor on a layer in neither the tc1 table nor the list of layers without one fails the
       extraction and names the layer. GatPoly carries 3.1e-3 (SG13G2 Process Specification, 2.7, Rsil TC1),
       and MIM is listed as having none (2.13 gives none, and the coefficients of 2.12 are those of the
       capacitance).
     - ``tests/test_pex.py``; design document, Extraction
   * - C8
     - The schematic alone, with no wiring and no coupling, was not unconditionally stable over the package
       range: least mu 0.882 at fast_0 with 0.5 nH VSS and 1 nH VCC, 19 of 54 combinations under 1.
     - high
     - R_L was shortened from 21.6 to 8.5 um in the review retune, whose schematic has mu of 1 or more at
       all 54 combinations (``signoff sim --schematic``). The extraction showed a dip that the schematic did
       not (mu -0.811 near 40 GHz), which the emitter snubber C_sn, R_sn removes. The committed schematic,
       with the snubber and Cex 11 um, has mu under 1 at 21 of 54 combinations (least 0.983 at fast_0 with
       0.5 nH VSS and no VCC lead, sp bench runs on the schematic). The snubber costs 0.019 to
       0.029 dB of NF and 0.17 to 0.21 dB of S21 on the schematic, per corner. R_L's cost (0.010 to 0.016 dB)
       is from a study on the review retune, not run again. A dip near 12 to 13 GHz with a 0.5 nH VSS lead
       remains (least mu 0.889), and the search does not carry mu over the leads.
     - design document, Package and stability; open: ``lna:spec:mu_min``, ``lna:spec:coupled_mu_min``,
       ``kiemat:area_stability``
   * - C9
     - k(Lp, Lc) = -0.016 as placed took the schematic's mu to 0.359, and distance alone could not mend it
       within the core_area row. With Lc reversed k was +0.016 and least mu 0.984.
     - high
     - Lc is drawn mirrored (``LOAD_ORIENTATION = (90, True)``) and reached by planned straps. The coupled
       bench reads k(Lp, Lc) = +0.01432 (M +100.3 pH) on the placed block. The Neumann integral over the
       solved DC current was not run again on this layout. The signs of all three pairs were checked by the
       rule for coplanar loops with the drawn winding sense (design document, Coupled bench). The
       fault entry with the original sense is judged on coupled_mu_min, which is missed without the fault
       (0.843), so it can catch nothing yet.
     - ``tests/test_coupling.py``; coupled rows; fault ``lc_original_sense``; open:
       ``lna:spec:coupled_mu_min``, ``lna:faults:lc_original_sense``
   * - D1
     - The path limits overspent the headroom: 0.5 ohm at Lp's foot and 0.7 ohm on C1's return took 71% of
       it before the other paths.
     - high
     - The limits were derived again as an allocation on the damped retune (0.15 to 0.3 ohm on the RF paths,
       2.5 ohm on the bias returns). With every path at its limit they take 0.0601 of F at slow_85, NF
       2.81 dB with the schematic. On the extraction the paths use 0.0504, but three rows are missed:
       cs_base (0.23 ohm), q1_le (1.36 ohm) and q2_cout (1.25 ohm) at 85 C.
     - ``tests/test_paths.py`` (a case just inside and just past each limit); open:
       ``lna:spec:path_cs_base_ohm``, ``lna:spec:path_q1_le_ohm``, ``lna:spec:path_q2_cout_ohm``
   * - D2
     - The damping had no NF allowance.
     - high
     - The damping sits outside the input noise path (R_L across the tank, the snubber at the emitter), its
       NF cost is stated per corner (see C8), and the path rates were measured on the damped schematic.
     - nf_db row; design document, Package and stability
   * - D3
     - No sizing in hand met S21 and the area row together, and C1 and the straps were not in the placement
       model.
     - high
     - The retune meets S21 at all six corners on the extraction in a placed block of 336,960 um2, which the
       design document gives. The search's placement model now places the markers with the floor plan's
       80 um channel, which holds C1 and the straps, and matches the drawn box; it does not check the room of
       the bias block or the out run for other spirals.
     - core_area row; ``tests/test_placement.py``; open: ``kiemat:area_placement``
   * - D4
     - The mirrored winding was shown only on the first cut, the coupled row depends on the size of k and not
       only its sign, and mirroring Lp instead was never run.
     - medium
     - Lc is the spiral drawn reversed, and Lp is not mirrored. Plain and coupled mu were run on the retuned,
       placed block, and the coupled row is the worse (0.843 against 0.889). The snubber was sized on plain
       runs of the extraction, not against the coupled row.
     - coupled_mu_min; fault ``lc_original_sense``; open: ``lna:spec:coupled_mu_min``
   * - D5
     - The layout section asked for inductors spaced at least their own width apart, 346 to 369 um for the
       retune's spirals.
     - low
     - The layout keeps 20 um between the IND markers and an 80 um channel between Lp and Le, and sets the
       coupling by Lc's winding sense, which the coupled rows judge. The placement model does not hold this
       floor plan yet.
     - coupled rows; open: ``kiemat:area_placement``
