# Kiemat LNA on IHP SG13G2

VENVS ?= $(HOME)/.cache/kiemat
PY311 ?= python3.11
# kpex wants Python 3.12. Each candidate is run rather than looked up, because pyenv's python3.12
# shim is on PATH even where 3.12 is not a global version, and then it only prints an error.
PY312_PLACES := python3.12 /root/.pyenv/versions/3.12.1/bin/python
is_py312 = $(shell $(1) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' >/dev/null 2>&1 && echo $(1))
PY312 ?= $(firstword $(foreach python,$(PY312_PLACES),$(call is_py312,$(python))))
PYTHON := $(VENVS)/tool/bin/python
HDL_PYTHON := $(VENVS)/hdl21/bin/python
KPEX := $(VENVS)/kpex/bin/kpex
FIELD_PYTHON := $(VENVS)/field/bin/python
KLAYOUT ?= klayout
KIT := $(PDK_ROOT)/ihp-sg13g2

export PDK_ROOT ?= /opt/pdk
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

.PHONY: check-invariants check-py312 field-study spirals spirals-grid spirals-gds report size bias lna setup netlist netlist-fallback gds extract returns coupled coupled-run paths-run signoff test pytest clean

# start and end of a long step, with the time
step = @echo "== $(1) ($$(date +%H:%M:%S))"

# The sim runs every time, so that its own lines show any run that failed. It exits 1 for a missed
# row and for a failed run alike, and the summary stops where a corner or figure is missing.
LNA_SIM := build/signoff/lna.sim.op+sp+noise/spec

lna: netlist gds extract | $(VENVS)/tool/.done
	$(call step,signoff sim op sp noise on the extracted netlist: start)
	signoff sim signoff/lna.toml op sp noise; test $$? -le 1
	$(call step,signoff sim: done)
	@$(PYTHON) -m kiemat.summary --netlist layout $(LNA_SIM)/values.csv

# venvs
setup: $(VENVS)/tool/.done $(VENVS)/hdl21/.done $(VENVS)/kpex/.done $(VENVS)/field/.done

$(VENVS)/tool/.done: requirements.txt
	$(call step,tool venv: start)
	$(PY311) -m venv $(VENVS)/tool
	$(VENVS)/tool/bin/pip install -q -r requirements.txt
	touch $@
	$(call step,tool venv: done)

$(VENVS)/hdl21/.done: gen/requirements.txt
	$(call step,hdl21 venv: start)
	$(PY311) -m venv $(VENVS)/hdl21
	$(VENVS)/hdl21/bin/pip install -q -r gen/requirements.txt
	touch $@
	$(call step,hdl21 venv: done)

$(VENVS)/field/.done: requirements-field.txt
	$(call step,field venv: start)
	$(PY311) -m venv $(VENVS)/field
	$(VENVS)/field/bin/pip install -q -r requirements-field.txt
	touch $@
	$(call step,field venv: done)

PY312_MISSING = kpex venv: $(if $(PY312),PY312=$(PY312) does not run as Python 3.12,no Python 3.12 runs as any of $(PY312_PLACES); give one as PY312=)

check-py312:
	@"$(PY312)" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' >/dev/null 2>&1 || { echo "$(PY312_MISSING)" >&2; exit 1; }

$(VENVS)/kpex/.done: requirements-pex.txt | check-py312
	$(call step,kpex venv: start)
	$(PY312) -m venv $(VENVS)/kpex
	$(VENVS)/kpex/bin/pip install -q -r requirements-pex.txt
	touch $@
	$(call step,kpex venv: done)

# schematic
# cells/lna.spice has no rule of its own. A fresh clone leaves it older than its sources, so make
# would rewrite it before signoff's rebuilt check compares it with build/netlist/lna.spice.
netlist: build/netlist/lna.spice
	cmp -s $< cells/lna.spice || cp $< cells/lna.spice

build/netlist/lna.spice: design/lna.sized.toml gen/lna.py kiemat/spiral.py | $(VENVS)/hdl21/.done
	mkdir -p build/netlist
	$(HDL_PYTHON) gen/lna.py design/lna.sized.toml -o $@

# the same netlist through the Jinja2 template, where Hdl21 is not at hand
netlist-fallback: design/lna.sized.toml gen/render.py gen/templates/lna.spice.j2
	$(PYTHON) gen/render.py design/lna.sized.toml -o cells/lna.spice

# layout
gds: build/gds/lna.gds

# The kit's PCell library writes its preprocessed modules into TMPDIR under fixed names, so
# KLayout runs started together (signoff builds its faults side by side) need a TMPDIR each.
build/gds/lna.gds: design/lna.sized.toml $(wildcard layout/*.py)
	$(call step,layout: start)
	mkdir -p build/gds build/tmp/gds
	TMPDIR=$(CURDIR)/build/tmp/gds KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd sized=design/lna.sized.toml -rd out=$@ -r layout/lna.py
	$(call step,layout: done)

# own extraction
extract: build/extracted/lna.spice

build/extracted/lna.spice: build/gds/lna.gds cells/lna.spice kiemat/pex.py kiemat/spiral.py | $(VENVS)/tool/.done $(VENVS)/kpex/.done
	$(call step,extraction: start)
	mkdir -p build/extracted build/tmp/extract
	TMPDIR=$(CURDIR)/build/tmp/extract KLAYOUT_PATH=$(KIT_KLAYOUT) KPEX_KLAYOUT_EXE=$(KLAYOUT) $(PYTHON) -m kiemat.pex --kpex $(KPEX) --gds build/gds/lna.gds \
	    --schematic cells/lna.spice --sized design/lna.sized.toml --run-dir build/pex/lna -o $@
	$(call step,extraction: done)

# resistance of each RF ground return in the extracted wiring, and its partial inductance along the drawn path
returns: build/extracted/lna.spice build/gds/lna.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON) -m kiemat.returns build/extracted/lna.spice --gds build/gds/lna.gds

# the coupled bench at every corner, through signoff (it runs coupled-run once for each corner)
coupled: build/extracted/lna.spice build/gds/lna.gds
	signoff sim signoff/lna.toml coupled

# one corner of the coupled bench, in the run folder that signoff gives; the kit's PCells need their own TMPDIR
coupled-run:
	@test -n "$(SIGNOFF_DIR)" || { echo "coupled-run: SIGNOFF_DIR is not set; run make coupled" >&2; exit 1; }
	TMPDIR=$(SIGNOFF_DIR) KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON) benches/coupled.py --gds build/gds/lna.gds

# each RF path's resistance at the corner's temperature, in the run that signoff gives
paths-run:
	@test -n "$(SIGNOFF_NETLIST)" || { echo "paths-run: SIGNOFF_NETLIST is not set; run signoff sim signoff/lna.toml paths" >&2; exit 1; }
	@$(PYTHON) -m kiemat.paths

signoff:
	signoff run signoff/lna.toml

# the noise engine against ngspice at every corner; prints "admittance invariant" or "noise-parameter invariant"
check-invariants: $(VENVS)/tool/.done
	rm -rf build/invariants
	$(PYTHON) -m kiemat invariants --folder build/invariants

# spiral library: the candidate grid drawn one cell each, judged by the kit's decks through signoff, and the
# table of clean geometries (outside CI: 660 cells, about ten minutes)
spirals-grid: $(VENVS)/tool/.done
	$(PYTHON) -m kiemat spirals grid

spirals-gds: spirals-grid
	rm -rf build/gds/spirals
	mkdir -p build/tmp/spirals
	TMPDIR=$(CURDIR)/build/tmp/spirals KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd grid=build/spirals/grid.json -rd out=build/gds/spirals -r layout/spirals.py

# The grid holds cells that the deck refuses, so the run ends in SIGNOFF FAIL (exit 1) and the table keeps
# the clean ones. An unreadable configuration (exit 2) stops here.
spirals: spirals-gds
	signoff run signoff/spirals.toml --only drc,lvs; test $$? -le 1
	$(PYTHON) -m kiemat spirals table

# area search: device grid at every corner, then optuna and the polish (about 10 minutes)
size: $(VENVS)/tool/.done
	$(PYTHON) -m kiemat.area devices --workers 4
	$(PYTHON) -m kiemat.area search

# the bias model of the search from the sized design's operating point at every corner
bias: $(VENVS)/tool/.done
	$(PYTHON) -m kiemat.area bias

# both sizing routes on SG13G2 with their spirals, and the worked example
report: $(VENVS)/tool/.done
	rm -rf build/report
	$(PYTHON) -m kiemat report --folder build/report

# field solve of the spirals' metal against the model, a study outside CI (tens of minutes, several GB)
field-study: $(VENVS)/field/.done
	OMP_NUM_THREADS=2 PYTHONPATH=$(CURDIR) $(FIELD_PYTHON) -m kiemat.field study --folder build/field -o doc/spiral_field.csv
	OMP_NUM_THREADS=2 PYTHONPATH=$(CURDIR) $(FIELD_PYTHON) -m kiemat.field study --voxels --folder build/field -o doc/spiral_field_voxels.csv

pytest:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON) -m pytest -q tests

test: setup build/netlist/lna.spice gds extract returns pytest signoff

clean:
	rm -rf build
