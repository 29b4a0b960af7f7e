# Pomtra: build, sign-off and tests
SHELL := /bin/bash
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
CORNER ?= tt
PYTHON ?= python3
RUNS ?= build/runs
RTL_MODULES := reset_sync synchroniser deser phase_loop prbs_gen prbs_check offset_cal train_seq regs rx_logic

.PHONY: all check rtl signoff pending test packages lane model-vs-lane logic-bench model model-corners model-tables pi-bench channel
.PHONY: margins margin-points flow logic-layout
.PHONY: clean

all: rtl

# the logic, compiled and linted
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -s lane_logic -o build/rtl/lane_logic.vvp -I tests/cases bench/parts/lane_logic.sv rtl/*.sv
	for module in $(RTL_MODULES); do verilator --lint-only -Wall --top-module $$module rtl/*.sv || exit 1; done

# sign-off on every configuration, then the open items and the measuring code's tests
check: rtl signoff pending test

signoff:
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

test: packages
	$(PYTHON) -m pytest -q tests

# the Python packages that the benches and plots import
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# One lane point through signoff and its eye plot. The plot is drawn whatever the bench's verdict, and the target
# then ends with the bench's own exit status.
lane: packages
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; one of: $(CORNERS)"; exit 2;; esac
	mkdir -p build
	set -o pipefail; status=0; \
	signoff sim signoff/pomtra.toml lane --corner $(CORNER) | tee build/lane_$(CORNER).log || status=$$?; \
	$(PYTHON) bench/plots/plot_eye.py build/signoff/pomtra.sim.lane/spec/lane/$(CORNER) doc/eye_$(CORNER).png; \
	exit $$status

# The model's CTLE output over the transistors' at tt and at the lane point where the model's eye centres miss most,
# from the lane folders of a whole sign-off run (LANE_RUNS, tt first)
LANE_RUNS ?= $(sort $(wildcard build/signoff/pomtra/spec/lane/*))
model-vs-lane: packages
	$(PYTHON) bench/plots/plot_model_vs_lane.py doc/model_vs_lane.png $(filter %/tt,$(LANE_RUNS)) $(filter-out %/tt,$(LANE_RUNS))

# the logic's bench around the model, as signoff runs it
logic-bench:
	mkdir -p build
	set -o pipefail; signoff sim signoff/pomtra.toml rtl | tee build/rtl.log

# rx_logic through the stock asap7 flow, ending with its power at the typical corner (reports/.../6_power_tt.txt)
FLOW_RUN ?= build/flow
PYTHON_EXE ?= /opt/eda/bin/python3
flow:
	flow/run.sh $(FLOW_RUN)

# the routed logic's picture from a finished flow run
logic-layout:
	$(PYTHON_EXE) bench/plots/plot_layout.py $(FLOW_RUN) doc/logic_layout.png

# the model bench at one corner through signoff, with its training trace and jitter-tolerance plots
model: packages
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; one of: $(CORNERS)"; exit 2;; esac
	mkdir -p build
	set -o pipefail; status=0; \
	signoff sim signoff/pomtra.toml model --corner $(CORNER) | tee build/model_$(CORNER).log || status=$$?; \
	$(PYTHON) bench/plots/plot_model.py build/signoff/pomtra.sim.model/spec/model/$(CORNER) doc/training_$(CORNER).png \
	  doc/jtol_$(CORNER).png; \
	exit $$status

# the model bench at every corner by hand, outside CI (its rows bind at tt alone); make -j4 model-corners runs the
# corners side by side and summarises them in doc/model_corners.md, failures included
model-corners: $(CORNERS:%=model-corner-%)
	$(PYTHON) bench/benches/model.py --summary doc/model_corners.md $(CORNERS:%=$(RUNS)/model_%)

# A failing corner must not stop the others, so its exit code is left to the summary.
model-corner-%:
	rm -rf $(RUNS)/model_$*
	mkdir -p $(RUNS)/model_$*
	-set -o pipefail; $(PYTHON) bench/benches/model.py $(RUNS)/model_$* --corner $* 2>&1 | tee $(RUNS)/model_$*.log

# the model's typical-corner tables for the logic's bench, measured on the transistor blocks
model-tables:
	$(PYTHON) bench/lib/tables.py tests/cases/model_tt --corner tt --run $(RUNS)/tables

# the interpolator bench at every corner, outside CI for its CPU; make -j5 pi-bench runs the corners side by side
pi-bench: $(CORNERS:%=pi-bench-%)

pi-bench-%:
	mkdir -p $(RUNS)/pi_$*
	set -o pipefail; $(PYTHON) bench/benches/pi.py $(RUNS)/pi_$* --corner $* | tee $(RUNS)/pi_$*.log

channel:
	$(PYTHON) bench/characterise/channel_check.py $(RUNS)/channel

# Every margin at every corner and both wire loads, each point in its own run folder with one ngspice at a time,
# side by side on MARGIN_JOBS cores, longest benches first. A point that fails is recorded and the others go on;
# the table, the demux record and the margin scan are then written from whatever the points left.
MARGINS ?= build/margins
MARGIN_JOBS ?= $(shell nproc)
MARGIN_BENCHES := lane pi offset demux slicer references ctle ctle_levels
MARGIN_POINTS := $(foreach bench,$(MARGIN_BENCHES),$(foreach corner,$(CORNERS),$(foreach wire,1 2,$(bench)-$(corner)-$(wire))))

margins: packages
	rm -rf $(MARGINS)
	mkdir -p $(MARGINS)
	date -u +%Y-%m-%d > $(MARGINS)/run.txt
	-$(MAKE) -k -j $(MARGIN_JOBS) margin-points
	$(PYTHON) bench/margins.py $(MARGINS) --datasheet doc/datasheet.md
	$(PYTHON) bench/characterise/demux_bench.py --record doc/demux_bench.md \
	  $(foreach corner,$(CORNERS),$(foreach wire,1 2,$(MARGINS)/demux-$(corner)-$(wire)))
	$(PYTHON) bench/plots/plot_margin_scan.py doc/margin_scan.png --pick \
	  $(foreach corner,$(CORNERS),$(foreach wire,1 2,$(MARGINS)/lane-$(corner)-$(wire)/spec/lane/$(corner)_wire_$(wire).0))

margin-points: $(MARGIN_POINTS:%=$(MARGINS)/%.status)

$(MARGINS)/%.status:
	echo "$$(git rev-parse --short HEAD) $$(git status --porcelain --untracked-files=no | grep -q . && echo dirty)" \
	  > $(MARGINS)/$*.commit
	set -- $(subst -, ,$*); folder=$(MARGINS)/$*; \
	case $$1 in \
	  lane|pi|offset|ctle) signoff sim signoff/pomtra.toml $$1 --corner $$2 --at wire=$$3 -j 1 --out $$folder;; \
	  *) mkdir -p $$folder && $(PYTHON) bench/characterise/$$1_bench.py $$folder --corner $$2 --wire $$3;; \
	esac > $(MARGINS)/$*.log 2>&1; echo $$? > $@

clean:
	rm -rf build
