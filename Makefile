# jescascadeadc

CONFIG  := signoff/jescascadeadc.toml
MODE    ?= precise
CORNER  ?= tt
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

.PHONY: sim test unit gds extracted core crossings spectrum decim plots

# Whole modulator on transistors at one corner, through the decimator RTL
sim: extracted
	@case "$(MODE)" in precise|fast) ;; *) echo "MODE is precise or fast"; exit 2;; esac
	@case "$(CORNER)" in tt|ss|ff|ss_cold) ;; *) echo "CORNER is tt, ss, ff or ss_cold"; exit 2;; esac
	signoff sim $(CONFIG) modulator_$(MODE) --corner $(CORNER)

# Long model record: SNDR, THD and dynamic range, and the spectrum plot
# The parameters come from the model bench's block runs at tt, made once.
TT_PARAMS := build/model_tt/spec/model/tt/params.json
PARAMS  ?= $(TT_PARAMS)
RECORD  ?= 262144

$(TT_PARAMS): | extracted
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt

spectrum: $(PARAMS)
	@case "$(MODE)" in precise|fast) ;; *) echo "MODE is precise or fast"; exit 2;; esac
	@mkdir -p build
	$(PYTHON) scripts/model.py --params $(PARAMS) --mode $(MODE) --stimulus sine --amplitude-dbfs -6 \
	  --samples $(RECORD) --parts 4 --dynamic-range --plot build/spectrum_$(MODE).png

# Datasheet curves in doc/, outside CI
plots: $(TT_PARAMS)
	$(MAKE) spectrum MODE=precise RECORD=65536 && cp build/spectrum_precise.png doc/spectrum_precise.png
	$(MAKE) spectrum MODE=fast RECORD=65536 && cp build/spectrum_fast.png doc/spectrum_fast.png
	$(PYTHON) scripts/sndr_sweep.py --params $(TT_PARAMS) --plot doc/sndr_amplitude.png
	signoff sim $(CONFIG) gain settling --corner tt --out build/curves
	$(PYTHON) scripts/plot_curves.py gain build/curves/spec/gain/tt doc/ota_gain.png
	$(PYTHON) scripts/plot_curves.py settling build/curves/spec/settling/tt doc/settling.png
	HOME=$${HOME:-/tmp} $(KLAYOUT_PYTHON) layout/plot.py build/gds/integrator1.gds doc/integrator1_layout.png

# Unit tests of the measuring scripts, the drawn core, then both sign-off runs and the open items
# Both runs go ahead whatever the first gives, and either failure fails the target.
test: unit
	@status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	signoff run signoff/integrator1.toml -j $(JOBS) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# One test reads the couplings of the drawn core's extraction, so it is made first.
unit: extracted
	$(PYTHON) -m pytest -q tests

# Shortest bench of each block at the crossing corners, outside CI
CROSSING_CORNERS := slow_cold,fast_hot,slow_low_rc,fast_high_rc,fast_hot_high_rc
CROSSING_BENCHES := gain loop settling startup offset clockgen_timing comparator_timing bootswitch_check
crossings: extracted
	@mkdir -p build
	@status=0; signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) \
	  --out build/crossings > build/crossings.log 2>&1 || status=$$?; cat build/crossings.log; \
	$(PYTHON) scripts/crossings_report.py build/crossings || status=1; exit $$status

# Drawn core: the layout script, then its sign-off run
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

gds:
	mkdir -p build/gds
	HOME=$${HOME:-/tmp} $(KLAYOUT_PYTHON) layout/integrator1.py build/gds/integrator1.gds

# Magic's extraction of the core, with its parallel fingers merged for the benches' run time
extracted: gds
	signoff extract signoff/integrator1.toml integrator1 -D merged=""
	$(PYTHON) scripts/merge_parallel.py build/extracted/integrator1.spice build/extracted/integrator1.merged.spice

core: extracted
	signoff run signoff/integrator1.toml $(CORE_FLAGS)

# Decimator bench, reset test and the stock OpenROAD flow
decim:
	signoff sim $(CONFIG) decimator reset flow --corner tt --out build/decim
