# Signal core layout from its Magic script, and the picture of it in doc/

LAYOUT_DIR   := build/layout
LAYOUT_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3

.PHONY: layout layout-png
all: layout

layout: $(LAYOUT_DIR)/healm_core.gds

# Magic writes every cell into the folder it runs in, so the folder starts empty
$(LAYOUT_DIR)/healm_core.gds: layout/healm_core.tcl
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	HEALM_LAYOUT_OUT=$(abspath $(LAYOUT_DIR)) $(LAYOUT_MAGIC) $(abspath $<) \
		< /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	@grep -i '^error' $(LAYOUT_DIR)/magic.log && exit 1 || true
	test -s $@

layout-png: $(LAYOUT_DIR)/healm_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< doc/healm_core_layout.png
