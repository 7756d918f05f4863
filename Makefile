CONFIG := signoff/altstrobe.toml
CORNER ?= typ
BLOCKS_CONFIG := benches/blocks.toml
SIGNOFF_BENCHES := deskew pi
DESIGN_BENCHES := drv clk_div ser sampler demux4 vref_dac clk_buf pi_step

STAND_INS ?= all
SETUP := build/requirements.stamp

.PHONY: setup lane lane-behavioural blocks $(SIGNOFF_BENCHES) $(DESIGN_BENCHES) crossed channel test pytest signoff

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

pytest: $(SETUP)
	python3 -m pytest -q tests

signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

test: $(SETUP) pytest signoff
