# ============================================================================
# layout.mk  Clock generator layout and its datasheet picture
# ============================================================================

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-png

layout: build/layout/hydrac_clkgen.gds

build/layout/hydrac_clkgen.gds: layout/hydrac_clkgen.py
	$(PYTHON_EXE) layout/hydrac_clkgen.py $@

layout-png: doc/hydrac_clkgen_layout.png

doc/hydrac_clkgen_layout.png: build/layout/hydrac_clkgen.gds layout/hydrac_clkgen.py
	$(PYTHON_EXE) layout/hydrac_clkgen.py --png $< $@
