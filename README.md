# Kiemat

Kiemat designs a 2.4 GHz low-noise amplifier on the IHP SG13G2 process and carries it through layout, extraction
and sign-off. The block is a cascode of two npn13G2 HBTs with inductive emitter degeneration, an on-chip input
match (series MIM, shunt spiral), a spiral load tank and an on-chip bias. It is meant for the front end of a
receiver on a shuttle.

The specification is `signoff/lna.limits.toml` with the engine limits in `spec/invariants.toml`. Both are locked
copies and never change. The design is described in `doc/lna.md`.

| port | kind | description |
|---|---|---|
| RFIN | analog in | RF input, 50 ohm source, DC-blocked on chip |
| RFOUT | analog out | RF output into 50 ohm, DC-blocked on chip |
| VCC | supply | 1.5 V, and 1.65 V for the VCE row (the range where the rows hold is in the design document, Ports) |
| VSS | ground | ground and substrate |

## Use

    make lna      # schematic, layout, own extraction, and the extracted block's figures at every corner
    make returns  # resistance of each RF ground return, and its partial inductance along the drawn path
    make coupled  # the coupled bench at every corner (signoff sim signoff/lna.toml coupled)
    signoff sim signoff/lna.toml paths  # each RF path's resistance at 0 and 85 C against its row
    make test     # everything from source, the tests, then signoff run signoff/lna.toml
    make field-study  # the spirals' metal in the field solver against the model (outside CI, tens of minutes)
    make check-invariants  # the noise engine against ngspice at every corner (signoff's engine faults run it)
    make spirals  # the spiral library: 660 candidate cells judged by signoff, then cells/spirals.csv (outside CI)
    make report   # doc/report.md: both sizing routes with their spirals, and the worked example
    make size     # the area search: device grid, optuna and the polish (about 10 minutes, build/area/search.json)
    make bias     # design/bias.toml, the search's bias model, from the sized design's operating point

The sizing tool is `python -m kiemat COMMAND` with the tool venv's Python:

    python -m kiemat devices --nx 10 --ic 1.27e-3 --vce 0.45   # npn13G2 small-signal data per corner
    python -m kiemat size --route twoport                      # Fmin, Yopt, Cex, Le and the input match per corner
    python -m kiemat size --route shaeffer                     # Eq. 19 of the paper over Cex and the emitter count
    python -m kiemat example                                   # both routes on the paper's transistor
    python -m kiemat spirals grid|table                        # the spiral library's candidates, and its table
    python -m kiemat report                                    # writes doc/report.md
    python -m kiemat confirm                                   # the amplifier engine against ngspice, six corners
    python -m kiemat invariants                                # what make check-invariants runs

`design/lna.toml` is the sizing target (band, source, supply and current budget, the input HBT's bias, area weight).

`make lna` ends with `signoff sim signoff/lna.toml op sp noise` on the extracted netlist, which takes a few
minutes, and then prints NF, least S21, greatest S11 and Idd at each of the six corners, with the worst of each
and its corner. S21 and S11 are taken at the sp bench's own package leads (lvss=0.2n, lvcc=1n). A missed row
doesn't stop the build, because the table is there to show how the block does, but a corner or figure missing
from signoff's values does. Every row with its limit and status is in
`build/signoff/lna.sim.op+sp+noise/spec/table.md`.

`make lna` makes the three venvs it uses, and `make setup` (called by `make test`) makes all four, under
`$HOME/.cache/kiemat` (override with `VENVS=`). They are the tool's (Python 3.11 with numpy, scipy, optuna,
jinja2 and pytest, pinned in `requirements.txt`), Hdl21's (hdl21 and ihp-hdl21 7.0.0, `gen/requirements.txt`),
kpex's (Python 3.12 with klayout-pex, `requirements-pex.txt`) and the field solver's (Python 3.11 with pypeec
5.8.0, `requirements-field.txt`). kpex's Python is the first of `python3.12` on the PATH and
`/root/.pyenv/versions/3.12.1/bin/python` that runs, unless `PY312=` names one. CI runs one small pypeec case, a
straight TopMetal2 bar against the hand formulas.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction check, the specification at every corner, faults |
| ngspice 45 | benches and tests |
| KLayout 0.30 | layout with the kit's PCells, the kit's DRC and LVS decks, kpex |
| Magic and netgen | called by `signoff` for LVS and its own extraction |
| IHP SG13G2 kit | in `$PDK_ROOT/ihp-sg13g2` |

The own extraction is kpex in RC mode (wiring resistance and capacitance) followed by `kiemat/pex.py`, which
prints kpex's warnings on every run. signoff's netlist can't hold inductance, so the coupled bench
(`benches/coupled.py`, a bench `command` of `signoff/lna.toml`) adds the mutual inductance of the placed spirals
and the partial inductance of the RF ground returns from the GDS to signoff's netlist at each corner, runs the sp
and noise benches on it, and signoff judges its figures in rows of our own. The stability rows judge mu over the
package range (VSS lead 0 to 0.5 nH, VCC lead 0 to 1 nH). Every other RF row is judged in the nominal package
(0.2 nH VSS lead, 1 nH VCC lead), and S11 misses at some other leads (design document, Package and stability).

`signoff run signoff/lna.toml` judges the block. Only a last line of `SIGNOFF PASS` means the block is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every part of
the plan that is not built yet. CI (`.ci/run`) runs `make test` and prints that list.

## Layout of the repository

| path | contents |
|---|---|
| `design/` | `lna.toml`, the sizing target; `lna.sized.toml`, the sized design; `bias.toml`, the search's bias model (generated) |
| `gen/` | schematic generator (Hdl21) and its Jinja2 fallback |
| `cells/` | `lna.spice`, the generated schematic; `spirals.csv`, the inductor2 geometries that pass the kit's DRC and LVS, with the model's figures |
| `layout/` | KLayout Python that draws the block, and the spiral library's cells |
| `models/` | `inductor2.lib`, the project's spiral model |
| `kiemat/` | Python: sizing target, device data, two-port noise engine and its invariants, Shaeffer route, worked example, lossy input networks, amplifier engine, placement model and area search, sizing report, spiral library, noise-parameter fit, extraction post-processing, spiral model, spiral field solve, spiral coupling, ngspice runner, return-path resistance and partial inductance, temper scan |
| `benches/` | ngspice benches `op`, `sp`, `noise`, the coupled bench (spirals' coupling and return inductance), and Q1's operating point for the hand calculation |
| `signoff/` | sign-off configuration, locked limits, `pending`; `spirals.toml`, the library's configuration (generated) |
| `tests/` | pytest; `cases/` own inputs, `fixtures/` inputs taken from elsewhere, `faults/` deliberate-bug patches |
| `doc/` | design document, sizing engine, sizing report (`report.md`, generated), area search (`area.md`), review table, and the field-solve tables of the spirals (`spiral_field*.csv`) |
