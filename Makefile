# ============================================================================
# Makefile  Regata build, benches and checks
# ============================================================================

BLOCKS  := integrator1 integrator2 comparator dac bias
CONFIG  := signoff/regata.toml
BENCH   ?= tracking
CORNER  ?= tt
PYTHON  ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlists sim check main test clean
.SECONDEXPANSION:

all: netlists

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(BLOCKS:%=build/netlist/%.spice)

build/netlist/%.spice: scripts/netlist.sh $$(wildcard spice/%.spice) $$(wildcard xschem/%/*.sch)
	scripts/netlist.sh $*

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# one bench at one corner while designing
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
