# Clarm: netlists, layouts and sign-off from the sizing files

PYTHON ?= python3
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)
SIZING := sizing/primitives.yaml
BLOCKS := sizing/bias.yaml
# Blocks that have a schematic and no layout yet
SCHEMATICS := sizing/mixer.yaml
CHECKED := signoff/primitives.toml signoff/bias.toml
CONFIGS := signoff/primitives.toml signoff/bias.toml

# Run a stage and print its time; keep its exit status
define stage
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all netlists layouts check signoff test unit devices sizing sizing-check gm-study clean

all: check signoff

netlists:
	$(call stage,netlists,for file in $(SIZING) $(BLOCKS) $(SCHEMATICS); do $(PYTHON) -m clarm.netlist.render $$file build/netlist || exit 1; done)

layouts:
	$(call stage,layouts,for file in $(SIZING) $(BLOCKS); do $(PYTHON) -m clarm.layout.build $$file --build build --jobs $(JOBS) || exit 1; done)

check: layouts
	$(call stage,check,for config in $(CHECKED); do $(PYTHON) -m clarm.check $$config || exit 1; done)

signoff: netlists layouts
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  echo "stage signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done

# Regenerate the committed device table; slow, so make test leaves it out
devices:
	$(call stage,devices,$(PYTHON) -m clarm.analysis.devices generate clarm/analysis/data/devices.csv --workers $(JOBS) --runs build/devices)

sizing:
	$(call stage,sizing,$(PYTHON) -m clarm.analysis)

# Run the mixer's template on the schematic beside the hand model; then run make sizing again
sizing-check:
	$(call stage,sizing-check,$(PYTHON) -m clarm.study.schematic --workers $(JOBS))

# Run the Gm-stage study of the mixer on the schematic; slow, so make test leaves it out
gm-study:
	$(call stage,gm-study,$(PYTHON) -m clarm.study.gm_study --workers $(JOBS))

# Spread the tests over the cores; -rP prints each passed test's output at the end
unit:
	$(call stage,unit tests,$(PYTHON) -m pytest -v -rP -n $(JOBS) --dist loadgroup tests)

test: unit
	$(MAKE) all

clean:
	rm -rf build
