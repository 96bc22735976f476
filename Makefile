# ---------------------------------------------------------------------------
# Makefile  build, simulate and test cahoot-rail
# ---------------------------------------------------------------------------

CONFIG     := signoff/cahoot_rail.toml
CORNER     := tt

GENERATORS := $(wildcard cells/*_gen.tcl)
GENERATED  := $(GENERATORS:cells/%_gen.tcl=cells/%.spice)
MODELS     := $(wildcard model/*.va)
OSDI       := $(MODELS:model/%.va=build/model/%.osdi)

.PHONY: build sim test crossings clean
.DELETE_ON_ERROR:

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

build: $(GENERATED) $(OSDI)
ifeq ($(GENERATORS),)
	@echo "build: no cells/*_gen.tcl yet, so no cell is generated"
endif
ifeq ($(MODELS),)
	@echo "build: no model/*.va yet, so no model is compiled"
endif

$(GENERATED): cells/%.spice: cells/%_gen.tcl
	tclsh $<
	@test -f $@ || { echo "$< did not write $@" >&2; exit 1; }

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

# Every row at the locked corners and six crossings, by hand and outside CI
crossings: build
	signoff run crossings/crossings.toml

clean:
	rm -rf build spec
