# Fouref build and test rules.
#   make            everything built from source: the generated netlists and the sequencer's cosim library
#   make netlists   spice/fouref_bgcore.spice and spice/fouref_mirror.spice from scripts/gen_core.py
#   make cosim      the sequencer as a d_cosim library for ngspice: build/cosim/fouref_seq_cosim.so
#   make layout     the layouts of the core, the bias generator, the switches and the top cell in build/gds (KLayout,
#                   scripts/layout_*.py), and the top cell's abstract, build/lef/fouref.lef (scripts/write_lef.py)
#   make blocks     the three leaf blocks' layouts alone, which the whole-circuit benches simulate
#   make op         the main job: the op bench at tt (VREF, ibias and supply current), through signoff sim
#   make rules      LU.b and the wide-metal spacing measured on every drawn block and the top (scripts/check_rules.py)
#   make seq        the sequencer's testbench around the model and its reset test, in Icarus (scripts/seq_bench.py)
#   make flow       the sequencer through the kit's stock OpenROAD flow (scripts/flow.sh, flow/), in build/flow
#   make test-unit  the project's own tests (measurement scripts, layout rule script, sequencer cosimulation bench,
#                   sequencer testbench script, flow figures)
#   make signoff    signoff run, whole, on each configuration in signoff/, then the pending list
#   make test       all of it: build, then signoff with the unit tests and the rules behind it (the README's
#                   test command)
#   make droop      outside CI: design review finding 5, the droop bench with the op-amp's offset forced
#                   to +1 mV and -1 mV, tt ss ff, on the schematic (the offset is forced on a device by name)
#   make crossings  outside CI: each block's shortest bench at the crossings of the ranges (doc/crossings.md)
#   make sigma-parts    outside CI: VREF's sigma from the op bench and its split by source, three fixed seeds
#                   of 30 samples at tt on the schematic (the datasheet's table)
#   make model-records  outside CI: the model bench at tt ss ff, then the model's long records with each
#                   corner's fit (scripts/model_records.py: VREF at 1 C steps, VREF per trim code, PSRR per
#                   decade, start-up)
#   make clean      removes what these rules built

NGSPICE := ngspice
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
PYTHON  ?= python3

COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/fouref_seq_cosim.so
COSIM_SRC := rtl/fouref_seq_cosim.sv rtl/fouref_seq.sv
GENERATED := spice/fouref_bgcore.spice spice/fouref_mirror.spice
BLOCKS    := fouref_core fouref_bias fouref_switches
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
TOP_GDS   := build/gds/fouref.gds
TOP_LEF   := build/lef/fouref.lef
CONFIGS   := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

# Passed to Verilator through vlnggen. --x-initial-edge: the async reset of a flop fires on its
# first evaluation when en starts low, so the outputs are the reset ones (pd = 1) from t = 0 and
# not Verilator's all-zero start until the first clock edge.
VL_FLAGS := --x-initial-edge --top-module fouref_seq_cosim

.PHONY: all netlists cosim layout blocks op rules seq flow droop crossings sigma-parts model-records test-unit \
	signoff test clean

all: netlists cosim layout

# The generated netlists are committed beside their generator; this rule rewrites them and fails if
# the committed copies differ from what the generator types out now.
netlists:
	$(PYTHON) scripts/gen_core.py
	git diff --exit-code -- $(GENERATED) || { echo "generated netlists differ from the committed ones"; exit 1; }

cosim: $(COSIM_SO)

# The kit's PCells need its KLayout folder on KLAYOUT_PATH; the scripts read the sizes from
# scripts/gen_core.py and the blocks' netlists. Give each build its own TMPDIR, because the kit's PCell
# library writes and deletes a fixed file in the temporary folder, and two builds side by side
# (signoff's fault copies) raced on it.
KLAYOUT_RUN := mkdir -p build/tmp && TMPDIR=$(abspath build/tmp) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON)
CORE_SOURCES := scripts/layout_core.py scripts/gen_core.py spice/fouref_opamp.spice spice/fouref_mirror.spice
layout: blocks $(TOP_GDS) $(TOP_LEF)
blocks: $(BLOCK_GDS)

build/gds/fouref_core.gds: $(CORE_SOURCES)
	$(KLAYOUT_RUN) scripts/layout_core.py

build/gds/fouref_bias.gds: scripts/layout_bias.py scripts/layout_core.py spice/fouref_bias.spice
	$(KLAYOUT_RUN) scripts/layout_bias.py

build/gds/fouref_switches.gds: scripts/layout_switches.py scripts/layout_core.py spice/fouref_switches.spice
	$(KLAYOUT_RUN) scripts/layout_switches.py

$(TOP_GDS): scripts/layout_top.py scripts/layout_bias.py scripts/layout_switches.py $(CORE_SOURCES) \
		spice/fouref_bias.spice spice/fouref_switches.spice
	$(KLAYOUT_RUN) scripts/layout_top.py

$(TOP_LEF): $(TOP_GDS) scripts/write_lef.py
	$(KLAYOUT_PYTHON) scripts/write_lef.py $(TOP_GDS) fouref $@

# vlnggen names its output after the first argument ending in ".v" (with none it writes a
# hidden ".so"), and works in the current folder, so it runs in a fresh $(COSIM_DIR) on a ".v"
# link to the wrapper. It exits 0 even when Verilator or g++ fails: the test -f catches that.
$(COSIM_SO): $(COSIM_SRC) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/fouref_seq_cosim.sv $(COSIM_DIR)/fouref_seq_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) $(VLNGGEN) -- $(VL_FLAGS) fouref_seq_cosim.v ../../rtl/fouref_seq.sv \
		</dev/null >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

op: all
	signoff sim signoff/fouref.toml op --corner tt --samples 0

RULES = for cell in $(BLOCKS) fouref; do $(1) $(PYTHON) scripts/check_rules.py build/gds/$$cell.gds $$cell || exit 1; done
rules: layout
	@$(call RULES)

seq:
	$(PYTHON) scripts/seq_bench.py

flow:
	bash scripts/flow.sh

# Recorded runs: none of them is part of CI; each leaves its log under build/ and doc/ holds the figures.
SIM := signoff sim signoff/fouref.toml
RUNS := build/runs

droop: all
	@mkdir -p $(RUNS)
	@for c in tt ss ff; do for o in 1m -1m; do \
		$(SIM) droop --corner $$c --schematic --samples 0 --at offset=$$o -j 1 --out $(RUNS)/droop_$${c}_$$o \
			| tee -a $(RUNS)/droop.log | grep '^droop' || exit 1; done; done

# Each block's shortest bench: op (whole circuit), tc, psrr, stab, noise (core), idd (supply current), bias_start (PTAT
# generator), coldstart (switches and start-up sensor), and startup (sequencer and pre-charge) at the
# fast clock with 50 pF on vref, both ramps. The passive crossings are corners of benches/crossings.toml;
# supply and temperature crossings are --at on a locked corner.
CROSS_BENCHES := op tc psrr stab noise bias_start coldstart idd
CROSS_SIM := signoff sim benches/crossings.toml $(CROSS_BENCHES) --samples 0 -j 2
CROSS_START := signoff sim benches/crossings.toml startup --samples 0 -j 2 --at fclk=1.2meg --at cload=50p
cross = $(CROSS_SIM) $(1) --out $(RUNS)/cross_$(2) | tee $(RUNS)/cross_$(2).log && \
	$(CROSS_START) $(1) --out $(RUNS)/start_$(2) | tee $(RUNS)/start_$(2).log
crossings: all
	@mkdir -p $(RUNS)
	$(call cross,--corner ss --at temp=100,ss_hot)
	$(call cross,--corner ff --at temp=0,ff_cold)
	$(call cross,--corner ff --at vdd=1.08,ff_low)
	$(call cross,--corner ss_bcs,ss_bcs)
	$(call cross,--corner ff_wcs,ff_wcs)

# Seed set 1 is the default one, the sigma row's own 30 samples.
SIGMA_SEEDS := 1 2 3
sigma-parts: all
	@mkdir -p $(RUNS)
	@for s in $(SIGMA_SEEDS); do seed=$$([ $$s = 1 ] || echo "--seed $$s"); \
		$(SIM) op --corner tt --schematic --samples 30 $$seed -j 2 --out $(RUNS)/sigma_seed$$s \
			| tee $(RUNS)/sigma_seed$$s.log; \
		signoff sim benches/sigma_parts.toml sigma_parts --corner tt --schematic --samples 30 $$seed -j 2 \
			--out $(RUNS)/sigma_parts_seed$$s | tee $(RUNS)/sigma_parts_seed$$s.log; done
	$(PYTHON) scripts/sigma_table.py $(foreach s,$(SIGMA_SEEDS),$(RUNS)/sigma_parts_seed$(s)/spec/sigma_parts) \
		--op $(foreach s,$(SIGMA_SEEDS),$(RUNS)/sigma_seed$(s)/spec/op) | tee $(RUNS)/sigma_table.md

model-records: all
	@mkdir -p $(RUNS)
	$(SIM) model --corner tt,ss,ff -j 3 --out $(RUNS)/model | tee $(RUNS)/model.log
	@for c in tt ss ff; do echo "== $$c"; \
		$(PYTHON) scripts/model_records.py --params $(RUNS)/model/spec/model/$$c/model_params.txt \
			--out $(RUNS)/records_$$c | tee $(RUNS)/records_$$c.log || exit 1; done

UNIT_TESTS = $(1) $(PYTHON) -m pytest -v tests
test-unit: all
	$(call UNIT_TESTS)

# Each configuration whole; the make fails if any verdict is FAIL or ERROR (signoff's exit code).
# Run the main configuration in front, and the others one after another behind it at a lower priority on
# a quarter of the cores. They take the cores that the main one leaves idle, above all while its planted
# faults run, without slowing its rows much. Their output is printed once they end.
MAIN_CONFIG  := signoff/fouref.toml
# longest first: the crossings and the top
SIDE_CONFIGS := $(filter %_cross.toml %_top.toml,$(CONFIGS)) \
	$(filter-out $(MAIN_CONFIG) %_cross.toml %_top.toml,$(CONFIGS))
SIDE_CORES   := $(shell n=$$(nproc); echo $$(( n / 4 > 1 ? n / 4 : 1 )))
SIDE_NICE    := nice -n 5
SIDE_LOG     := build/behind.log
SIDE_RUNS     = for c in $(SIDE_CONFIGS); do echo "== signoff run $$c -j $(SIDE_CORES) ($$(date +%T))"; \
	$(SIDE_NICE) signoff run -j $(SIDE_CORES) $$c || exit 1; done

# $(call behind,COMMANDS) runs the main configuration with COMMANDS behind it
behind = @mkdir -p build; ( $(1) ) > $(SIDE_LOG) 2>&1 & side=$$!; \
	echo "== signoff run $(MAIN_CONFIG) ($$(date +%T)), the rest behind it"; \
	signoff run $(MAIN_CONFIG); main=$$?; \
	wait $$side; rest=$$?; \
	echo "== behind it ($$(date +%T))"; cat $(SIDE_LOG); \
	[ $$main = 0 ] && [ $$rest = 0 ]
PENDING = @echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

signoff: all
	$(call behind,$(SIDE_RUNS))
	$(PENDING)

# run the project's own tests and the rule script behind the main configuration too
# They are called here and not through their targets, because a second make would run netlists again,
# which rewrites the generated netlists and rebuilds the core's layout under the running sign-off.
test: all
	$(call behind,$(call UNIT_TESTS,$(SIDE_NICE)) && $(call RULES,$(SIDE_NICE)) && $(SIDE_RUNS))
	$(PENDING)

clean:
	rm -rf build
