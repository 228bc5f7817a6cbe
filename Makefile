# ==============================================================================
# Makefile  Build and check driflash
# ==============================================================================

PYTHON ?= python3

.PHONY: all setup test signoff check ramp cycle-time clean

all: encoder

include rtl/encoder.mk

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

ramp: setup encoder
	signoff sim signoff/driflash.toml ramp --corner tt

check: test signoff

signoff: encoder
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

cycle-time: encoder
	$(PYTHON) -m driflash.cycletime
