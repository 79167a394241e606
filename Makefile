# aucoresynth: fractional-N clock synthesizer on IHP SG13G2.
#
#   make tables   device tables (gm/ID, npn fT, CML delay) under build/tables/
#   make cosim    the logic as a d_cosim library (Verilator) for the loop decks
#   make test     the project's own tests (logic, measuring code)
#   make loop     the main job: the typical-corner loop (the two-run form: settling run A,
#                 locked transistor run B), figures on stdout
#   make loop-whole  the whole transistor loop in one run at tt (hours; R10's record)
#   make signoff  signoff run on each configuration in signoff/
#
# Every target builds from source into build/.

SHELL := /bin/bash
PY ?= python3
BUILD := build

.PHONY: all tables cosim test loop loop-whole signoff clean

all: tables cosim

include rtl/rtl.mk

tables:
	$(PY) benches/tables.py --out $(BUILD)/tables

test: test-rtl

loop: cosim
	$(PY) benches/measure loop --out $(BUILD)/loop_tt

loop-whole: cosim
	$(PY) benches/measure loop --whole --out $(BUILD)/loop_whole_tt

signoff: cosim
	@for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || exit 1; \
	done

clean:
	rm -rf $(BUILD)
