# ----------------------------------------------------------------------------
# Makefile   willow-trim reference: tables, simulation, trim and checks
# ----------------------------------------------------------------------------

PYTHON  ?= .venv/bin/python
CONFIG  := signoff/willow.toml
CORNER  ?= typ
TEMP    ?= 27
SAMPLE  ?= 1
SAMPLES ?=
JOBS    ?= 2
NICE    := nice -n 10

.PHONY: all venv tables sizing sim trim logic check test signoff layout model datasheet clean
.PHONY: flow flow-plot soa chain vddd-late por-dip nodesets
.PHONY: startup-mismatch crossings drift-mismatch supply-long

all: check

# ---- environment -----------------------------------------------------------

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# ---- design ----------------------------------------------------------------

tables: venv
	$(PYTHON) -m willow.tables

sizing: venv
	$(PYTHON) -m willow.sizing

sim: venv
	$(PYTHON) -m willow.sim --corner $(CORNER) --temp $(TEMP)

trim: venv
	$(PYTHON) -m willow.sim --trim --corner $(CORNER) --sample $(SAMPLE)

# ---- layout ----------------------------------------------------------------

layout: venv
	$(PYTHON) layout/trim_dac.py

# ---- trim register ---------------------------------------------------------

logic:
	benches/logic.sh

# stock OpenROAD flow, work in build/flow
flow:
	python3 flow/trim_reg.py

flow-plot: flow
	@test -n "$(PYTHON_EXE)" || { echo "make $@: PYTHON_EXE, KLayout's Python, is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot_trim_reg.py

# ---- starting points -------------------------------------------------------

# The nominal die's operating point at the reset word, for every process,
# supply and temperature that a bench starts from. Run again after any change
# to the netlists or the layout.
NODESET_RUNS := typ:3.3:27 slow:3.3:27 slow:2.7:-40 fast:3.3:27 fast:3.6:125

nodesets: venv layout
	@mkdir -p benches/nodesets
	@for run in $(NODESET_RUNS); do \
	  set -- $$(echo $$run | tr ':' ' '); \
	  out=build/nodesets/$$1_$$2_$$3; \
	  signoff sim $(CONFIG) nodeset --corner $$1 --at vdd=$$2 --at temp=$$3 --out $$out || exit 1; \
	  cp $$out/spec/nodeset/*/*.inc benches/nodesets/ || exit 1; \
	done

# ---- long runs, outside CI -------------------------------------------------

# Each runs signoff sim once a bench and corner, under nice so that other jobs
# keep their share. SAMPLES overrides the count (20 for start-up, 10 for drift,
# 5 for the supply runs).
startup-mismatch crossings drift-mismatch supply-long: venv layout
	$(NICE) $(PYTHON) -m willow.longruns $@ --jobs $(JOBS) $(if $(SAMPLES),--samples $(SAMPLES))

# ---- trim register through the reference -----------------------------------

# The chain compares with a trim at 3.3 V and 27 C, so it runs there at any
# process corner. vddd-late has no row and runs only here.
chain: venv layout
	$(NICE) signoff sim $(CONFIG) chain --corner $(CORNER) --at vdd=3.3 --at temp=27 \
	  --out build/chain/$(CORNER)

vddd-late: venv layout
	$(NICE) signoff sim $(CONFIG) vddd_late --corner $(CORNER) --out build/vddd-late/$(CORNER)

# A dip of both supplies that fires the power-on reset, and the boot load
# after it. por-dip has no row and runs only here.
por-dip: venv layout
	$(NICE) signoff sim $(CONFIG) por_dip --corner $(CORNER) --out build/por-dip/$(CORNER)

# ---- model and datasheet ---------------------------------------------------

# Both read the last signoff run in build/signoff, which make check leaves.
model: venv
	$(PYTHON) -m willow.records

# the kit's safe-operating-area flags at the fast corner
soa: venv layout
	signoff sim $(CONFIG) soa --corner fast --out build/soa

datasheet: model soa
	$(PYTHON) -m willow.datasheet

# ---- checks ----------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side. The DAC's code sweep runs four
# ngspice a corner, so its corners go one at a time, and the reference takes
# five runs at once. More processes than cores cost CPU time, which is what
# CI is held to. Each log is printed whole once its run ends, and any failed
# run fails the target.
SIGNOFF_CORES_trim_dac := 1
SIGNOFF_CORES          := 5

signoff: layout
	@mkdir -p build; runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  case $$name in \
	    trim_dac) cores=$(SIGNOFF_CORES_trim_dac) ;; \
	    *) cores=$(SIGNOFF_CORES) ;; \
	  esac; \
	  echo "signoff run -j $$cores $$config, log in build/signoff-$$name.log"; \
	  signoff run -j $$cores $$config > build/signoff-$$name.log 2>&1 & \
	  runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
	  name=$${run#*:}; \
	  wait $${run%%:*} || status=1; \
	  echo "---- signoff run signoff/$$name.toml ----"; \
	  cat build/signoff-$$name.log; \
	done; \
	exit $$status

check: test signoff

clean:
	rm -rf build
