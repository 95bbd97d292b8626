CONFIG := signoff/culvane.toml
CORNER ?= tt
VDD ?=
T ?=
PYTHON ?= python3
STAMP := build/.installed

corner_tt := tt
corner_ss := $(if $(filter 85,$(T)),ss_hot,ss_cold)
corner_ff := ff_cold
named := $(or $(corner_$(CORNER)),$(CORNER))
at := $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: setup sim cmsweep mc test pytest signoff plots clean

setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

sim: $(STAMP)
	signoff sim $(CONFIG) steps ramp --corner $(named) $(at)

cmsweep: $(STAMP)
	signoff sim $(CONFIG) cmsweep --corner $(named) $(at)

mc: $(STAMP)
	signoff sim $(CONFIG) offset range --corner ss_cold --samples 40

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

test: $(STAMP)
	@cat signoff/pending
	@status=0; signoff run $(CONFIG) || status=1; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

plots: $(STAMP)
	$(PYTHON) -m measure.plot build/signoff/culvane/spec/ramp/tt/ramp.raw build/signoff/culvane/spec/steps/tt/steps.raw doc

clean:
	rm -rf build
