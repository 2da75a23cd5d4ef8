PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cspll.toml
CORNER ?= tt

.PHONY: test check loop model slice blocks signoff

test:
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	mkdir -p doc/figures
	cp build/signoff/cspll.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/figures/lock_transient_$(CORNER).png

model:
	$(PYTHON) model/lock.py

blocks:
	for bench in vi rccal divider; do $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
