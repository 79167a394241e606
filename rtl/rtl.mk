# The logic (rtl/): its d_cosim library for the loop decks, its checks and its tests.
# Included by the top Makefile (which sets BUILD and PY).
#
#   make cosim       build/cosim/fracn_cosim.so: benches/logic_cosim.sv and the RTL through
#                    ngspice's Verilator script, for benches/logic.inc
#   make test-rtl    lint (Verilator -Wall), synthesis (yosys read_slang), Icarus compile, then the
#                    tests of tests/rtl/: the reset test in Icarus and the sequence test in Icarus
#                    (short windows) and built with Verilator (full windows)
#   make logic-demo  benches/logic_demo.sp at tt in build/logic_demo

RTL_SRC     := rtl/fracn_rst_sync.sv rtl/fracn_sync.sv rtl/fracn_handshake.sv rtl/fracn_divcount.sv \
               rtl/fracn_watchdog.sv rtl/fracn_apb.sv rtl/fracn_seq.sv rtl/fracn_pump.sv \
               rtl/fracn_mash.sv rtl/fracn_ptr.sv rtl/fracn_logic.sv
RTL_TOP     := fracn_logic
RTL_OUT     := $(BUILD)/rtl
COSIM_DIR   := $(BUILD)/cosim
COSIM_SO    := $(COSIM_DIR)/fracn_cosim.so
VLNGGEN     ?= /usr/local/share/ngspice/scripts/vlnggen
VERILATOR   ?= verilator
IVERILOG    ?= iverilog
VVP         ?= vvp
YOSYS       ?= yosys
# Windows of the sequence test, in divider cycles (see tests/rtl/tb_fracn_seq.sv)
RTL_SHORT   := +cycles_phase=4096 +cycles_fallback=4096
RTL_LONG    := +cycles_phase=65536 +cycles_fallback=262144

.PHONY: cosim test-rtl lint-rtl synth-rtl logic-demo

# --- the d_cosim library -------------------------------------------------------------------
# vlnggen works in the folder it is started in ($(COSIM_DIR)/vlnggen, its own) and names its
# output after the first argument ending in ".v"; there is none, so it writes ".so", which is
# moved to $(COSIM_SO). -Wall: any Verilator warning stops the build. Other bench parts built
# for d_cosim live beside it in $(COSIM_DIR): the spur bench's sequencer (benches/steps_seq.v,
# Icarus, simulation="ivlng"), built here when its source is there because `make cosim` is what
# benches/measure asks for.
STEPS_SEQ   := $(if $(wildcard benches/steps_seq.v),$(COSIM_DIR)/steps_seq.vvp)

cosim: $(COSIM_SO) $(STEPS_SEQ)

$(COSIM_SO): $(RTL_SRC) benches/logic_cosim.sv rtl/rtl.mk
	rm -rf $(COSIM_DIR)/vlnggen $(COSIM_SO)
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && ngspice -b $(VLNGGEN) -- --top-module logic_cosim -Wall \
	  $(addprefix $(CURDIR)/,$(RTL_SRC)) $(CURDIR)/benches/logic_cosim.sv > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	@cd $(COSIM_DIR)/vlnggen && so=$$(ls -A | grep '\.so$$' | head -1) && test -n "$$so" \
	  || { echo "cosim: vlnggen made no library; see $(COSIM_DIR)/vlnggen/vlnggen.log" >&2; exit 1; }; \
	  mv -- "$$so" ../fracn_cosim.so
	@echo "cosim: $(COSIM_SO)"

$(COSIM_DIR)/steps_seq.vvp: benches/steps_seq.v
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -o $@ $<

# --- checks of the RTL itself ----------------------------------------------------------------
lint-rtl:
	$(VERILATOR) --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SRC)
	$(VERILATOR) --lint-only -Wall --top-module logic_cosim $(RTL_SRC) benches/logic_cosim.sv

synth-rtl:
	mkdir -p $(RTL_OUT)
	$(YOSYS) -q -l $(RTL_OUT)/synth.log -p "read_slang $(RTL_SRC); synth -top $(RTL_TOP); check -assert; stat" > /dev/null
	@echo "synth-rtl: yosys read_slang and synth -top $(RTL_TOP) pass ($(RTL_OUT)/synth.log)"

# --- tests -----------------------------------------------------------------------------------
$(RTL_OUT)/tb_reset.vvp: $(RTL_SRC) tests/rtl/tb_fracn_reset.sv
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL_SRC) tests/rtl/tb_fracn_reset.sv

$(RTL_OUT)/tb_seq.vvp: $(RTL_SRC) tests/rtl/tb_fracn_seq.sv
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL_SRC) tests/rtl/tb_fracn_seq.sv

$(RTL_OUT)/vl_seq/tb_seq: $(RTL_SRC) tests/rtl/tb_fracn_seq.sv
	rm -rf $(RTL_OUT)/vl_seq
	mkdir -p $(RTL_OUT)
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal --top-module tb_fracn_seq -Mdir $(RTL_OUT)/vl_seq \
	  -o tb_seq $(RTL_SRC) tests/rtl/tb_fracn_seq.sv > $(RTL_OUT)/vl_seq.log 2>&1 \
	  || { tail -30 $(RTL_OUT)/vl_seq.log; exit 1; }

# Each run's log is kept in $(RTL_OUT); the last line is the totals of all three runs.
test-rtl: lint-rtl synth-rtl $(RTL_OUT)/tb_reset.vvp $(RTL_OUT)/tb_seq.vvp $(RTL_OUT)/vl_seq/tb_seq
	@set -o pipefail; fail=0; \
	$(VVP) -n $(RTL_OUT)/tb_reset.vvp | tee $(RTL_OUT)/reset.log | grep -v '^  ' || fail=1; \
	$(VVP) -n $(RTL_OUT)/tb_seq.vvp +tag=rtl_seq_icarus $(RTL_SHORT) > $(RTL_OUT)/seq_icarus.log || fail=1; \
	grep -E '^(rtl_seq|  (FAIL|LISTED))' $(RTL_OUT)/seq_icarus.log; \
	$(RTL_OUT)/vl_seq/tb_seq +tag=rtl_seq_verilator $(RTL_LONG) > $(RTL_OUT)/seq_verilator.log || fail=1; \
	grep -E '^(rtl_seq|  (FAIL|LISTED))' $(RTL_OUT)/seq_verilator.log; \
	cat $(RTL_OUT)/reset.log $(RTL_OUT)/seq_icarus.log $(RTL_OUT)/seq_verilator.log \
	  | sed -n 's/^rtl_[a-z_]*: \([0-9]*\) passed, \([0-9]*\) failed$$/\1 \2/p' \
	  | awk -v f=$$fail '{p += $$1; q += $$2; n++} END {if (n != 3) {q += 3 - n; print "test-rtl: a run printed no totals"} \
	      print "test-rtl: " p " passed, " q " failed"; exit (q > 0 || f) ? 1 : 0}'

# --- the demonstration deck ------------------------------------------------------------------
logic-demo: $(COSIM_SO)
	mkdir -p $(BUILD)/logic_demo
	ln -sf $(CURDIR)/$(COSIM_SO) $(BUILD)/logic_demo/fracn_cosim.so
	cp tests/cases/logic_demo_presets.txt $(BUILD)/logic_demo/presets.txt
	$(PY) benches/sim benches/logic_demo.sp --corner tt --out $(BUILD)/logic_demo
