# fogwake build, benches and sign-off

CONFIG := signoff/fogwake.toml
VENV := build/venv
BENCHES := ac sp sp_package noise idd startup wake iip3
PYTHON_PACKAGES := numpy scipy scikit-rf matplotlib pytest

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

include mk/rtl.mk

.PHONY: all typical test signoff pending deps crossing idd-corners iip3-corners $(BENCHES)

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

# OUTSIDE CI
# Short benches at the crossings of the specification's ranges, and the current at every corner
crossing: deps
	python scripts/crossing.py

idd-corners: deps
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  signoff sim $(CONFIG) idd --corner $$corner --samples 0 | grep "^idd $$corner:" || exit 1; \
	done

# Two-tone intercept at every corner; the stretch row holds it at typical only
iip3-corners: deps rtl
	@mkdir -p build/iip3-corners
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  log=build/iip3-corners/$$corner.log; \
	  signoff sim $(CONFIG) iip3 --corner $$corner > $$log 2>&1 && grep "^iip3 $$corner: iip3_dbm=" $$log \
	    || { cat $$log; exit 1; }; \
	done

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
