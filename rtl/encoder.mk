# ============================================================================
# encoder.mk  Synthesis and SPICE views of the encoder
# ============================================================================

PDK_ROOT          ?= /opt/pdk
ENCODER_KIT       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
ENCODER_LIBERTY   := $(ENCODER_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
ENCODER_KIT_SPICE := $(ENCODER_KIT)/spice/sky130_fd_sc_hd.spice
ENCODER_KIT_CELLS := $(ENCODER_KIT)/verilog/primitives.v $(ENCODER_KIT)/verilog/sky130_fd_sc_hd.v
ENCODER_BUILD     := build/encoder
ENCODER_VVP       := $(abspath $(ENCODER_BUILD))/encoder_cosim.vvp
ENCODER_SCRIPTS   := rtl/gate_netlist.py

ENCODER_OUTPUTS := $(ENCODER_BUILD)/encoder_synth.v \
                   $(ENCODER_BUILD)/encoder_cosim.spice \
                   $(ENCODER_BUILD)/encoder_cosim.vvp \
                   $(ENCODER_BUILD)/encoder_cells.spice

.PHONY: encoder
encoder: $(ENCODER_OUTPUTS)

$(ENCODER_BUILD):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Gate-level netlist
# ----------------------------------------------------------------------------
$(ENCODER_BUILD)/encoder_synth.v: rtl/encoder.sv rtl/encoder_synth.tcl $(ENCODER_LIBERTY) | $(ENCODER_BUILD)
	rm -f $@
	ENCODER_RTL=rtl/encoder.sv ENCODER_LIBERTY=$(ENCODER_LIBERTY) ENCODER_BUILD=$(ENCODER_BUILD) \
	TMPDIR=/tmp yosys -q -l $(ENCODER_BUILD)/yosys.log -c rtl/encoder_synth.tcl
	@if grep -E -q 'sky130_fd_sc_hd__(lpflow_|decap)' $@; then \
	    echo "encoder: lpflow or decap cell in $@" >&2; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------------
# d_cosim view
# ----------------------------------------------------------------------------
# The wrapper Verilog is written together with the SPICE file.
$(ENCODER_BUILD)/encoder_cosim.spice: $(ENCODER_BUILD)/encoder_synth.v rtl/cosim_spice.py $(ENCODER_SCRIPTS)
	python3 -B rtl/cosim_spice.py $< $(ENCODER_LIBERTY) $(ENCODER_VVP) \
	    $(ENCODER_BUILD)/encoder_cosim_top.v $@.tmp
	mv $@.tmp $@

$(ENCODER_BUILD)/encoder_cosim.vvp: $(ENCODER_BUILD)/encoder_cosim.spice $(ENCODER_BUILD)/encoder_synth.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -s encoder_cosim -o $@.tmp \
	    $(ENCODER_BUILD)/encoder_cosim_top.v $(ENCODER_BUILD)/encoder_synth.v $(ENCODER_KIT_CELLS)
	mv $@.tmp $@

# ----------------------------------------------------------------------------
# Kit-cell view
# ----------------------------------------------------------------------------
$(ENCODER_BUILD)/encoder_cells.spice: $(ENCODER_BUILD)/encoder_synth.v rtl/cells_spice.py $(ENCODER_SCRIPTS)
	python3 -B rtl/cells_spice.py $< $(ENCODER_KIT_SPICE) $@.tmp
	mv $@.tmp $@
