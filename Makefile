# jescascadeadc

CONFIG  := signoff/jescascadeadc.toml
MODE    ?= precise
CORNER  ?= tt
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

.PHONY: sim test unit gds extracted core crossings spectrum decim

# Whole modulator on transistors at one corner, through the decimator RTL
sim: extracted
	@case "$(MODE)" in precise|fast) ;; *) echo "MODE is precise or fast"; exit 2;; esac
	@case "$(CORNER)" in tt|ss|ff|ss_cold) ;; *) echo "CORNER is tt, ss, ff or ss_cold"; exit 2;; esac
	signoff sim $(CONFIG) modulator_$(MODE) --corner $(CORNER)

# Long model record: SNDR, THD and dynamic range, and the spectrum plot
PARAMS  ?= model/budget.json
RECORD  ?= 262144

spectrum:
	@case "$(MODE)" in precise|fast) ;; *) echo "MODE is precise or fast"; exit 2;; esac
	@mkdir -p build
	$(PYTHON) scripts/model.py --params $(PARAMS) --mode $(MODE) --stimulus sine --amplitude-dbfs -6 \
	  --samples $(RECORD) --dynamic-range --plot build/spectrum_$(MODE).png

# Unit tests of the measuring scripts, the drawn core, then both sign-off runs and the open items
# Both runs go ahead whatever the first gives, and either failure fails the target.
test: unit extracted
	@status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	signoff run signoff/integrator1.toml -j $(JOBS) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

# Shortest bench of each block at the crossing corners, outside CI
CROSSING_CORNERS := slow_cold,fast_hot,slow_low_rc,fast_high_rc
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
