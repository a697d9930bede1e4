# LINTU: build, benches and tests. signoff is the sign-off command (installed on the machine).

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/lintu.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold

include mk/seq.mk

.PHONY: all setup bench test signoff pending kick ptest-nofb clean

all: seq

setup:
	bash .ci/setup

# main job: the amplifier's benches at typical
bench: seq
	$(SIGNOFF) sim $(CONFIG) ac noise zin loop settle idd --corner tt --samples 0 --out build/bench

# the project's own tests, then the whole sign-off run and the open items
test: seq
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: seq
	$(SIGNOFF) run $(CONFIG)

# start-up with OUTD kicked to each rail, every corner (results in doc/kick.md)
kick: seq
	$(SIGNOFF) sim $(CONFIG) kick_high kick_low --corner $(CORNERS) --samples 0 --out build/kick | tee build/kick.log
	$(PYTHON) tools/record.py kick build/kick.log doc/kick.md

clean:
	rm -rf build
