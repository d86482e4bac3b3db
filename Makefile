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

.PHONY: all tac sweep check test signoff review plots clean

all: cosim

# one conversion at one corner
tac: cosim
	signoff sim signoff/tac.toml tac --corner $(corner_name) $(temperature) --at range_select=$(RANGE) --out build/signoff/make-tac

# sixteen end-of-charge voltages and four full conversions a range
sweep: cosim
	signoff sim signoff/tac.toml inl --corner $(corner_name) $(temperature) --at range_select=$(RANGE) --out build/signoff/make-inl
	signoff sim signoff/tac.toml conv --corner $(corner_name) $(temperature) --out build/signoff/make-conv

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || exit 1; done

# review runs that print figures but hold no row
review: cosim
	signoff sim signoff/tac.toml window idis steer --corner tt,ss_cold,ff_hot --out build/signoff/review

check: test signoff review
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

plots:
	signoff sim signoff/tac.toml steer --corner tt --out build/signoff/plot-steer
	PYTHONPATH=. $(PYTHON) doc/plots/plot_conversion.py

clean:
	rm -rf build
