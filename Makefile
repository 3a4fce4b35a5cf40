PYTHON ?= python3
CORNER ?= tt

.PHONY: all loop test unit signoff bench clean

all: loop

# Closed loop on transistors at one corner
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER)

# One block bench by hand: make bench DECK=benches/ring.spice CORNER=tt
bench:
	$(PYTHON) benches/run.py $(DECK) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on FAIL and ERROR; only SIGNOFF PASS is signed off
signoff:
	@mkdir -p build
	@status=0; signoff run signoff/pll.toml > build/signoff.log 2>&1 || status=$$?; \
	cat build/signoff.log; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit
	$(MAKE) signoff

clean:
	rm -rf build
