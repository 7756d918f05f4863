CONFIG := signoff/altstrobe.toml
LONGER_CONFIG := benches/longer.toml
PI_CONFIG := signoff/pi.toml
SAMPLER_CONFIG := signoff/sampler.toml
CORNER ?= typ
BLOCKS_CONFIG := benches/blocks.toml
LANE_CROSSED_CONFIG := benches/lane_crossed.toml
CROSSED_CORNERS := fast_hot slow_cold
SIGNOFF_BENCHES := deskew pi
DESIGN_BENCHES := drv clk_div ser sampler demux4 vref_dac clk_buf pi_step

STAND_INS ?= all
SETUP := build/requirements.stamp
PI_GDS := build/gds/pi.gds
FLOW_WORK ?= build/flow
MODULES_WORK ?= build/flow-modules
FLOW_MAKE = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK))
MODULES_MAKE = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(MODULES_WORK)) \
	SYNTH_HIERARCHICAL=1 SYNTH_MINIMUM_KEEP_SIZE=0

.PHONY: setup lane lane-crossed pi-crossed lane-behavioural blocks $(SIGNOFF_BENCHES) $(DESIGN_BENCHES) crossed long-read margin-scan offset-mismatch channel test pytest signoff layout synth synth-modules flow

# PYTHON PACKAGES
setup: $(SETUP)

$(SETUP): requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

# every target that simulates the PI simulates its extracted layout, so each needs the GDS
lane: $(SETUP) $(PI_GDS)
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the whole lane at ff 1.14 V 125 C and ss 1.14 V -40 C, one corner after the other, each in its own folder
lane-crossed: $(SETUP) $(PI_GDS)
	status=0; for corner in $(CROSSED_CORNERS); do \
	  signoff sim $(LANE_CROSSED_CONFIG) lane --corner $$corner --out build/lane_crossed/$$corner || status=1; \
	done; exit $$status

# the PI's stepped sweep at the same two corners, with the extracted PI
pi-crossed: $(SETUP) $(PI_GDS)
	status=0; for corner in $(CROSSED_CORNERS); do \
	  signoff sim $(LANE_CROSSED_CONFIG) pi --corner $$corner --out build/pi_crossed/$$corner || status=1; \
	done; exit $$status

# bench bring-up with the stand-ins of benches/parts/behavioural, outside the sign-off
lane-behavioural: $(SETUP)
	ALTSTROBE_BEHAVIOURAL=$(STAND_INS) signoff sim benches/bringup.toml bringup --corner $(CORNER)

blocks: $(SIGNOFF_BENCHES) $(DESIGN_BENCHES)

$(SIGNOFF_BENCHES): $(SETUP) $(PI_GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

$(DESIGN_BENCHES):
	signoff sim $(BLOCKS_CONFIG) $@ --corner $(CORNER)

# each block's shortest bench at the crossed corners of benches/crossed.toml, tabulated in build/crossed.md
crossed:
	python3 benches/crossed.py

# LONGER RUNS
# Kept out of CI for their length, with their figures recorded in doc/datasheet.rst
long-read: $(SETUP) $(PI_GDS)
	signoff sim $(LONGER_CONFIG) long_read --corner $(CORNER)

# the plot is drawn from the run folder even when a check point disagrees, and the scan's status kept
margin-scan: $(SETUP) $(PI_GDS)
	status=0; signoff sim $(LONGER_CONFIG) margin_scan --corner $(CORNER) --out build/margin_scan || status=1; \
	python3 -m altstrobe.margin_plot build/margin_scan/spec/margin_scan/$(CORNER) doc/margin_scan.png || status=1; \
	exit $$status

# 100 fixed-seed mismatch samples of the offset bench at typ, against the 20 of the sign-off
offset-mismatch: $(SETUP)
	python3 -m altstrobe.offset_mismatch

channel:
	python3 -m altstrobe.channel

# drawn PI: GDS for signoff/pi.toml and the picture in doc/
layout:
	python3 layout/pi.py $(PI_GDS)
	python3 layout/png.py $(PI_GDS) doc/pi_layout.png

$(PI_GDS): layout/pi.py
	python3 layout/pi.py $@

# the stock flow's synthesis of the logic, from the RTL that the logic bench simulates
synth:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	$(FLOW_MAKE) clean_synth
	$(FLOW_MAKE) synth
	python3 -m altstrobe.flow synth $(FLOW_WORK)

# the same synthesis with every module kept, for the cells and flops of each
synth-modules:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	$(MODULES_MAKE) clean_synth
	$(MODULES_MAKE) synth
	python3 -m altstrobe.flow modules $(MODULES_WORK)

# the stock flow from synthesis to detailed route, then slack at slow and fast on the extracted wiring
flow: $(SETUP)
	signoff sim $(CONFIG) flow

pytest: $(SETUP)
	python3 -m pytest -q tests

signoff: layout
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	status=0; signoff run $(PI_CONFIG) || status=1; signoff run $(SAMPLER_CONFIG) || status=1; signoff run $(CONFIG) || status=1; exit $$status

test: $(SETUP) pytest signoff
