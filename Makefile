PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/chargepump.toml

# runs a stage and prints its seconds, for the budget table
timed = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all test netlists layouts signoff pytest pending env sink-dc clean

all: netlists layouts signoff

test: netlists layouts pytest signoff pending

env:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set; it must name the folder that holds sky130A"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech" || { echo "PDK_ROOT=$$PDK_ROOT has no sky130A/libs.tech"; exit 1; }
	@for tool in signoff ngspice magic netgen klayout; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH"; exit 1; }; done

$(VENV)/installed: pyproject.toml
	@$(call timed,$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet --disable-pip-version-check -e . && touch $@,venv)

netlists: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.build netlists $(BUILD),netlists)

layouts: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.build layouts $(BUILD),layouts)

pytest: $(VENV)/installed
	@$(call timed,$(PY) -m pytest -q,pytest)

signoff: env
	@$(call timed,signoff run $(CONFIG),signoff)

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

sink-dc: env netlists
	@mkdir -p $(BUILD)/sink-dc
	@echo ".lib $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" > $(BUILD)/sink-dc/models.spice
	cd $(BUILD)/sink-dc && ngspice -b ../../benches/sink_dc.sp > sink_dc.out 2>&1
	@grep -iE '^(iout|compliance|mirror|cascode)' $(BUILD)/sink-dc/sink_dc.out

clean:
	rm -rf $(BUILD)
