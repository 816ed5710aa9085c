# PEARL build and verification
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3

XSCHEM  := xschem --rcfile xschem/xschemrc -n -s -q -x
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/xschem/%.spice)
CONFIG  := signoff/pearl.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/layout/pearl_core.gds
LAYOUTS := $(sort $(GDS) $(shell grep -ho '"[^"]*\.gds"' signoff/*.toml | tr -d '"'))
CORNER  ?= tt

.PHONY: all netlists sim test signoff layout logic flow clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLIST)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $<
	@test -s $@

# Every target that simulates builds what the configurations name, since signoff stops on a missing layout.
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The other configurations run side by side with signoff/pearl.toml, each into its own log, which is printed
# whole once all have ended; any failure fails the target.
OTHERS := $(filter-out $(CONFIG),$(CONFIGS))
test: netlists layout
	/usr/bin/python3 -m pytest -q tests
	$(PYTHON_EXE) tools/rules.py $(GDS)
	@mkdir -p build
	@pids=""; for config in $(OTHERS); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; signoff run $(CONFIG) || status=1; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHERS); do echo "signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

signoff: netlists layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout $(PYTHON_EXE) $< $@

# band search bench and reset test, Icarus
logic:
	sh benches/logic.sh

# SEARCH LOGIC THROUGH OPENROAD
flow:
	/usr/bin/python3 flow/pearl_flow.py

# CROSSING CORNERS AND MISMATCH, outside CI
JOBS             ?= 3
CROSSING_CORNERS := ss_cold_1v32,ff_hot_1v08,ff_wcs_cold_1v08,ff_wcs_cold_1v32,ff_wcs_hot_1v08,ff_wcs_hot_1v32,ss_bcs_cold_1v08,ss_bcs_cold_1v32,ss_bcs_hot_1v08,ss_bcs_hot_1v32
# Every bench that holds a row at corners, the swing bench with --samples 0 at the nominal device models.
# The model bench runs six ngspice processes of its own at each corner.
CROSSING_BENCHES := vco startup loop bands swing power pushing gain idle model
CROSSING_RUN     := signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	-j $(JOBS) --out build/crossings
MC_CORNERS       := ss_cold,ss_hot,tt,ff_cold,ff_hot
MC_SAMPLES       := 30
MC_RUN           := signoff sim $(CONFIG) swing --corner $(MC_CORNERS) --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc

.PHONY: crossings mc

# signoff exits 1 when a bench fails, so summary.py judges the run and names every failure
crossings: netlists layout
	rm -rf build/crossings build/crossings.log
	-$(CROSSING_RUN) | tee build/crossings.log
	/usr/bin/python3 tools/summary.py crossings build/crossings --config benches/crossings.toml \
		--corners $(CROSSING_CORNERS) --benches "$(CROSSING_BENCHES)" --command "$(CROSSING_RUN)" \
		--log build/crossings.log --out doc/crossings.md

mc: netlists layout
	rm -rf build/mc build/mc.log
	-$(MC_RUN) | tee build/mc.log
	/usr/bin/python3 tools/summary.py mc build/mc --config $(CONFIG) --corners $(MC_CORNERS) \
		--samples $(MC_SAMPLES) --command "$(MC_RUN)" --log build/mc.log --out doc/mismatch.md

clean:
	rm -rf build

# MODEL BENCH AND ITS PARAMETER FILES, outside CI
# The logic bench has no corners, so it reads the parameter files committed here.
comma         := ,
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: model-params

# signoff exits 1 when a row is missed, and the parameter files are written before the rows are judged
model-params: netlists layout
	rm -rf build/model_params
	-signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(JOBS) --out build/model_params
	@mkdir -p model/params
	for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
		cp build/model_params/spec/model/$$corner/pearl_vco_model.txt model/params/$$corner.txt || exit 1; \
	done
