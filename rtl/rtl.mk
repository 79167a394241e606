# ------------------------------------------------------------------------------------------------
# rtl.mk: builds and tests of the logic
# ------------------------------------------------------------------------------------------------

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

.PHONY: cosim test-rtl lint-rtl synth-rtl logic-bench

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

$(RTL_OUT)/tb_pump.vvp: rtl/fracn_pump.sv tests/rtl/tb_fracn_pump.sv
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/fracn_pump.sv tests/rtl/tb_fracn_pump.sv

$(RTL_OUT)/tb_seq.vvp: $(RTL_SRC) tests/rtl/tb_fracn_seq.sv
	mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL_SRC) tests/rtl/tb_fracn_seq.sv

$(RTL_OUT)/vl_seq/tb_seq: $(RTL_SRC) tests/rtl/tb_fracn_seq.sv
	rm -rf $(RTL_OUT)/vl_seq
	mkdir -p $(RTL_OUT)
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal --top-module tb_fracn_seq -Mdir $(RTL_OUT)/vl_seq \
	  -o tb_seq $(RTL_SRC) tests/rtl/tb_fracn_seq.sv > $(RTL_OUT)/vl_seq.log 2>&1 \
	  || { tail -30 $(RTL_OUT)/vl_seq.log; exit 1; }

# Each run's log is kept in $(RTL_OUT); the last line is the totals of all four runs.
test-rtl: lint-rtl synth-rtl $(RTL_OUT)/tb_reset.vvp $(RTL_OUT)/tb_pump.vvp $(RTL_OUT)/tb_seq.vvp $(RTL_OUT)/vl_seq/tb_seq
	@set -o pipefail; fail=0; \
	$(VVP) -n $(RTL_OUT)/tb_reset.vvp | tee $(RTL_OUT)/reset.log | grep -v '^  ' || fail=1; \
	$(VVP) -n $(RTL_OUT)/tb_pump.vvp | tee $(RTL_OUT)/pump.log || fail=1; \
	$(VVP) -n $(RTL_OUT)/tb_seq.vvp +tag=rtl_seq_icarus $(RTL_SHORT) > $(RTL_OUT)/seq_icarus.log || fail=1; \
	grep -E '^(rtl_seq|  (FAIL|LISTED))' $(RTL_OUT)/seq_icarus.log; \
	$(RTL_OUT)/vl_seq/tb_seq +tag=rtl_seq_verilator $(RTL_LONG) > $(RTL_OUT)/seq_verilator.log || fail=1; \
	grep -E '^(rtl_seq|  (FAIL|LISTED))' $(RTL_OUT)/seq_verilator.log; \
	cat $(RTL_OUT)/reset.log $(RTL_OUT)/pump.log $(RTL_OUT)/seq_icarus.log $(RTL_OUT)/seq_verilator.log \
	  | sed -n 's/^rtl_[a-z_]*: \([0-9]*\) passed, \([0-9]*\) failed$$/\1 \2/p' \
	  | awk -v f=$$fail '{p += $$1; q += $$2; n++} END {if (n != 4) {q += 4 - n; print "test-rtl: a run printed no totals"} \
	      print "test-rtl: " p " passed, " q " failed"; exit (q > 0 || f) ? 1 : 0}'

# --- the logic bench -------------------------------------------------------------------------
# The bench closes the loop model around the Verilated logic on the model's test parameter set,
# then the Icarus reset test runs. Each prints its figures; a run that does not finish fails the
# target, while failed cases are left to the figures.
LOGIC_BENCH := $(BUILD)/logic_bench/logic_bench

# Drop a CMake cache made for another copy of the project, because CMake refuses to reuse it
logic-bench: $(RTL_OUT)/tb_reset.vvp
	@grep -qsx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/model/bench' $(BUILD)/logic_bench/CMakeCache.txt \
	  || rm -rf $(BUILD)/logic_bench
	cmake -S model/bench -B $(BUILD)/logic_bench -DCMAKE_BUILD_TYPE=Release > $(RTL_OUT)/logic_bench_cmake.log 2>&1 \
	  || { tail -30 $(RTL_OUT)/logic_bench_cmake.log; exit 1; }
	cmake --build $(BUILD)/logic_bench -j 2 --target logic_bench > $(RTL_OUT)/logic_bench_build.log 2>&1 \
	  || { tail -30 $(RTL_OUT)/logic_bench_build.log; exit 1; }
	@set -o pipefail; \
	$(LOGIC_BENCH) --params tests/cases/model_params.txt --misses tests/cases/logic_bench_misses.txt \
	  | tee $(RTL_OUT)/logic_bench.log; \
	$(VVP) -n $(RTL_OUT)/tb_reset.vvp > $(RTL_OUT)/reset.log; \
	grep -q '^failures = ' $(RTL_OUT)/logic_bench.log && grep -q '^cases = ' $(RTL_OUT)/logic_bench.log \
	  || { echo "logic-bench: the bench printed no totals" >&2; exit 1; }; \
	grep '^reset_unknowns = ' $(RTL_OUT)/reset.log || { echo "logic-bench: the reset test printed no count" >&2; exit 1; }
