# ---------------------------------------------------------------------------
# Makefile  netlists, tests and benches of the Dolstep modulator
# ---------------------------------------------------------------------------
SHELL        := /bin/bash
PYTHON       ?= python3
CONFIG       ?= signoff/dolstep.toml
BENCH        ?= modulator_sine
CORNER       ?= tt
XSCHEMRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES       := $(basename $(notdir $(wildcard xschem/*.sch)))
CONTROLS     := ota_control4 ota_control2
XSCHEM_NETS  := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
LOGIC_NETS   := $(addprefix build/logic/,$(addsuffix .spice,$(CONTROLS)))
LAYOUTS      := $(addprefix build/layout/,$(addsuffix .gds,$(basename $(notdir $(wildcard layout/*.tcl)))))
SEQ_RESULTS  := build/flow/sequencer/results/sky130hd/sequencer/base
SEQ_PORTS    := VDD VSS CLK PD EN_BIAS RST_INT VALID

.PHONY: kick-sweep sndr-sweep all deps netlists layout test sim sine signoff seq-pd-current clean

all: netlists

# ---------------------------------------------------------------- set-up
deps:
	@for tool in ngspice xschem iverilog magic signoff yosys openroad klayout; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- netlists
netlists: $(XSCHEM_NETS) $(LOGIC_NETS) $(LAYOUTS) build/logic/sequencer.spice

# xschem needs its own folder in HOME, and memory undo when runs overlap
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*" >&2; rm -f $@; exit 1; }

build/logic/%.spice: logic/%.v tools/v2spice.py
	@mkdir -p build/logic
	$(PYTHON) tools/v2spice.py $< -o $@

# The routed sequencer comes from the same script as the seq_flow bench,
# about 80 s on one core. Its final netlist holds the clock-tree and hold
# buffers, and no tap or fill cells, which have no devices.
$(SEQ_RESULTS)/6_final.v: logic/sequencer.sv flow/sequencer/config.mk flow/sequencer/constraint.sdc \
                          benches/seq_flow.sh dolstep/flow_report.py
	@mkdir -p build
	env -u SIGNOFF_DIR bash benches/seq_flow.sh > build/seq_flow.log 2>&1 \
	    || { tail -40 build/seq_flow.log >&2; exit 1; }

build/logic/sequencer.spice: $(SEQ_RESULTS)/6_final.v tools/v2spice.py
	@mkdir -p build/logic
	$(PYTHON) tools/v2spice.py $< --supplies VDD VSS --ports "$(SEQ_PORTS)" -o $@

# ---------------------------------------------------------------- layout
layout: $(LAYOUTS)

# a failed Magic run leaves no GDS behind
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	    || { cat build/layout/$*.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@" >&2; cat build/layout/$*.log >&2; exit 1; }

# ---------------------------------------------------------------- checks
test: deps netlists
	$(PYTHON) -m pytest -q tests

sim: deps netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

sine: deps netlists
	signoff sim $(CONFIG) modulator_sine --corner tt

signoff: deps netlists
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS    := ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSS_BENCHES ?= finest_step ota1_step cm_step wakeup

crossings: deps netlists
	@for corner in $(CROSSINGS); do \
	    signoff sim crossings/comparator_crossings.toml comparator_offset --corner $$corner \
	        --out build/crossings/comparator_offset_$$corner | tee build/crossings_comparator_offset_$$corner.log; \
	    for bench in $(CROSS_BENCHES); do \
	        signoff sim crossings/crossings.toml $$bench --corner $$corner \
	            --out build/crossings/$${bench}_$$corner | tee build/crossings_$${bench}_$$corner.log; \
	    done; \
	done

# review case T1: first-OTA kicks of every alignment at ss_cold, six runs at
# once (one ngspice thread each), outside CI
KICK_SETS := 0 1 2 3 4 5

kick-sweep: deps netlists
	@mkdir -p build/kick_sweep
	@for set in $(KICK_SETS); do \
	    signoff sim sweeps/kick_sweep.toml ota1_kick_sweep --corner ss_cold --at kick_set=$$set \
	        --out build/kick_sweep/set$$set > build/kick_sweep/set$$set.log 2>&1 & \
	done; wait; status=0; \
	for set in $(KICK_SETS); do \
	    grep -H "^ota1_kick_sweep ss_cold kick_set=.*done_ns=" build/kick_sweep/set$$set.log || status=1; \
	done; exit $$status

# sequencer cells alone in power-down at ff_hot, outside CI
seq-pd-current: build/logic/sequencer.spice
	@mkdir -p build/seq_pd_current
	sed -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' -e 's|$$ROOT|$(CURDIR)|g' benches/seq_pd_current.sp \
	    > build/seq_pd_current/seq_pd_current.sp
	cd build/seq_pd_current && ngspice -b seq_pd_current.sp > seq_pd_current.log 2>&1
	@grep -E '^(pd_current_ua|leakage_ua) = [-0-9.e+]+$$' build/seq_pd_current/seq_pd_current.log \
	    && grep -Eq '^pd_current_ua = ' build/seq_pd_current/seq_pd_current.log \
	    || { echo "seq-pd-current: no pd_current_ua" >&2; exit 1; }

SWEEP_CORNERS ?= tt ss_cold ff_hot
SWEEP_SAMPLES ?= 32768

# SNDR against amplitude on the model, outside CI. Each corner's block decks
# run first through the sndr bench, and their results feed the sweep.
sndr-sweep: deps netlists
	@for corner in $(SWEEP_CORNERS); do \
	    signoff sim $(CONFIG) sndr --corner $$corner --out build/sndr_sweep/blocks_$$corner \
	        > build/sndr_sweep_blocks_$$corner.log 2>&1 \
	        || { cat build/sndr_sweep_blocks_$$corner.log >&2; exit 1; }; \
	done
	$(PYTHON) -m dolstep.model sweep \
	    $(foreach corner,$(SWEEP_CORNERS),--blocks build/sndr_sweep/blocks_$(corner)/spec/sndr/$(corner)/blocks.json) \
	    --samples $(SWEEP_SAMPLES) \
	    --work build/sndr_sweep --csv build/sndr_sweep/sndr_sweep.csv --png build/sndr_sweep/sndr_sweep.png

clean:
	rm -rf build spec
