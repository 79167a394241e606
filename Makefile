# ------------------------------------------------------------------------------------------------
# Makefile: builds, tests and benches of aucoresynth
# ------------------------------------------------------------------------------------------------

SHELL := /bin/bash
PY ?= python3
BUILD := build

.PHONY: all tables cosim test loop loop-locked loop-whole signoff clean

all: tables cosim

include rtl/rtl.mk

# device tables, tt
tables:
	$(PY) benches/tables.py --out $(BUILD)/tables

# the README's test command
test: test-rtl

# typical-corner loop: settling run A
loop: cosim
	$(PY) benches/measure loop --out $(BUILD)/loop_tt

# run A, then the locked transistor run B
loop-locked: cosim
	$(PY) benches/measure loop --locked --out $(BUILD)/loop_locked_tt

# whole transistor loop in one run (R10)
loop-whole: cosim
	$(PY) benches/measure loop --whole --out $(BUILD)/loop_whole_tt

# sign-off of every configuration
signoff: cosim
	@for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || exit 1; \
	done

clean:
	rm -rf $(BUILD)
