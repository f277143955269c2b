# ============================================================================
# crossed.mk  Block benches at the crossed corners
# ============================================================================

CROSSED         := signoff/design/crossed.toml
CROSSED_CORNERS := slow_cold_high_vdd,fast_hot_low_vdd,slow_low_passives,fast_high_passives
CROSSED_OUT     := build/signoff/crossed
CROSSED_JOBS    ?= 2

# bench, output folder, extra options
crossed_sim = $(SIGNOFF) sim $(CROSSED) $(1) --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) --out $(CROSSED_OUT)/$(2) $(3)

.PHONY: crossed crossed_clkgen crossed_divider crossed_cascode crossed_supply crossed_decoder crossed_array \
	crossed_tx_margin crossed_tx_power

# ----------------------------------------------------------------------------
# All blocks, one bench after another
# ----------------------------------------------------------------------------

# The benches run one at a time even under make -j, so that the runs never
# take more than CROSSED_JOBS cores on a shared machine.
.NOTPARALLEL: crossed

crossed: crossed_clkgen crossed_divider crossed_cascode crossed_supply crossed_decoder crossed_array \
	crossed_tx_margin crossed_tx_power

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

# ----------------------------------------------------------------------------
# Transmitter runs off the locked corners
# ----------------------------------------------------------------------------

# crossed.toml holds block benches only, so these two run on the project's
# configuration, one corner each.
tx_sim = $(SIGNOFF) sim signoff/hydrac.toml tx_quadrants --corner $(1) $(2) --out $(CROSSED_OUT)/$(3)

# Cascode margin (casc_margin_v) where the trough is lowest and the cascode
# threshold lowest: ff, 85 C, 1.62 V.
crossed_tx_margin: all
	$(call tx_sim,fast_hot,--at vdd=1.62 --at vdd_pa=1.62,tx_quadrants_fast_hot_low_vdd)

# Output power at the worst corner of the specification's ranges, found with
# cascode_op and clkgen_tb: ss, -40 C, 1.62 V with iref at 47.5 uA.
crossed_tx_power: all
	$(call tx_sim,slow_cold,--at iref_ua=47.5,tx_quadrants_slow_cold_iref_low)
