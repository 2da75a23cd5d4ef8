# model parameters at each corner, written from the transistor blocks and committed
MODEL_CORNERS ?= tt ss ff

.PHONY: model-params

model-params: setup
	for corner in $(MODEL_CORNERS); do \
	    rm -f model/params/$$corner.json; \
	    MODEL_WRITE_PARAMS=1 $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 -j 1 \
	        --out build/model-params/$$corner > /dev/null; \
	    test -s model/params/$$corner.json || exit 1; done
