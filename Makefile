# hackle: build, main job and tests
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hackle.toml
RTL := rtl/hackle_seq.sv rtl/hackle_dec.sv rtl/hackle_digital.sv rtl/hackle_digital_cosim.sv
PDK_ROOT ?= /opt/pdk
# the kit's own models of its cells, for the decimator's clock gate
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELLS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: all rtl convert test pytest signoff pending crossings mismatch clean
.PHONY: layout merged plots lock-case logic flow model bounce-margin step-check

all: convert

rtl: build/rtl/hackle_digital.vvp

build/rtl/hackle_digital.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s hackle_digital_cosim -o $@ $(KIT_CELLS) $(RTL)

# hackle_int1 drawn from layers
layout: build/gds/hackle_int1.gds

build/gds/hackle_int1.gds: layout/hackle_int1.py ip/hackle_int1.spice
	$(PYTHON_EXE) layout/hackle_int1.py

# Magic's extraction of hackle_int1 with each device's fingers merged back into
# one instance, which signoff/hackle.toml simulates in its place
merged: build/merged/hackle_int1.spice

build/merged/hackle_int1.spice: build/gds/hackle_int1.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/hackle_int1.toml hackle_int1
	$(PYTHON) layout/merge_fingers.py build/extracted/hackle_int1.spice $@

# datasheet plots: layout, then the model, DC transfer and wake-up figures from
# the run folders of the last whole `make signoff`
plots: doc/hackle_int1_layout.png
	$(PYTHON) tools/plots.py

doc/hackle_int1_layout.png: build/gds/hackle_int1.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/gds/hackle_int1.gds $@

# sequencer bench around the model, reset test, and the stock OpenROAD flow
logic:
	bash tb/run.sh

flow:
	bash flow/run.sh

# model bench at tt: block runs, then SNDR and the ripple tone
model: merged
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# main job: one conversion of +0.25 of full scale at tt, to its first word
convert: rtl merged
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0

# tests, then sign-off; the pending list is printed whatever the verdict
test:
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, so that the drawn cell's single-thread DRC
# overlaps the simulations; each log is printed whole when both have ended.
signoff: rtl layout merged
	@mkdir -p build/logs; status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Records outside CI: crossing corners and the 30-seed spread at tt. The table
# is written whatever the verdict, and the target still fails with the run.
crossings: rtl layout
	@status=0; \
	$(SIGNOFF) run -j 4 crossings/hackle_crossings.toml || status=1; \
	$(PYTHON) crossings/table.py || status=1; \
	exit $$status

mismatch: layout
	@status=0; \
	$(SIGNOFF) run -j 4 crossings/hackle_mismatch.toml || status=1; \
	$(PYTHON) crossings/table.py || status=1; \
	exit $$status

# quantizer bounce margin with and without the trigger's positive feedback
bounce-margin:
	$(PYTHON) crossings/bounce_margin.py

# int1's ph2 steps on transistors against the model's trajectory, each corner
step-check: rtl merged
	@echo "| corner | step | size (mV) | transistors, last 55 ns (mV) | model, last 55 ns (mV) | model short at the end (mV) | difference (mV) |"
	@echo "|---|---|---|---|---|---|---|"
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) int_step --corner $$corner > /dev/null || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner > /dev/null || exit 1; \
	  $(PYTHON) model/step_check.py $$corner || exit 1; \
	done

# lock window against the ph1 switch edges at ff, -40 C, 1.98 V, high R, and tt
lock-case: rtl layout
	$(SIGNOFF) run -j 3 crossings/hackle_lock_case.toml

clean:
	rm -rf build
