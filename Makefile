# ============================================================================
# Makefile  Regata build, benches and checks
# ============================================================================

BLOCKS  := integrator1 integrator2 comparator dac bias
CONFIGS := signoff/regata.toml signoff/integrator1.toml
CONFIG  ?= signoff/regata.toml
BENCH   ?= tracking
CORNER  ?= tt
CORNERS := tt slow_cold fast_hot
PYTHON  ?= python3

export PDK := ihp-sg13g2

.PHONY: all netlists sim main check test signoff extra coefficients clean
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

# the whole modulator at typical
main: netlists
	signoff sim signoff/regata.toml tracking --corner tt

# decks that no locked row uses yet, at every corner
extra: netlists
	@for bench in step loop_delay; do \
	    for corner in $(CORNERS); do \
	        signoff sim signoff/regata.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done

coefficients:
	$(PYTHON) -m model.coefficients

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, so one failure does not hide the next
signoff: netlists
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

check: netlists
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	exit $$status

clean:
	rm -rf build
