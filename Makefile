# ----------------------------------------------------------------------
# Makefile  srvco netlists, tests, benches and sign-off
# ----------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/srvco.toml
CROSSINGS := crossings/srvco_crossings.toml
CELLS   := srvco_core srvco_bias srvco_bank srvco_var srvco_buf srvco_kick
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCH   ?= osc
CORNER  ?= tt

.PHONY: all netlist test sim signoff crossings pending clean

# whole circuit at typical, no mismatch samples
all: netlist
	signoff sim $(CONFIG) osc --corner tt --samples 0 --at vdd=1.2

# leaf netlists
# PDK is set here because the machine's default points xschem at another kit.
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --preinit 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

# tests
test: netlist
	$(PYTHON) -m pytest -q tests

# one bench at one corner
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# sign-off, every corner
signoff: netlist
	signoff run $(CONFIG)

# block benches and osc at the crossing corners, outside CI
# A FAIL verdict (exit 1) is a result to record, so only an unreadable
# configuration (exit 2) stops make. The report stays in build/signoff/.
crossings: netlist
	signoff run $(CROSSINGS) $(SIGNOFF_FLAGS) || test $$? -eq 1

pending:
	@cat signoff/pending

clean:
	rm -rf build
