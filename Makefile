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

.PHONY: all osc test check signoff pending gds rules cccii cccii4 loop dac vcm ls buf_stb agc_stb headroom

all: check

# The main job: the whole oscillator at the typical corner, both end codes, with its figures.
osc: $(VENV)/ready
	$(SIM) osc --corner $(CORNER) --samples 0 -j $(JOBS)

# The project's own tests (measurement code).
test: $(VENV)/ready
	python3 -m pytest -q tests

# Create the venv and install the pinned packages.
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

# Block benches and the loop and headroom benches, one corner (CORNER=slow or fast for the others).
cccii cccii4 loop dac vcm ls buf_stb agc_stb headroom: $(VENV)/ready
	$(SIM) $@ --corner $(CORNER) --samples 0 -j $(JOBS)

# The drawn core: layout/vsine_core.py places the kit's PCells from the netlists.
gds: $(GDS)

$(GDS): layout/vsine_core.py layout/netlist.py cells/vsine_core.sp cells/vsine_cccii.sp cells/vsine_bias.sp
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vsine_core.py -rd out=$@

# The kit's LU.b and wide-metal rules, measured by the project's own script.
rules: $(GDS) $(VENV)/ready
	python3 layout/rules.py $(GDS) --top vsine_core

# The whole check: tests, the layout and its own rules, signoff run on every configuration,
# then the open items.
check: test gds rules signoff pending

signoff: $(VENV)/ready $(GDS)
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending
