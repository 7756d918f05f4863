CONFIG := signoff/altstrobe.toml
CORNER ?= typ
BLOCK_BENCHES := drv clk_div ser sampler demux4 vref_dac deskew clk_buf pi pi_step

STAND_INS ?= all
SETUP := build/requirements.stamp

.PHONY: setup lane lane-behavioural blocks $(BLOCK_BENCHES) channel test pytest signoff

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

blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channel:
	python3 -m altstrobe.channel

pytest: $(SETUP)
	python3 -m pytest -q tests

signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

test: $(SETUP) pytest signoff
