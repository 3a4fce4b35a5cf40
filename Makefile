PYTHON ?= python3
CORNER ?= tt
OSDI := build/model/pll_osc.osdi

.PHONY: all model logic loop loop-full cycles stress replica test unit signoff bench clean

all: model loop

# Behavioural oscillator for the model and the settling run
model: $(OSDI)

$(OSDI): model/pll_osc.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Logic bench against the behavioural loop, and the reset test in Icarus
logic:
	bash tb/run_logic_bench.sh
	bash tb/run_logic_reset.sh

# Settling run: behavioural ring and dividers, every other block on transistors
loop: model
	$(PYTHON) benches/loop.py --corner $(CORNER)

# The whole transistor settle, run by hand at each corner (about an hour a corner)
loop-full:
	$(PYTHON) benches/loop_full.py --corner $(CORNER)

# Ten reference cycles on transistors at N = 16 and 20
cycles:
	$(PYTHON) benches/cycles.py --corner $(CORNER)

# Worst terminal voltage of every kit MOSFET in lock, pumps off and power-up, at one corner
stress:
	$(PYTHON) benches/stress.py --corner $(CORNER)

# Replica loop of ring_bias: phase margin at the band currents and band-change settling
replica:
	$(PYTHON) benches/replica.py --corner $(CORNER)

# One block bench by hand: make bench DECK=benches/ring.spice CORNER=tt
bench:
	$(PYTHON) benches/run.py $(DECK) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on FAIL and ERROR; only SIGNOFF PASS is signed off
signoff: model
	@mkdir -p build
	@status=0; signoff run signoff/pll.toml > build/signoff.log 2>&1 || status=$$?; \
	cat build/signoff.log; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit
	$(MAKE) signoff

clean:
	rm -rf build
