# ------------------------------------------------------------------------------------------------
# Makefile: builds, tests and benches of aucoresynth
# ------------------------------------------------------------------------------------------------

SHELL := /bin/bash
PY ?= python3
BUILD := build

.PHONY: all tables cosim test loop loop-settle loop-swaps loop-whole signoff clean

all: tables cosim

include rtl/rtl.mk

# device tables, tt
tables:
	$(PY) benches/tables.py --out $(BUILD)/tables

# the README's test command
test: test-rtl

# ---- hand runs of the loop bench at tt
SIM := signoff sim signoff/fracn.toml loop --corner tt --samples 0

# runs A and B
loop: cosim
	$(SIM) --out $(BUILD)/loop_tt

# run A alone
loop-settle: cosim
	MEASURE_OPTIONS="--settle-only" $(SIM) --out $(BUILD)/loop_settle_tt

# swap series: run A with one block behavioural, one run a block, side by side (make -j)
# bias and ldo runs take run A's ring fit at tt from the CI run of 3d1fc13, because the ring
# bench needs their transistors
SWAPS    := bias ldo banddac v2i vwin pfd cp lpf cml2cmos outbuf
RING_FIT := fa=-47631389,fb=1.0235264e+13,fc=-4.5784722e+15,vit=0.84778967,rit=522.61667
loop-swaps: $(SWAPS:%=$(BUILD)/swaps/%.log)
	@for b in $(SWAPS); do echo "== $$b"; grep -E "^(freq_err_ppm|phase_drift_ps|locked_error_ps|step_peak_ps|step_settle_ns) =|^measure" $(BUILD)/swaps/$$b.log; done

$(BUILD)/swaps/%.log: cosim
	@mkdir -p $(BUILD)/swaps
	-MEASURE_OPTIONS="--settle-only --bhv $* $(if $(filter bias ldo,$*),--ring-fit $(RING_FIT))" \
	  $(SIM) --out $(BUILD)/swaps/$* > $@ 2>&1

# whole transistor loop in one run (R10)
loop-whole: cosim
	MEASURE_OPTIONS="--whole" $(SIM) --out $(BUILD)/loop_whole_tt

# sign-off of every configuration
signoff: cosim
	@for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || exit 1; \
	done

clean:
	rm -rf $(BUILD)
