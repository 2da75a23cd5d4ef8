# model parameters at each corner, written from the transistor blocks and committed
MODEL_CORNERS ?= tt ss ff
# tt at the two supply and temperature extremes, for the drift cases of the logic bench;
# each is written as model/params/PROCESS_VDD_TEMP.json (tt_1v71_m40.json for 1.71 V, -40 C)
MODEL_EXTREMES ?= tt:1.71:-40 tt:1.89:125

.PHONY: model-params model-params-extremes

model-params: setup layout model-params-extremes
	for corner in $(MODEL_CORNERS); do \
	    rm -f model/params/$$corner.json; \
	    MODEL_WRITE_PARAMS=1 $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 -j 1 \
	        --out build/model-params/$$corner > /dev/null; \
	    test -s model/params/$$corner.json || exit 1; done

# without MODEL_WRITE_PARAMS, so that the corner's own file stays; the bench's
# params.json is copied once its header is seen to hold the same supply and temperature
model-params-extremes: setup layout
	for point in $(MODEL_EXTREMES); do \
	    corner=$${point%%:*}; rest=$${point#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	    name=$${corner}_$$(echo $$vdd | tr . v)_$$(echo $$temp | tr - m); \
	    out=build/model-params/$$name; \
	    rm -f model/params/$$name.json; \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --at vdd=$$vdd --at temp=$$temp --samples 0 -j 1 \
	        --out $$out > /dev/null; \
	    found=$$(find $$out -name params.json); \
	    test -n "$$found" && test $$(echo "$$found" | wc -l) -eq 1 || { echo "params.mk: no single params.json in $$out" >&2; exit 1; }; \
	    python3 -c "$$MODEL_PARAMS_COPY" $$found $$(dirname $$found)/header.spice model/params/$$name.json \
	        $$corner $$vdd $$temp || exit 1; done

define MODEL_PARAMS_COPY
import json, re, sys
source, header, target, corner, vdd, temp = sys.argv[1:]
params = json.load(open(source))
text = open(header).read()
stated = {key: re.findall(pattern, text, re.M) for key, pattern in
          (("temp", r"^\.temp\s+(\S+)"), ("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"))}
for key, wanted in (("vdd", float(vdd)), ("temp", float(temp))):
    if len(stated[key]) != 1 or abs(float(stated[key][0]) - wanted) > 1e-6 or abs(params[key] - wanted) > 1e-6:
        sys.exit(f"params.mk: {source} is not at {key} {wanted:g} (header {stated[key]}, file {params[key]})")
if params["corner"] != corner:
    sys.exit(f"params.mk: {source} is at corner {params['corner']}, not {corner}")
params["generated"] = (f"written by make model-params (model/params.mk) from the model bench at {corner}, "
                       f"{float(vdd):g} V and {float(temp):g} C; do not edit")
open(target, "w").write(json.dumps(params, indent=1) + "\n")
endef
export MODEL_PARAMS_COPY
