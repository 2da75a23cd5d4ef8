PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_BLOCKS := $(basename $(notdir $(wildcard layout/*.py)))

.PHONY: layout

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

# klayout.db comes with the tools' python, not with the project's venv
build/layout/%.gds: layout/%.py
	@command -v $(PYTHON_EXE) >/dev/null 2>&1 || { echo "error: $(PYTHON_EXE) not found" >&2; exit 1; }
	mkdir -p build/layout
	$(PYTHON_EXE) $< $@

.PHONY: layout-png

layout-png: $(LAYOUT_BLOCKS:%=doc/figures/layout_%.png)

doc/figures/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
