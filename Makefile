# ============================================================================
# Makefile   Build, test and sign-off of the temperature sensor IP
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all run test unit rules signoff pending clean

all:
	$(PYTHON) -c "import numpy"
	ngspice --version > /dev/null

# Whole IP at the typical corner, 27 C: density and sensor voltage
run: all
	signoff sim signoff/tsense.toml bitstream --corner typ

# Measurement tests, then every configuration whole
test: all unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

# LU.b and wide-line spacing of the drawn sensor core
rules:
	$(PYTHON) layout/rules.py build/layout/ts_sensor.gds ts_sensor

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
