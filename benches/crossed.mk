# ============================================================================
# crossed.mk  Block benches at the crossed corners
# ============================================================================

CROSSED         := signoff/design/crossed.toml
CROSSED_CORNERS := slow_cold_high_vdd,fast_hot_low_vdd,slow_low_passives,fast_high_passives
CROSSED_OUT     := build/signoff/crossed
CROSSED_JOBS    ?= 2

# bench, output folder, extra options
crossed_sim = $(SIGNOFF) sim $(CROSSED) $(1) --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) --out $(CROSSED_OUT)/$(2) $(3)

.PHONY: crossed crossed_clkgen crossed_divider crossed_cascode crossed_supply crossed_decoder crossed_array

# ----------------------------------------------------------------------------
# All blocks, one bench after another
# ----------------------------------------------------------------------------

# The benches run one at a time even under make -j, so that the runs never
# take more than CROSSED_JOBS cores on a shared machine.
.NOTPARALLEL: crossed

crossed: crossed_clkgen crossed_divider crossed_cascode crossed_supply crossed_decoder crossed_array

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

crossed_clkgen:
	$(call crossed_sim,clkgen_tb,clkgen_tb)

# The locked margin run is clkgen_tb at 2.26 GHz at slow_cold.
crossed_divider:
	$(call crossed_sim,clkgen_tb,clkgen_tb_fclk2g26,--at fclk=2.26e9)

crossed_cascode:
	$(call crossed_sim,cascode_op,cascode_op)

crossed_supply:
	$(call crossed_sim,supply_ac,supply_ac)

crossed_decoder: all
	$(call crossed_sim,decoder_cosim,decoder_cosim)

crossed_array: all
	$(call crossed_sim,array_codes,array_codes)
