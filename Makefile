# Fouref build rules.
#   make cosim   the sequencer as a d_cosim library for ngspice: build/cosim/fouref_seq_cosim.so
#   make clean   removes what these rules built

NGSPICE := ngspice
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/fouref_seq_cosim.so
COSIM_SRC := rtl/fouref_seq_cosim.sv rtl/fouref_seq.sv

# Passed to Verilator through vlnggen. --x-initial-edge: the async reset of a flop fires on its
# first evaluation when en starts low, so the outputs are the reset ones (pd = 1) from t = 0 and
# not Verilator's all-zero start until the first clock edge.
VL_FLAGS := --x-initial-edge --top-module fouref_seq_cosim

.PHONY: cosim clean

cosim: $(COSIM_SO)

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

clean:
	rm -rf $(COSIM_DIR)
