# Deliberate test case: the one-bench targets do not depend on the extracted
# IF amplifier, so on a clean clone `make chain` simulates before it exists.

CONFIG  ?= signoff/limenrx.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)
BENCHES  = chain chain_noisy startup lo_leak

.PHONY: layout extracted $(BENCHES)

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

layout:
	mkdir -p build/gds
	$(PYTHON) layout/ifamp.py build/gds/ifamp.gds

extracted: layout
	signoff extract signoff/ifamp.toml ifamp
	$(PYTHON) scripts/merge_fingers.py build/extracted/ifamp.spice build/extracted/ifamp_fingers.spice
