VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIGNOFF ?= signoff
CONFIG := signoff/cspll.toml
CORNER ?= tt

.PHONY: setup test check signoff loop slice model blocks crossings

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: setup lint rtl-test model-build
	python3 -m pytest -q tests

# the drawn blocks' configurations run on two cores beside the loop's long corners
BLOCK_CONFIGS = $(LAYOUT_BLOCKS:%=signoff/%.toml)

check: test layout
	mkdir -p build/check
	status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	    $(SIGNOFF) run $$config -j 2 > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: setup
	$(SIGNOFF) run $(CONFIG)

loop: setup layout
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	mkdir -p doc/figures
	cp build/signoff/cspll.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/figures/lock_transient_$(CORNER).png

# a slice prints no figures, so signoff sim reports the rows unmeasured; the timing line decides
slice: setup layout
	-LOOP_SLICE_NS=200 $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) > /dev/null
	grep "^# lock" build/signoff/cspll.sim.loop/spec/loop/$(CORNER)/command.log

model: setup model-build

crossings: setup
	python3 scripts/crossings.py

blocks: setup layout
	for bench in vi vi_ac vi_start rccal divider bias window lpf pulsegen; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

include rtl/rtl.mk
include model/model.mk
include model/params.mk
include layout/layout.mk
