CONFIG := signoff/altstrobe.toml
CORNER ?= typ
BLOCK_BENCHES := drv clk_div ser sampler demux4 vref_dac deskew clk_buf pi pi_step

.PHONY: lane lane-behavioural blocks $(BLOCK_BENCHES) channel test pytest signoff

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

# bench bring-up with the stand-ins of benches/parts/behavioural in every leaf
lane-behavioural:
	ALTSTROBE_BEHAVIOURAL=all signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channel:
	python3 -m altstrobe.channel

pytest:
	python3 -m pytest -q tests

signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

test: pytest signoff
