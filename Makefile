CONFIG := signoff/altstrobe.toml
PI_CONFIG := signoff/pi.toml
CORNER ?= typ
BLOCKS_CONFIG := benches/blocks.toml
SIGNOFF_BENCHES := deskew pi
DESIGN_BENCHES := drv clk_div ser sampler demux4 vref_dac clk_buf pi_step

STAND_INS ?= all
SETUP := build/requirements.stamp
FLOW_WORK := build/flow
FLOW_MAKE = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK))

.PHONY: setup lane lane-behavioural blocks $(SIGNOFF_BENCHES) $(DESIGN_BENCHES) crossed channel test pytest signoff layout synth

# PYTHON PACKAGES
setup: $(SETUP)

$(SETUP): requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

lane: $(SETUP)
	signoff sim $(CONFIG) lane --corner $(CORNER)

# bench bring-up with the stand-ins of benches/parts/behavioural, outside the sign-off
lane-behavioural: $(SETUP)
	ALTSTROBE_BEHAVIOURAL=$(STAND_INS) signoff sim benches/bringup.toml bringup --corner $(CORNER)

blocks: $(SIGNOFF_BENCHES) $(DESIGN_BENCHES)

$(SIGNOFF_BENCHES): $(SETUP)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

$(DESIGN_BENCHES):
	signoff sim $(BLOCKS_CONFIG) $@ --corner $(CORNER)

# each block's shortest bench at the crossed corners of benches/crossed.toml, tabulated in build/crossed.md
crossed:
	python3 benches/crossed.py

channel:
	python3 -m altstrobe.channel

# drawn PI: GDS for signoff/pi.toml and the picture in doc/
layout:
	python3 layout/pi.py build/gds/pi.gds
	python3 layout/png.py build/gds/pi.gds doc/pi_layout.png

# the stock flow's synthesis of the logic, from the RTL that the logic bench simulates
synth:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	$(FLOW_MAKE) clean_synth
	$(FLOW_MAKE) synth
	python3 -m altstrobe.flow synth $(FLOW_WORK)

pytest: $(SETUP)
	python3 -m pytest -q tests

signoff: layout
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	status=0; signoff run $(PI_CONFIG) || status=1; signoff run $(CONFIG) || status=1; exit $$status

test: $(SETUP) pytest signoff
