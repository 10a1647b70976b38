PYTHON ?= python3
CONFIG := signoff/thetaclk.toml
STAGE_CONFIG := signoff/ring_stage.toml

.PHONY: all test unit signoff pending bias-mismatch ring-start crossings loop-tt loop-corners loop-parameters jitter-check total-jitter clean

all: rtl build/gds/ring_stage.gds build/merged/ring_stage.spice

include rtl/Makefile.inc

# the drawn ring stage, by the first python that has klayout when PYTHON_EXE is unset
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),$(shell for python in python3 python; do $$python -c "import klayout.db" 2>/dev/null && echo $$python && break; done))

build/gds/ring_stage.gds: layout/ring_stage.py analog/ring_stage.spice
	@test -n "$(KLAYOUT_PYTHON)" || { echo "no python with the klayout module: set PYTHON_EXE" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/ring_stage.py

# Magic's extraction of the stage, then its parallel fingers merged for the benches
build/extracted/ring_stage.spice: build/gds/ring_stage.gds analog/ring_stage.spice
	signoff extract $(STAGE_CONFIG) ring_stage -D merged= -j 1

build/merged/ring_stage.spice: build/extracted/ring_stage.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(STAGE_CONFIG)
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# VREF's sigma and the pump bias spread over 100 fixed-seed samples at tt, twice the sign-off run's
bias-mismatch:
	signoff sim $(CONFIG) bias --corner tt --samples 100 -j 2 --out build/bias-mismatch

# each block's shortest bench at the crossings of the ranges, outside CI; results go into the README
crossings: all
	signoff sim benches/crossings.toml bias reg pfdcp div -j 2 --out build/crossings

# ring start-up at every corner and temperature end, then 20 fixed-seed samples at tt
RING_START_RUN := build/ring-start
ring-start:
	signoff sim $(CONFIG) ring_start --corner tt,ss,ff --at temp=-40,105 -j 2 --out $(RING_START_RUN)/corners
	signoff sim $(CONFIG) ring_start --corner tt --samples 20 -j 2 --out $(RING_START_RUN)/mismatch

# the drawn stage's own configuration first, then the PLL; both must end OPEN or PASS
test: unit
	@$(MAKE) --no-print-directory pending
	signoff run $(STAGE_CONFIG)
	signoff run $(CONFIG)

# one corner at a time, so that each run records its own CPU time
loop-tt: all
	signoff sim $(CONFIG) loop --corner tt -j 1 --out build/loop-tt

loop-corners: all
	signoff sim $(CONFIG) loop --corner tt,ss,ff -j 1 --out build/loop-corners

# the logic bench's loop parameters, from the model bench's fits at tt
LOOP_PARAMETERS_RUN := build/loop-parameters
loop-parameters: all
	rm -rf $(LOOP_PARAMETERS_RUN)
	signoff sim $(CONFIG) model --corner tt --at temp=27 --out $(LOOP_PARAMETERS_RUN)
	$(PYTHON) -m model.case $(LOOP_PARAMETERS_RUN)/spec/model/tt_temp_27.0/loop_parameters.json tests/cases/loop_parameters_tt.json

# the jitter bench's estimate against a transient with seeded noise at tt, outside CI
JITTER_CHECK_RUN := build/jitter-check
jitter-check: all
	signoff sim benches/jitter_check.toml jitter_check --corner tt -j 1 --out $(JITTER_CHECK_RUN)

# the stretch row total_jitter at each corner, outside CI for its cost
total-jitter: all
	signoff sim benches/total_jitter.toml model --corner tt,ss,ff -j 3 --out build/total-jitter

clean:
	rm -rf build spec
