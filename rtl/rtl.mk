# ============================================================================
# rtl.mk  Decoder RTL build for the d_cosim decks
# ============================================================================

IVERILOG    ?= iverilog
RTL_COSIM   := rtl/hydrac_decoder_cosim.sv rtl/hydrac_decoder.sv

# Icarus image
build/rtl/hydrac_decoder.vvp: $(RTL_COSIM) | build/rtl
	$(IVERILOG) -g2012 -Wall -s hydrac_decoder_cosim -o $@ $(RTL_COSIM)

build/rtl:
	mkdir -p $@
