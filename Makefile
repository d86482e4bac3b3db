# circa-stamp TAC channel

CORNER ?= tt
RANGE ?= 0
TEMP ?=
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_name = $(or $(corner_$(CORNER)),$(CORNER))
temperature = $(if $(TEMP),--at temp=$(TEMP))

include mk/cosim.mk

.PHONY: all tac sweep model flow crossed check test signoff budget plots clean layout gds

all: cosim

# one conversion at one corner
tac: cosim gds
	signoff sim signoff/tac.toml tac --corner $(corner_name) $(temperature) --at range_select=$(RANGE) --out build/signoff/make-tac

# sixteen end-of-charge voltages and four full conversions a range
sweep: cosim gds
	signoff sim signoff/tac.toml inl --corner $(corner_name) $(temperature) --at range_select=$(RANGE) --out build/signoff/make-inl
	signoff sim signoff/tac.toml conv --corner $(corner_name) $(temperature) --out build/signoff/make-conv

# the model against the transistors at one corner, codes side by side
model: cosim gds
	signoff sim signoff/tac.toml model --corner $(corner_name) $(temperature) --out build/signoff/make-model
	$(PYTHON) -m tac.model --table build/signoff/make-model

# place and route the control, then time it at the slow and fast corners
flow:
	flow/run.sh build/flow

# each block's shortest bench once at the crossed corners, outside CI (doc/corners.rst)
CROSSED := ss_cold_hv,ss_hot_lv,ss_cold_cap_high,ff_hot_lv,ff_hot_lv_cap_low,ff_cold_cap_low,sf_cold_lv,fs_cold_lv
CROSSED_BENCHES := stab startup steer idis tac window rampstart noise
# the control's routed block at the kit's libraries that the flow's two corners leave out
CROSSED_LIBS := ss_100C_1v60 ff_100C_1v65 ff_n40C_1v65 tt_100C_1v80

# a missed row or a negative slack fails the target, after the other part has run too
crossed: cosim gds
	@status=0; \
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 --out build/crossed || status=$$?; \
	[ $$status -eq 0 ] || echo "crossed: signoff sim missed rows at the crossed corners (listed above)"; \
	flow/run.sh build/flow-crossed $(CROSSED_LIBS) || status=1; \
	exit $$status

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim gds
	@for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || exit 1; done

check: test signoff budget
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# core-minutes by bench, summed from the run folders of the last `make signoff`
budget:
	$(PYTHON) -m tac.budget $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

# draw the blocks with the kit's klayout Python
DRAWN := tac_core tac_comp tac_bias
gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/tac_draw.py
	@test -n "$(PYTHON_EXE)" || { echo "gds: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/$*.py

# draw the blocks, then check each against its schematic
layout: gds
	@for block in $(DRAWN); do echo "layout: $$block"; signoff run signoff/$$block.toml --only drc,lvs || exit 1; done

# the datasheet's curves come from the run folders of the last `make signoff`
plots: cosim gds
	signoff sim signoff/tac.toml steer --corner tt --out build/signoff/plot-steer
	PYTHONPATH=. $(PYTHON) doc/plots/plot_conversion.py
	$(PYTHON_EXE) layout/tac_core.py --png doc/plots/tac_core_layout.png
	$(PYTHON_EXE) layout/tac_comp.py --png doc/plots/tac_comp_layout.png
	$(PYTHON_EXE) layout/tac_bias.py --png doc/plots/tac_bias_layout.png
	$(PYTHON) -m tac.plots build/signoff/tac/spec "signoff run signoff/tac.toml"

clean:
	rm -rf build
