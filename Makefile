# Birch-Lock build and checks

CONFIG := signoff/birch_lock.toml
TRACKER := build/tracker/freq_tracker.vvp build/tracker/freq_tracker_model.spice

.PHONY: all tracker sim test unit dcosim controller signoff clean

all: tracker

# compile the tracker for d_cosim
tracker: $(TRACKER)

$(TRACKER): rtl/freq_tracker.sv benches/lib/build_tracker.sh
	bash benches/lib/build_tracker.sh

# run the lock bench at the typical corner, 1.2 V
sim: tracker
	signoff sim $(CONFIG) lock --corner typical --at vdd=1.2

# run the measurement and interpolation tests
unit:
	python3 -m pytest -q tests benches

# run the d_cosim known-answer and tracker sequence tests
dcosim: tracker
	bash tests/dcosim/run.sh

# run the controller's reset test and bench
controller:
	bash benches/controller/run.sh

# run the whole sign-off
signoff: tracker
	signoff run $(CONFIG)

test: unit dcosim controller signoff

clean:
	rm -rf build
