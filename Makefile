# PEARL build and verification
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEM  := xschem --rcfile xschem/xschemrc -n -s -q -x
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/xschem/%.spice)
CONFIG  := signoff/pearl.toml
CORNER  ?= tt

.PHONY: all netlists sim test signoff clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLIST)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $<
	@test -s $@

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: netlists
	/usr/bin/python3 -m pytest -q tests
	signoff run $(CONFIG)

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
