# ==============================================================================
# layout.mk               Drawn unit array and its picture
# ==============================================================================

PYTHON_EXE ?= python3
LAYOUT_GDS := build/gds/unit_array.gds

.PHONY: layout layout-png

layout:
	mkdir -p $(dir $(LAYOUT_GDS))
	$(PYTHON_EXE) layout/unit_array.py --gds $(LAYOUT_GDS)

layout-png: doc/unit_array.png

doc/unit_array.png: layout/unit_array.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/unit_array.py --gds $(LAYOUT_GDS) --png $@
