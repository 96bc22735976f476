# ---------------------------------------------------------------------------
# Makefile  build, simulate and test cahoot-rail
# ---------------------------------------------------------------------------

CONFIG     := signoff/cahoot_rail.toml
CORNER     := tt

GENERATORS := $(wildcard cells/*_gen.tcl)
GENERATED  := $(GENERATORS:cells/%_gen.tcl=cells/%.spice)
MODELS     := $(wildcard model/*.va)
OSDI       := $(MODELS:model/%.va=build/model/%.osdi)
LAYOUTS    := $(wildcard layout/*.tcl)
LAYOUT_LIB := $(wildcard layout/lib/*.tcl)
GDS        := $(LAYOUTS:layout/%.tcl=build/gds/%.gds)

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: build layout pictures sim test crossings mismatch curves longstep ripple modeltime clean
.DELETE_ON_ERROR:

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

build: $(GENERATED) $(OSDI) layout
ifeq ($(GENERATORS),)
	@echo "build: no cells/*_gen.tcl yet, so no cell is generated"
endif
ifeq ($(MODELS),)
	@echo "build: no model/*.va yet, so no model is compiled"
endif

$(GENERATED): cells/%.spice: cells/%_gen.tcl
	tclsh $<
	@test -f $@ || { echo "$< did not write $@" >&2; exit 1; }

# Magic draws each layout from the kit's generators, and EXTBlock, which it
# leaves out, is then added over the rppd resistors. Magic exits with status
# 0 after a Tcl error, so the old GDS is removed first and a run that writes
# none fails. The capacitor scripts take their sizes from the schematic, so
# every layout is redrawn when its schematic changes.
layout: $(GDS)

build/gds/%.gds: layout/%.tcl cells/%.spice $(LAYOUT_LIB) scripts/gds_extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@test -f $@ || { echo "$< wrote no $@, see build/gds/$*.log" >&2; exit 1; }
	$(PYTHON_EXE) scripts/gds_extblock.py $@

# Layout pictures for the docs, made by hand and committed
pictures: layout
	@set -e; for gds in $(GDS); do \
	    $(PYTHON_EXE) scripts/layout_png.py $$gds doc/$$(basename $$gds .gds)_layout.png; \
	done

# OpenVAF compiles for the host CPU by default, which is -march=native in
# effect. Generic code is asked for, so the model loads on every machine.
build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $<

# ---------------------------------------------------------------------------
# Typical-corner benches
# ---------------------------------------------------------------------------

# Each [[bench]] of the configuration starts with its name line
sim: build
	@set -e; \
	name=$$(basename $(CONFIG) .toml); \
	benches=$$(sed -n '/^\[\[bench\]\]/{n;s/^name *= *"\([^"]*\)".*/\1/p;}' $(CONFIG)); \
	if [ -z "$$benches" ]; then echo "sim: $(CONFIG) has no [[bench]]" >&2; exit 1; fi; \
	status=0; \
	for bench in $$benches; do \
	    echo "== signoff sim $(CONFIG) $$bench --corner $(CORNER)"; \
	    signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; \
	    table=build/signoff/$$name.sim.$$bench/spec/table.md; \
	    if [ -f $$table ]; then echo "== $$table"; cat $$table; \
	    else echo "sim: $$bench left no $$table" >&2; status=1; fi; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: build
	tclsh scripts/test.tcl

# Every row at the locked corners and ten crossings, by hand and outside CI
crossings: build
	signoff run crossings/crossings.toml

# 30 mismatch samples of each bench at its worst load and capacitance, at tt
# and at its worst locked corner, by hand and outside CI. startup takes its
# samples from its own rows, and so does slewidle at ff_hot. Each run's
# table lines go to build/mismatch/.
MISMATCH_RUNS := loop:tt:iload=0,cload=200p loop:ff_hot:iload=0,cload=200p \
    psrr:tt:iload=10m,cload=200p psrr:ss_cold:iload=10m,cload=200p \
    loadstep:tt:cload=200p loadstep:ff_hot:cload=200p \
    dropout:ss_cold: iq:tt: iq:ff_hot: \
    regulation:tt:iload=10m,vdd=1.62 regulation:ff_hot:iload=10m,vdd=1.62 \
    startup:tt: startup:ss_cold: nobias:tt:rbias=1T nobias:ff_hot:rbias=1T \
    slewidle:tt: slewidle:ff_hot: loadrepeat:tt:vdd=1.98,cload=50p \
    loadrepeat:ss_cold:vdd=1.98,cload=50p
JOBS          ?= 6

mismatch: build
	@mkdir -p build/mismatch
	@: > build/mismatch/table.txt
	@set -e; for run in $(MISMATCH_RUNS); do \
	    bench=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
	    samples="--samples 30"; \
	    case $$bench:$$corner in startup:*|slewidle:ff_hot) samples="";; esac; \
	    echo "== $$bench $$corner $$at"; \
	    options=""; for pair in $$(echo $$at | tr , ' '); do options="$$options --at $$pair"; done; \
	    signoff sim $(CONFIG) $$bench --corner $$corner $$options $$samples -j $(JOBS) \
	        > build/mismatch/$$bench.$$corner.log 2>&1 || true; \
	    tclsh scripts/mismatch_table.tcl build/signoff/cahoot_rail.sim.$$bench/spec $$bench "$$corner*" \
	        > build/mismatch/$$bench.$$corner.table; \
	    cat build/mismatch/$$bench.$$corner.table | tee -a build/mismatch/table.txt; \
	done

# Datasheet curves at tt, by hand and outside CI. Each bench writes its
# waveform with curves=1, without mismatch samples, and matplotlib, which the project needs only here,
# is installed into build/venv.
CURVE_RUNS := loop:iload=0,10m:cload=200p psrr:iload=0,1m,10m:cload=200p \
    loadstep:cload=50p,200p startup:iload=0,10m:cload=200p
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

curves: build $(PLOT_PYTHON)
	@set -e; for run in $(CURVE_RUNS); do \
	    bench=$${run%%:*}; options="--at curves=1"; \
	    for pair in $$(echo $${run#*:} | tr : ' '); do options="$$options --at $$pair"; done; \
	    echo "== signoff sim $(CONFIG) $$bench --corner tt $$options"; \
	    signoff sim $(CONFIG) $$bench --corner tt $$options --samples 0 -j $(JOBS) > build/curves.$$bench.log 2>&1 \
	        || echo "   a row missed or a run failed, see build/curves.$$bench.log"; \
	done
	signoff sim $(CONFIG) trim --corner tt -j $(JOBS) > build/curves.trim.log 2>&1 \
	    || echo "   a row missed or a run failed, see build/curves.trim.log"
	$(PLOT_PYTHON) scripts/plot_curves.py build/signoff doc

# ---------------------------------------------------------------------------
# Long runs on the model
# ---------------------------------------------------------------------------

# By hand and outside CI, at tt. Each takes the model's parameters from the
# model bench's run folder and runs that bench first when none is there.
# Results go to build/longruns/.
longstep: build
	tclsh longruns/longstep.tcl

ripple: build $(PLOT_PYTHON)
	tclsh longruns/ripple.tcl
	$(PLOT_PYTHON) longruns/plot_ripple.py build/longruns/ripple doc/model_ripple.png

modeltime: build
	tclsh longruns/modeltime.tcl

# Characteristics tables of the datasheet, from the signoff runs of the last
# make test (build/signoff/NAME). RUN names that run in each table.
RUN ?= make test in this tree
DATASHEET_CONFIGS := cahoot_rail cahoot_rail_margin ldo_bias ldo_ea ldo_slew ldo_divider ldo_miller ldo_feedforward

datasheet:
	@set -e; for name in $(DATASHEET_CONFIGS); do \
	    tclsh scripts/datasheet_rows.tcl build/signoff/$$name "$(RUN)" > doc/datasheet_rows_$$name.rst; \
	    echo "wrote doc/datasheet_rows_$$name.rst"; \
	done

clean:
	rm -rf build spec
