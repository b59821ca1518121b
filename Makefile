# ============================================================================
# Makefile    Build, macro run and tests of Hilrow
# ============================================================================

CONFIG        := signoff/hilrow.toml
COSIM         := build/hilrow_macro_cosim.so
MARCH_COSIM   := build/hilrow_march_cosim.so
HOST_SOURCES  := rtl/hilrow_controller.sv benches/hilrow_bench_pkg.sv \
                 benches/hilrow_bench_driver.sv benches/hilrow_bench_host.sv
COSIM_SOURCES := $(HOST_SOURCES) benches/hilrow_cosim.sv

.PHONY: all macro cosim march march-model march-cosim test fall-sequence \
        input-path flow guard-step crossings layout drc rules layout-png model \
        shmoo shmoo-run shmoo-png clean

all: macro

# ----------------------------------------------------------------------------
# Controller and bench driver for d_cosim
# ----------------------------------------------------------------------------
# vlnggen exits with 0 when Verilator fails and names its output after a .v
# source only, so the library is checked for and renamed. Both libraries
# are built from hilrow_cosim, with MARCH 0 for the pattern test and 1 for
# March C-.

define vlnggen
	rm -rf build/$(1) && mkdir -p build/$(1)
	cd build/$(1) && ngspice vlnggen -- --top-module hilrow_cosim -GMARCH=$(2) \
	  $(addprefix ../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	mv build/$(1)/.so $@
endef

cosim: $(COSIM)

$(COSIM): $(COSIM_SOURCES)
	$(call vlnggen,cosim,0)

march-cosim: $(MARCH_COSIM)

$(MARCH_COSIM): $(COSIM_SOURCES)
	$(call vlnggen,march_cosim,1)

# ----------------------------------------------------------------------------
# Macro bench at the typical corner
# ----------------------------------------------------------------------------

# signoff sim prints its figures at the end, so the driver's progress lines
# are taken from the run log while it runs.

macro: $(COSIM)
	signoff sim $(CONFIG) macro --corner tt --out build/macro & run=$$!; \
	while kill -0 $$run 2>/dev/null; do \
	  sleep 30; \
	  grep -h 'macro bench: cycle' build/macro/spec/macro/tt/run.log 2>/dev/null | tail -n 1; \
	done; \
	wait $$run

# ----------------------------------------------------------------------------
# March C- on the model and on the macro at the typical corner
# ----------------------------------------------------------------------------
# Both runs are judged by the driver's march_errors, since no sign-off row
# reads the march bench.

MODEL_PARAMETERS ?= build/model/spec/model/tt/model_parameters.txt
MARCH_MODEL      := build/march_model
MARCH_LOG        := build/march/spec/march/tt/run.log

march: march-model layout $(MARCH_COSIM)
	signoff sim $(CONFIG) march --corner tt --out build/march & run=$$!; \
	while kill -0 $$run 2>/dev/null; do \
	  sleep 30; \
	  grep -h 'march test: cycle' $(MARCH_LOG) 2>/dev/null | tail -n 1; \
	done; \
	wait $$run
	grep -qx 'march_errors = 0' $(MARCH_LOG) \
	  || { echo "march: the macro run did not end with march_errors = 0" >&2; exit 1; }

march-model:
	test -f $(MODEL_PARAMETERS) \
	  || { echo "march: no $(MODEL_PARAMETERS), run make model first" >&2; exit 1; }
	rm -rf $(MARCH_MODEL) && mkdir -p $(MARCH_MODEL)
	iverilog -g2012 -Wall -Wno-timescale -o $(MARCH_MODEL)/march_model_tb.vvp \
	  $(HOST_SOURCES) model/hilrow_core_model.sv model/hilrow_model_harness.sv \
	  benches/march_model_tb.sv
	vvp -n $(MARCH_MODEL)/march_model_tb.vvp +model_parameters=$(MODEL_PARAMETERS) \
	  > $(MARCH_MODEL)/run.log 2>&1 || { cat $(MARCH_MODEL)/run.log; exit 1; }
	grep -v 'march test: cycle' $(MARCH_MODEL)/run.log
	grep -qx 'march_errors = 0' $(MARCH_MODEL)/run.log \
	  || { echo "march: the model run did not end with march_errors = 0" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Fall sequence at the slow and fast ends
# ----------------------------------------------------------------------------

fall-sequence:
	signoff sim $(CONFIG) fall_sequence --corner ss_cold,ff_hot \
	  --out build/fall_sequence

# ----------------------------------------------------------------------------
# Core input path, for the controller's output delays
# ----------------------------------------------------------------------------

input-path:
	signoff sim $(CONFIG) input_path --corner ss_cold,ff_hot,tt -j 2 \
	  --out build/input_path

# ----------------------------------------------------------------------------
# Controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------

flow:
	flow/controller_flow.sh

# ----------------------------------------------------------------------------
# Guard step, 50 mismatch samples of the read path at every corner
# ----------------------------------------------------------------------------
# The samples leave out the restore reads, which no mismatch row judges.
# Progress is the count of finished runs, out of 306. The rows of the
# configuration do not hold at this point, so signoff's verdict is left
# aside and the summary judges the runs, a lost run among them.

CORNERS     := tt,ss_cold,ff_hot,sf_cold,fs_hot
GUARD_JOBS  ?= 8
GUARD_POINT := --samples 50 --at sweep_codes=11 --at restore_reads=0 -j $(GUARD_JOBS)

# Each corner is named with its own supply and temperature, because a bare
# corner also runs the points of every row of the bench there. The corners
# nearest the guard run first.
GUARD_RUNS := "signoff/hilrow.toml ss_cold 0.9 -20" \
              "benches/crossings.toml ss_cold_bcs 0.9 -20" \
              "signoff/hilrow.toml sf_cold 0.9 -20" \
              "signoff/hilrow.toml fs_hot 0.9 85" \
              "signoff/hilrow.toml ff_hot 1.3 85" \
              "signoff/hilrow.toml tt 1.2 27"

guard-step: layout
	rm -rf build/guard_step && mkdir -p build/guard_step
	( for run in $(GUARD_RUNS); do \
	    set -- $$run; \
	    signoff sim $$1 read_path --corner $$2 --at vdd=$$3 --at temp=$$4 $(GUARD_POINT) \
	      --out build/guard_step/$$2 \
	      || echo "guard-step: signoff sim at $$2 exited with $$?"; \
	  done ) > build/guard_step/sim.log 2>&1 & run=$$!; \
	while kill -0 $$run 2>/dev/null; do \
	  sleep 60; \
	  echo "guard-step: $$(grep -l '^read_access_ns' build/guard_step/*/spec/read_path/*/command.log 2>/dev/null | wc -l) of 306 runs"; \
	done; \
	wait $$run
	tclsh benches/guard_step_summary.tcl build/guard_step/* \
	  > build/guard_step/summary.txt || { cat build/guard_step/summary.txt; exit 1; }
	cat build/guard_step/summary.txt

# ----------------------------------------------------------------------------
# Corner crossings outside the locked corners
# ----------------------------------------------------------------------------

# The seven macro runs take about 25 minutes each, one core a run, and the
# progress is the last cycle that each has printed.

CROSSINGS_JOBS ?= 8

crossings: layout cosim
	signoff sim benches/crossings.toml butterfly write_margin read_path \
	  fall_sequence macro -j $(CROSSINGS_JOBS) --out build/crossings \
	  > build/crossings.log 2>&1 & run=$$!; \
	while kill -0 $$run 2>/dev/null; do \
	  sleep 60; \
	  for log in build/crossings/spec/macro/*/run.log; do \
	    test -f $$log && echo "$$(basename $$(dirname $$log)): $$(grep -h 'macro bench: cycle' $$log | tail -n 1)"; \
	  done; \
	done; \
	wait $$run; status=$$?; cat build/crossings.log; exit $$status

# ----------------------------------------------------------------------------
# Core model at the typical corner, and its drift shmoo
# ----------------------------------------------------------------------------
# make shmoo times the model at every point of supply, temperature and
# process, records the parameters in model/drift_parameters.txt, and runs
# the model on them. It takes about an hour on 3 cores. The picture needs
# matplotlib, which is installed into build/venv.

SHMOO_POINTS := --corner tt,ss_cold,ff_hot,sf_cold,fs_hot \
                --at vdd=0.8,0.9,1.1,1.3 --at temp=-20,27,85
SHMOO_RUN    ?= the last make shmoo

model: layout
	signoff sim $(CONFIG) model --corner tt --out build/model

shmoo: layout
	signoff sim $(CONFIG) model $(SHMOO_POINTS) -j 3 --out build/shmoo & run=$$!; \
	while kill -0 $$run 2>/dev/null; do \
	  sleep 60; \
	  echo "shmoo: $$(ls build/shmoo/spec/model/*/model.log 2>/dev/null | wc -l) of 60 points"; \
	done; \
	wait $$run
	tclsh model/drift_shmoo.tcl collect build/shmoo/spec/model model/drift_parameters.txt
	$(MAKE) shmoo-run shmoo-png

shmoo-run:
	rm -rf build/drift
	tclsh model/drift_shmoo.tcl run model/drift_parameters.txt build/drift

shmoo-png: build/venv/bin/python
	build/venv/bin/python model/shmoo_png.py build/drift/shmoo.csv doc/drift_shmoo.png \
	  --run "$(SHMOO_RUN)"

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

# ----------------------------------------------------------------------------
# Column layout, Magic DRC and picture
# ----------------------------------------------------------------------------
# Magic exits with 0 after a failed script, so every step is judged by the
# files that it must write.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT  := build/layout/hilrow_column
PNG     := doc/hilrow_column.png

layout:
	rm -rf build/layout && mkdir -p build/layout
	$(MAGIC) layout/hilrow_column.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -n 20 build/layout/magic.log; exit 1; }
	test -s build/layout/hilrow_column.gds && test -s build/layout/hilrow_column.mag \
	  || { tail -n 20 build/layout/magic.log; echo "layout: no GDS or .mag written" >&2; exit 1; }

drc: layout
	rm -rf build/drc && mkdir -p build/drc
	HILROW_LAYOUT=$(LAYOUT).mag HILROW_DRC_REPORT=build/drc/magic_drc.txt \
	  $(MAGIC) layout/magic_drc.tcl < /dev/null > build/drc/magic.log 2>&1 \
	  || { tail -n 20 build/drc/magic.log; exit 1; }
	test -f build/drc/magic_drc.txt \
	  || { tail -n 20 build/drc/magic.log; echo "drc: Magic wrote no report" >&2; exit 1; }
	cat build/drc/magic_drc.txt
	tail -n 1 build/drc/magic_drc.txt | grep -qx 'drc total = 0' \
	  || { echo "drc: Magic's full rules find errors" >&2; exit 1; }

rules: layout
	tclsh layout/kit_rules.tcl $(LAYOUT).mag

layout-png: layout
	test -n "$(PYTHON_EXE)" || { echo "layout-png: PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/layout_png.py $(LAYOUT).gds $(PNG)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: layout drc rules
	tests/logic/run.sh
	tclsh tests/macro_post.test
	tclsh tests/leakage_state.test
	tclsh tests/cell_state.test
	tclsh tests/kit_rules.test
	tclsh tests/drift_shmoo.test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
