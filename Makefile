# ==============================================================================
# Makefile  Build and check driflash
# ==============================================================================

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup test signoff check ramp cycle-time scale scale-crossings crossings trim-drift layout layout-png clean

all: encoder

include rtl/encoder.mk

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

ramp: setup encoder
	signoff sim signoff/driflash.toml ramp --corner tt

check: test signoff

signoff: encoder layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

cycle-time: encoder
	$(PYTHON) -m driflash.cycletime

scale: setup
	$(PYTHON) -m driflash.scale

scale-crossings: setup
	$(PYTHON) -m driflash.scale --crossings

layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/comparator_top.tcl </dev/null >build/layout/magic.log 2>&1
	test -s build/layout/comparator_top.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/comparator_top.gds doc/comparator_top_layout.png

crossings: setup encoder
	$(PYTHON) -m driflash.crossings
	$(PYTHON) -m driflash.scale --crossings

trim-drift: setup encoder
	$(PYTHON) -m driflash.trimdrift
