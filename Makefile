# vsine: benches and checks. Every simulation runs through signoff (the project's sign-off tool),
# which supplies the kit's models, the corner and the cells; runs land in build/signoff/.
CONFIG := signoff/vsine.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
VENV := build/venv
# Post scripts and tests run on the pinned packages of requirements.txt, in a venv under build/.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIM := signoff sim $(CONFIG)

PDK_ROOT ?= /opt/pdk
GDS := build/gds/vsine_core.gds

.PHONY: all osc test check signoff pending gds rules layout picture core_loop model model_range plots \
	cccii cccii4 loop dac vcm ls headroom agc_set buf_stb agc_stb sequence ready

all: check

# The main job: the whole oscillator at the typical corner, both end codes, with its figures.
osc: $(VENV)/ready $(GDS)
	$(SIM) osc --corner $(CORNER) --samples 0 -j $(JOBS)

# The project's own tests (measurement code).
test: $(VENV)/ready
	python3 -m pytest -q tests

# Create the venv and install the pinned packages.
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

# Block benches (schematic cells), one corner (CORNER=slow or fast for the others).
cccii cccii4 loop dac vcm ls headroom agc_set: $(VENV)/ready
	signoff sim signoff/vsine_blocks.toml $@ --corner $(CORNER) --samples 0 -j $(JOBS)

# Benches of the whole oscillator on the extracted core, one corner.
buf_stb agc_stb sequence: $(VENV)/ready $(GDS)
	$(SIM) $@ --corner $(CORNER) --samples 0 -j $(JOBS)

# The ready circuit after a power-up in standby, over the 8 mismatch samples at typical.
ready: $(VENV)/ready $(GDS)
	$(SIM) ready --corner tt --samples 8 -j $(JOBS)

# The behavioural model (meas/model_bench.py), one corner: `model` against the transistors over
# the 16 codes (its table in build/signoff/vsine/spec/model/CORNER/model.csv), `model_range`
# the model's own figures at the end codes.
model model_range: $(VENV)/ready $(GDS)
	$(SIM) $@ --corner $(CORNER) --samples 0 -j $(JOBS)

# The drawn core alone: its loop frequency (extracted), and DRC, LVS and extraction.
core_loop: $(VENV)/ready $(GDS)
	signoff sim signoff/vsine_core.toml core_loop --corner $(CORNER) --samples 0 -j $(JOBS)

layout: $(VENV)/ready $(GDS)
	signoff run signoff/vsine_core.toml --only drc,lvs,pex

# The datasheet's curves (doc/*.png, committed; made by doc/plots.py from the runs of
# signoff/vsine.toml in build/signoff/vsine/spec, which `make check` leaves).
plots: $(VENV)/ready
	python3 doc/plots.py build/signoff/vsine/spec

# The layout picture of the documents (committed; made by layout/render.py).
picture: $(GDS)
	@mkdir -p build/tmp
	$(KLAYOUT) -zz -r layout/render.py -rd gds=$(GDS) -rd out=doc/vsine_core_layout.png

# The drawn core: layout/vsine_core.py places the kit's PCells from the netlists.
gds: $(GDS)

# The kit's PCell library writes preprocessed modules under the temporary folder and deletes them,
# so two KLayout runs at once (a planted fault's copy beside the project) need folders of their own.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp klayout

$(GDS): layout/vsine_core.py layout/netlist.py cells/vsine_core.sp cells/vsine_cccii.sp cells/vsine_bias.sp
	@mkdir -p build/tmp
	rm -f $@
	$(KLAYOUT) -zz -r layout/vsine_core.py -rd out=$@
	@test -s $@ || { echo "make: $@ was not written"; exit 1; }

# The kit's LU.b and wide-metal rules, measured by the project's own script.
rules: $(GDS) $(VENV)/ready
	python3 layout/rules.py $(GDS) --top vsine_core

# The whole check: tests, the layout and its own rules, signoff run on every configuration,
# then the open items.
check: test gds rules signoff pending

# The configurations run side by side (the long runs of one fill the others' tails); each log is
# printed whole when all have ended, and any failure fails the target. signoff/vsine.toml gets
# three times the cores: its runs start in the order of its rows, the locked osc rows first, so
# with one slot a core its longest runs (sequence) would wait for the osc bench's 22.
signoff: $(VENV)/ready $(GDS)
	@mkdir -p build/logs; set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; n=$$(basename $$c .toml); j=$(JOBS); \
	  case $$n in vsine) j=$$(( $(JOBS) * 3 ));; esac; \
	  ( r=0; signoff run $$c -j $$j > build/logs/$$n.log 2>&1 || r=$$?; echo $$r > build/logs/$$n.rc ) & \
	done; wait; rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/logs/$$n.log; \
	  test "$$(cat build/logs/$$n.rc)" = 0 || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending
