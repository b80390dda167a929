# fogwake build, benches and sign-off

CONFIG := signoff/fogwake.toml
VENV := build/venv
BENCHES := ac sp sp_package noise idd startup op pd_rest wake iip3 model logic flow
PYTHON_PACKAGES := numpy scipy scikit-rf matplotlib pytest klayout
GDS := build/gds/fogwake_core.gds
LEF := build/lef/fogwake_core.lef

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

include mk/rtl.mk

.PHONY: all typical test signoff pending deps gds lef crossing idd-corners iip3-corners package-envelope esd-budget ratings lp-corners flow-only $(BENCHES)

all: typical

# PYTHON ENVIRONMENT
# The stamp is named after the package list, so a changed list installs again
STAMP := $(VENV)/.installed-$(subst $(eval ) ,-,$(PYTHON_PACKAGES))

deps: $(STAMP)

$(STAMP):
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# DRAWN CORE
# Always redrawn, because every size comes from spice/ and a planted fault edits either side
gds: | $(STAMP)
	python layout/fogwake_core.py $(GDS)

# LEF ABSTRACT
# Magic takes each pin's direction from the *.PININFO line under the .subckt line
lef: gds
	@rm -f $(LEF) && mkdir -p $(dir $(LEF))
	@CELL=fogwake_core GDS=$(GDS) SCHEMATIC=spice/fogwake_core.spice LEF=$(LEF) \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl \
	  < /dev/null > $(LEF).log 2>&1 || { cat $(LEF).log; exit 1; }
	@test -s $(LEF) || { cat $(LEF).log; echo "lef: Magic wrote no $(LEF)" >&2; exit 1; }
	@echo "wrote $(LEF)"

# WHOLE AMPLIFIER AT TYPICAL
# Every bench at once, each on one core, so the table comes in about the time of the longest bench
TYPICAL_RUNS := $(addprefix typical-,$(BENCHES))
.PHONY: $(TYPICAL_RUNS)

typical: deps rtl gds
	@$(MAKE) --no-print-directory -j $(words $(BENCHES)) --output-sync=target $(TYPICAL_RUNS)
	python scripts/results_table.py $(BENCHES)

$(TYPICAL_RUNS): typical-%:
	signoff sim $(CONFIG) $* --corner tt -j 1

# ONE BENCH AT TYPICAL
$(BENCHES): deps rtl gds
	signoff sim $(CONFIG) $@ --corner tt

# SEQUENCER THROUGH THE STOCK FLOW
# The routed sequencer stays in build/flow
flow-only:
	flow/run.sh build/flow

# OUTSIDE CI
# Short benches at the crossings of the specification's ranges, and the current at every corner
crossing: deps
	python scripts/crossing.py

idd-corners: deps gds
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  signoff sim $(CONFIG) idd --corner $$corner --samples 0 | grep "^idd $$corner:" || exit 1; \
	done

# Two-tone intercept at every corner; the stretch row holds it at typical only
iip3-corners: deps rtl gds
	@mkdir -p build/iip3-corners
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  log=build/iip3-corners/$$corner.log; \
	  signoff sim $(CONFIG) iip3 --corner $$corner > $$log 2>&1 && grep "^iip3 $$corner: iip3_dbm=" $$log \
	    || { cat $$log; exit 1; }; \
	done

# Overload ratings, active in each mode and powered down, at every corner, three corners at a time,
# each on one core. Every corner runs even when one fails, and the script then names what is missing.
RATING_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RATING_RUNS := $(addprefix rating-,$(RATING_CORNERS))
.PHONY: $(RATING_RUNS)

ratings: deps gds
	@rm -rf build/ratings && mkdir -p build/ratings
	@$(MAKE) --no-print-directory -k -j 3 $(RATING_RUNS); status=$$?; \
	  python scripts/ratings.py build/ratings $(RATING_CORNERS) && exit $$status

$(RATING_RUNS): rating-%:
	@echo "signoff sim $(CONFIG) overload --corner $*"
	@signoff sim $(CONFIG) overload --corner $* --samples 0 -j 1 --out build/ratings/$* \
	  > build/ratings/$*.log 2>&1 || { cat build/ratings/$*.log; exit 1; }

# Wake-up straight into lp and the mode change from either mode, at every corner, three runs at a
# time, each on one core. Every run goes on when one fails, and the script then names what is
# missing. LP_CORNERS and LP_JOBS take fewer corners or runs at once, and LP_SIM_FLAGS=--schematic
# runs the schematic core, which needs no drawn core.
LP_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
LP_JOBS ?= 3
LP_SIM_FLAGS ?=
LP_RUNS := $(foreach corner,$(LP_CORNERS),lp-run.wake.1.$(corner) lp-run.mode_change.0.$(corner) \
  lp-run.mode_change.1.$(corner))
.PHONY: $(LP_RUNS)

lp-corners: deps rtl $(if $(findstring --schematic,$(LP_SIM_FLAGS)),,gds)
	@rm -rf build/lp-corners && mkdir -p build/lp-corners
	@$(MAKE) --no-print-directory -k -j $(LP_JOBS) $(LP_RUNS); status=$$?; \
	  python scripts/lp_corners.py build/lp-corners $(LP_CORNERS) && exit $$status

$(LP_RUNS): lp-run.%:
	@echo "signoff sim $(CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 3,$(subst ., ,$*)) --at low_power=$(word 2,$(subst ., ,$*))"
	@signoff sim $(CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 3,$(subst ., ,$*)) --samples 0 -j 1 \
	  --at low_power=$(word 2,$(subst ., ,$*)) $(LP_SIM_FLAGS) --out build/lp-corners/$* \
	  > build/lp-corners/$*.log 2>&1 || { cat build/lp-corners/$*.log; exit 1; }

# Largest bond on each supply, alone and with the other, for which mu stays above 1 and S11 at
# most -8 dB, at every corner, from the sp_package deck with its bonds swept
package-envelope: deps gds
	python scripts/package_envelope.py --out build/package-envelope

# Lg re-chosen for each mode and for 0 to 300 fF of the SoC's ESD at rf_in, on the bare board and
# behind the package, with S11, NF and mu at every corner; at most three simulations at once
esd-budget: deps gds
	python scripts/esd_budget.py --out build/esd-budget --jobs 3

# VIEWS
# Touchstone files and the plots in doc/plots, from fresh runs on the extracted core
.PHONY: touchstone plots
PLOT_RUNS := build/plots/runs
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PLOT_CHECKOUT = $(shell git describe --always --dirty 2>/dev/null)

touchstone: deps gds
	python scripts/touchstone.py

# The wake run goes in the background while the others run one at a time, so at most two
# simulations share the machine
plots: deps rtl gds
	@rm -rf $(PLOT_RUNS) && mkdir -p $(PLOT_RUNS)
	@sim() { echo "signoff sim $(CONFIG) $$1 --corner $$2"; \
	  signoff sim $(CONFIG) $$1 --corner $$2 --samples 0 -j 1 --out $(PLOT_RUNS)/$$1_$$2 > $(PLOT_RUNS)/$$1_$$2.log 2>&1 \
	    || { cat $(PLOT_RUNS)/$$1_$$2.log; return 1; }; }; \
	sim wake tt & wake=$$!; \
	for run in iip3:tt $(foreach corner,$(PLOT_CORNERS),ac:$(corner) noise:$(corner) sp:$(corner) sp_package:$(corner)); do \
	  sim $${run%:*} $${run#*:} || { wait $$wake; exit 1; }; \
	done; \
	wait $$wake
	python scripts/plots.py $(PLOT_RUNS) doc/plots --checkout '$(PLOT_CHECKOUT)'

# DATASHEET
# The datasheet and the README's tables come from the last make signoff, make iip3-corners,
# make package-envelope, make ratings, make esd-budget and make lp-corners; the schematic column is run here.
# A row may miss on the schematic, as Cex is sized for the drawn wiring; a run that stops short still fails,
# and scripts/datasheet.py fails on any figure that a run did not print. RUN_NAME says in both which run that was.
.PHONY: datasheet
RUN_NAME ?= the last `make signoff` of this checkout
datasheet: deps rtl gds
	@test -f build/signoff/fogwake/spec/values.csv || { echo "datasheet: run make signoff first" >&2; exit 1; }
	@mkdir -p build/datasheet
	@for bench in ac noise sp sp_package; do \
	  log=build/datasheet/$$bench.log; \
	  signoff sim $(CONFIG) $$bench --corner tt --schematic --samples 0 -j 1 \
	    --out build/datasheet/schematic/$$bench > $$log 2>&1 \
	    || { grep -q '^Not a sign-off' $$log && grep -q ', missed on the schematic' $$log \
	           && echo "datasheet: a row misses on the schematic in $$log, which the column shows" ; } \
	    || { cat $$log; exit 1; }; \
	done
	python scripts/datasheet.py --run-name '$(RUN_NAME)'

# TESTS AND SIGN-OFF
test: deps rtl
	python -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory signoff

signoff: deps rtl gds lef
	signoff run $(CONFIG)
	signoff run signoff/fogwake_core.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending, the open items:"
	@cat signoff/pending
