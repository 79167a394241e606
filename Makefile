# ------------------------------------------------------------------------------------------------
# Makefile: builds, tests and benches of aucoresynth
# ------------------------------------------------------------------------------------------------

SHELL := /bin/bash
PY ?= python3
BUILD := build

.PHONY: all tables cosim model test test-model loop loop-settle loop-swaps loop-whole search-divider spur-params ldo-bench signoff clean

all: tables cosim model

include rtl/rtl.mk

# device tables, tt
tables:
	$(PY) benches/tables.py --out $(BUILD)/tables

# measuring library, its tool and tests (C++, CMake)
model:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/model -j4

# ctest's summary as one totals line; no test found is a failure
test-model: model
	@set -o pipefail; mkdir -p $(BUILD); \
	ctest --test-dir $(BUILD)/model --output-on-failure 2>&1 | tee $(BUILD)/test-model.log | grep -v '^ *Start' || true; \
	sed -n 's/^[0-9]*% tests passed, \([0-9]*\) tests failed out of \([0-9]*\)$$/\1 \2/p' $(BUILD)/test-model.log \
	  | awk '{q = $$1; p = $$2 - $$1; n++} END {if (n != 1 || p + q == 0) {q += 1; print "test-model: ctest printed no totals"} \
	      print "test-model: " p " passed, " q " failed"; exit q > 0 ? 1 : 0}'

# the README's test command: every suite runs, the last line totals them
test:
	@set -o pipefail; mkdir -p $(BUILD); fail=0; \
	$(MAKE) --no-print-directory test-rtl 2>&1 | tee $(BUILD)/test-rtl.log || fail=1; \
	$(MAKE) --no-print-directory test-model 2>&1 | tee $(BUILD)/test-model-run.log || fail=1; \
	tail -q -n 1 $(BUILD)/test-rtl.log $(BUILD)/test-model-run.log \
	  | sed -n 's/^test-[a-z]*: \([0-9]*\) passed, \([0-9]*\) failed$$/\1 \2/p' \
	  | awk -v f=$$fail '{p += $$1; q += $$2; n++} END {if (n != 2) {q += 2 - n; print "test: a suite printed no totals"} \
	      print "test: " p " passed, " q " failed"; exit (q > 0 || f) ? 1 : 0}'

# ---- hand runs of the loop bench at tt
SIM := signoff sim signoff/fracn.toml loop --corner tt --samples 0

# runs A and B
loop: cosim model
	$(SIM) --out $(BUILD)/loop_tt

# run A alone
loop-settle: cosim model
	MEASURE_OPTIONS="--settle-only" $(SIM) --out $(BUILD)/loop_settle_tt

# swap series: run A with one block behavioural, one run a block, side by side (make -j)
# bias and ldo runs take run A's ring fit at tt from the CI run of 3d1fc13, because the ring
# bench needs their transistors
SWAPS    := bias ldo banddac v2i vwin pfd cp lpf cml2cmos outbuf
RING_FIT := fa=-47631389,fb=1.0235264e+13,fc=-4.5784722e+15,vit=0.84778967,rit=522.61667
loop-swaps: $(SWAPS:%=$(BUILD)/swaps/%.log)
	@for b in $(SWAPS); do echo "== $$b"; grep -E "^(freq_err_ppm|phase_drift_ps|locked_error_ps|step_peak_ps|step_settle_ns) =|^measure" $(BUILD)/swaps/$$b.log; done

$(BUILD)/swaps/%.log: cosim model
	@mkdir -p $(BUILD)/swaps
	-MEASURE_OPTIONS="--settle-only --bhv $* $(if $(filter bias ldo,$*),--ring-fit $(RING_FIT))" \
	  $(SIM) --out $(BUILD)/swaps/$* > $@ 2>&1

# the tuning bench with the divider at the fastest search setting (S3, T3), about 75-105 minutes a
# temperature at tt: signoff sim runs both of the row's temperatures, -40 and 125 C, side by side.
# Its own configuration includes the project's and sets patience 5, so that the bench's 30 minutes
# stretch to 150 for this run alone.
search-divider: cosim model
	@mkdir -p $(BUILD)
	printf '# written by make search-divider\ninclude = "signoff/fracn.toml"\nname = "fracn"\npatience = 5\n' \
	  > $(BUILD)/search_divider.toml
	MEASURE_OPTIONS="--search-divider" signoff sim $(BUILD)/search_divider.toml tuning --corner tt --samples 0 \
	  --out $(BUILD)/search_divider_tt

# the regulator's own bench (benches/ldo_tb.sp) at one corner, by hand: make ldo-bench CORNER=slow
# signoff reports the blocks bench's rows as not measured, since only the deck runs
CORNER ?= tt
ldo-bench:
	-MEASURE_OPTIONS="--decks ldo_tb" signoff sim signoff/fracn.toml blocks --corner $(CORNER) --samples 0 \
	  --out $(BUILD)/ldo_tb_$(CORNER)

# the spur bench at tt, writing the tt parameter file of its mismatch samples
# (tests/cases/spur_params_tt.txt), after any change of blocks/ or the block decks
spur-params: cosim model
	MEASURE_OPTIONS="--write-sample-params" signoff sim signoff/fracn.toml spur --corner tt --samples 0 \
	  --out $(BUILD)/spur_params_tt

# whole transistor loop in one run (R10)
loop-whole: cosim model
	MEASURE_OPTIONS="--whole" $(SIM) --out $(BUILD)/loop_whole_tt

# sign-off of every configuration
signoff: cosim model
	@for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || exit 1; \
	done

clean:
	rm -rf $(BUILD)
