# FLEBO build, tests and benches. Everything is built under build/.

SIGNOFF ?= signoff
CONFIG  := signoff/flebo.toml

.PHONY: all test check-wires check-junctions loop-tt loop-full dco-tt dco-limit noise-tt flow wires signoff clean crossings crossings-dco

all: measure model cosim-check

test: rtl-lint rtl-test measure-test model-test check-wires check-junctions

include src/measure/measure.mk
include tests/rtl/rtl.mk
include model/model.mk

# WIRE LOADS
check-wires:
	python3 tests/wire_loads.py circuits/*.sp

# JUNCTIONS
# Every device carries its junctions (see Junctions in doc/). The bare case must fail.
check-junctions:
	python3 tests/junctions.py tests/cases/junctions/good_device.sp
	! python3 tests/junctions.py tests/cases/junctions/bare_device.sp > /dev/null
	python3 tests/junctions.py circuits/*.sp

# COSIM
# The loop bench builds its own d_cosim library with the corner's preset codes;
# this target only proves that the wrapper compiles.
COSIM_DIR := build/cosim
cosim-check: $(COSIM_DIR)/flebo_cosim.so

$(COSIM_DIR)/flebo_cosim.so: benches/cosim/flebo_cosim.sv benches/cosim/build.sh $(RTL_SOURCES)
	mkdir -p $(COSIM_DIR)
	benches/cosim/build.sh $(COSIM_DIR)

# BENCHES
loop-tt: measure model
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# The whole transistor loop at one corner, which sign-off replaces by the two-run form
# (make loop-full CORNER=ss); it takes about two hours.
CORNER ?= tt
loop-full: measure
	LOOP_FORM=full $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/loop-full-$(CORNER)

dco-tt: measure
	$(SIGNOFF) sim $(CONFIG) dco --corner tt

# The DCO bench with one code also read at a 2 ps step limit (make dco-limit CORNER=ss)
dco-limit: measure
	DCO_STEP_LIMIT=1 $(SIGNOFF) sim $(CONFIG) dco --corner $(CORNER) --out build/dco-limit-$(CORNER)

noise-tt: measure
	$(SIGNOFF) sim $(CONFIG) noise --corner tt

# CORNER CROSSINGS
# Each block's shortest bench once at the crossings of the corner ranges, outside CI, written to doc/crossings.md.
# CROSSINGS_JOBS (default 2) sets the runs at once and the cores they are pinned to; on two cores the block benches
# take about 80 minutes. The dco bench runs at the fast-hot and slow-cold crossings under its own target, about
# 15 minutes a run.
crossings:
	benches/crossings.sh blocks

crossings-dco: measure
	benches/crossings.sh dco

# LOGIC THROUGH THE OPENROAD FLOW
# Synthesis to GDS in build/flow; prints the slack and routing figures.
flow:
	flow/run.sh

# WIRE-LOAD STUDY
# Every bench that a row reads, run again at each corner of its rows with wire = 2 and set against the sign-off
# run in build/signoff/flebo. It writes doc/wire_loads.md, with WIRES_JOBS benches at once (3 unless set).
wires: all
	SIGNOFF=$(SIGNOFF) benches/wires.sh

# Every bench run starts at once, and benches/core.sh gives their simulations the machine's cores (see .ci/run).
signoff: all
	cat signoff/pending
	$(SIGNOFF) run -j 32 $(CONFIG)

clean:
	rm -rf build
