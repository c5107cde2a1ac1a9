PYTHON ?= python3
# the kit's Python, which carries the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= tt
WIRE ?= 1

.PHONY: setup test loop osc noise flow layout-picture bringup crossings footnoise ripple direct warmup signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest tests -q

loop: setup
	signoff sim signoff/komring.toml loop --corner tt

osc: setup
	signoff sim signoff/komring.toml osc --corner $(CORNER)

# random jitter at ss_hot, an estimate from sensitivities and device noise
noise: setup
	signoff sim signoff/komring.toml noise --corner ss_hot

# komring_ctrl through the stock OpenROAD flow, slack at the slow and fast library corners
flow: setup
	signoff sim signoff/komring.toml flow

# doc/logic-layout.png from the routed GDS of the flow run above (klayout's Python)
FLOW_GDS ?= $(firstword $(wildcard build/signoff/komring.sim.flow/spec/flow/*/orfs/results/asap7/komring_ctrl/base/6_final.gds))
layout-picture:
	$(PYTHON_EXE) flow/picture.py $(FLOW_GDS) --pixels 640

# the closed loop on behavioural blocks, then with each block swapped for its transistors
bringup: setup
	$(PYTHON) -m komring.bringup

# the ring's foot current noise by source group at ss_hot and tt (outside CI)
footnoise: setup
	$(PYTHON) -m komring.footnoise

# each block's shortest bench at the crossings of the specification's ranges (outside CI)
crossings: setup
	$(PYTHON) -m komring.crossings

# the osc bench's lock band at -40 and 125 C, and the model bench's warm-up and cool-down cases, at
# five corners, three runs at a time (outside CI)
WARMUP_CORNERS ?= tt ss_hot ff_cold ss_cold ff_hot
warmup: setup
	mkdir -p build/warmup
	printf 'osc %s\nmodel %s\n' $(foreach corner,$(WARMUP_CORNERS),$(corner) $(corner)) | xargs -P 3 -L 1 sh -c \
	  'if [ $$0 = osc ]; then $(PYTHON) -m komring.bench osc --corner $$1 --warmup --folder build/warmup/osc_$$1; \
	  else $(PYTHON) -m komring.model_bench --corner $$1 --warmup --folder build/warmup/model_$$1; fi \
	  > build/warmup/$$0_$$1.log 2>&1 || { echo "$$0 at $$1 failed, see build/warmup/$$0_$$1.log"; exit 1; }'
	for corner in $(WARMUP_CORNERS); do grep -q "^warmup_failures = 0$$" build/warmup/model_$$corner.log \
	  || { echo "the warm-up at $$corner lost lock or did not run"; exit 1; }; done
	grep -H "^warmup_" build/warmup/*.log

# the ff_cold loop with 50 mV of 50 MHz ripple on vddr, five times the specification's, on the regulated
# and on the direct ring (outside CI)
ripple: setup
	mkdir -p build/bench
	printf '%s\n' regulated direct | xargs -P 2 -I FORM sh -c '$(PYTHON) -m komring.bench loop --corner ff_cold \
	  --ripple 50 $$([ FORM = direct ] && echo --direct) --folder build/bench/loop_ff_cold_ripple50_FORM \
	  > build/bench/loop_ff_cold_ripple50_FORM.log 2>&1 || { echo "make ripple: FORM failed"; exit 1; }'
	grep -H "^supply_jitter_pp_ps\|^lock_error_ps" build/bench/loop_ff_cold_ripple50_*.log

# the osc and loop benches on the direct ring (the regulator's bypass set) at the three corners, three
# runs at a time (outside CI)
DIRECT_CORNERS ?= tt ss_hot ff_cold
direct: setup
	mkdir -p build/direct
	printf '%s\n' $(foreach corner,$(DIRECT_CORNERS),osc:$(corner) loop:$(corner)) | xargs -P 3 -I RUN sh -c \
	  'bench=$${0%%:*}; corner=$${0#*:}; $(PYTHON) -m komring.bench $$bench --corner $$corner --direct \
	  --folder build/direct/$${bench}_$$corner > build/direct/$${bench}_$$corner.log 2>&1 \
	  || { echo "make direct: $$bench at $$corner failed"; exit 1; }' RUN
	grep -H "^fmin_ghz\|^fmax_ghz\|^supply_jitter_pp_ps\|^lock_error_ps\|^power_mw" build/direct/*.log

signoff: setup
	signoff run signoff/komring.toml

clean:
	rm -rf build

# doc/tuning-curves.png, doc/lock-transient.png and doc/phase-noise.png, each from its own transistor runs (outside CI)
.PHONY: plots
plots: setup
	$(PYTHON) -m komring.plots tuning
	$(PYTHON) -m komring.plots lock
	$(PYTHON) -m komring.plots noise
