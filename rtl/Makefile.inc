# MASH D_COSIM IMAGES

IVERILOG ?= iverilog
RTL_BUILD := build/rtl
MASH_COSIM_SOURCES := rtl/mash_cosim.sv rtl/mash.sv

# $(call mash_cosim_image,INTEGER,FRACTION_CODE,DITHER)
# mash_cosim.sv goes first so that its timescale covers mash.sv.
define mash_cosim_image
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s mash_cosim -Pmash_cosim.INTEGER=$(1) -Pmash_cosim.FRACTION=$(2) \
		-Pmash_cosim.DITHER=$(3) -o $@ $(MASH_COSIM_SOURCES)
endef

.PHONY: rtl
rtl: $(RTL_BUILD)/mash_cosim_14p8.vvp

$(RTL_BUILD)/mash_cosim_14p8.vvp: $(MASH_COSIM_SOURCES) rtl/Makefile.inc
	$(call mash_cosim_image,14,13421773,1)

# LOGIC SYNTHESIS

YOSYS ?= yosys
LOGIC_SOURCES := rtl/synchronizer.sv rtl/reset_sync.sv rtl/gray_counter.sv rtl/count_window.sv \
	rtl/config_crossing.sv rtl/spread.sv rtl/mash.sv rtl/apb_registers.sv rtl/sequencer.sv \
	rtl/thetaclk_logic.sv

# Fails on any latch, and on any warning but ABC's note that a network it maps has no flops.
.PHONY: logic-synth
logic-synth: $(RTL_BUILD)/thetaclk_logic.synth.v

$(RTL_BUILD)/thetaclk_logic.synth.v: $(LOGIC_SOURCES) rtl/Makefile.inc
	@mkdir -p $(@D)
	$(YOSYS) -q -l $(RTL_BUILD)/logic_synth.log -p 'read_slang $(LOGIC_SOURCES); synth -top thetaclk_logic; select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch* t:$$sr; tee -q -o $(RTL_BUILD)/logic_synth_stat.txt stat; write_verilog -noattr $@.part'
	@if grep "Warning:" $(RTL_BUILD)/logic_synth.log | grep -v "The network is combinational"; then \
		echo "logic-synth: Yosys warnings above"; exit 1; fi
	@mv $@.part $@
	@grep -E "cells$$" $(RTL_BUILD)/logic_synth_stat.txt
