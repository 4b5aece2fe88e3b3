Design review table
===================

The plan was reviewed before design work began (first review, findings R1 to R10) and read again later
(second review, cases S1 to S3). The table says what the project does about each finding, and which test
or run holds it. A finding whose part is not built yet names that part, and the part stands in
``signoff/pending``.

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
     - The engine will use f_d = (Gin - Gopt)^2 + (Bin + Bopt)^2, an Le grid to 2 nH, and an error for a
       least point on the grid edge.
     - not built yet (``kiemat:engine``)
   * - R2
     - The operating point lacks the overlap capacitances CBEO and CBCO, so Bin missed by 20 to 26%.
     - high
     - The hand calculation in the design document adds CBEO and CBCO with the card's Nx scaling. The
       device-data tool and its .ac test are not built yet.
     - hand calculation in the design document; ``kiemat:device_data``
   * - R3
     - The area search saw NF and S11 only and shrank Lc until S21 failed.
     - high
     - The first cut is sized on the whole amplifier (tank, Cout, 50 ohm load) with S21 at all six corners
       on the schematic before layout. The area search is not built yet.
     - sp bench at six corners in ``signoff run``; ``kiemat:area_search``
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
