# Birch-Lock build and checks

CONFIG := signoff/birch_lock.toml
TRACKER := build/tracker/freq_tracker.vvp build/tracker/freq_tracker_model.spice

# Python packages of the tests, in a virtual environment of the project's own
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
PACKAGES := pytest==9.2.0 numpy==2.4.6
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup tracker layout layout-picture sim test unit dcosim controller signoff crossings lock-cases clean

all: tracker

# make the virtual environment
setup: $(VENV)/installed

$(VENV)/installed: Makefile
	@test -n "$(SYSTEM_PYTHON)" || { echo "setup: python3 is missing"; exit 1; }
	@echo "setup: installing $(PACKAGES) into $(VENV)"
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet $(PACKAGES)
	touch $@

# compile the tracker for d_cosim
tracker: $(TRACKER)

$(TRACKER): rtl/freq_tracker.sv benches/lib/build_tracker.sh
	bash benches/lib/build_tracker.sh

# draw the ring core in Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ring_core.tcl < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep '^progress' build/layout/magic.log
	@test -s $@

# draw the picture of the ring core for the design notes
layout-picture: build/layout/ring_core.gds
	$(or $(PYTHON_EXE),python3) layout/ring_core_png.py $< doc/ring_core_layout.png 900

# run the lock bench at the typical corner, 1.2 V
sim: setup tracker
	signoff sim $(CONFIG) lock --corner typical --at vdd=1.2

# run the measurement and interpolation tests
unit: setup
	python3 -m pytest -q tests benches

# run the d_cosim known-answer and tracker sequence tests
dcosim: setup tracker
	bash tests/dcosim/run.sh

# run the controller's reset test and bench
controller:
	bash benches/controller/run.sh

# run the whole sign-off on both configurations, the drawn core's even if the first fails
CORE_CONFIG := signoff/ring_core.toml

signoff: setup tracker layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(CORE_CONFIG) || status=1; \
	exit $$status

test: unit dcosim controller signoff

# run the block benches at the corner crossings, outside CI
crossings: setup tracker
	bash benches/crossings.sh

# run the lock bench from the other stall phase and through a slipped cycle each way,
# outside CI (make -j3 lock-cases)
LOCK_CASES := lock_other_phase lock_slip_late lock_slip_early

lock-cases: $(addprefix lock-case-,$(LOCK_CASES))

lock-case-%: setup tracker
	signoff sim $(CONFIG) $* --corner typical --at vdd=1.2 --out build/lock_cases/$*

clean:
	rm -rf build
