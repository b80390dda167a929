# fogwake build, benches and sign-off

CONFIG := signoff/fogwake.toml
VENV := build/venv
BENCHES := ac sp noise idd startup wake
PYTHON_PACKAGES := numpy scipy scikit-rf matplotlib pytest

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

include mk/rtl.mk

.PHONY: all typical test signoff pending deps $(BENCHES)

all: typical

# PYTHON ENVIRONMENT
deps: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# WHOLE AMPLIFIER AT TYPICAL
typical: deps rtl
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	python scripts/results_table.py $(BENCHES)

# ONE BENCH AT TYPICAL
$(BENCHES): deps rtl
	signoff sim $(CONFIG) $@ --corner tt

# TESTS AND SIGN-OFF
test: deps rtl
	python -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory signoff

signoff: deps rtl
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending, the open items:"
	@cat signoff/pending
