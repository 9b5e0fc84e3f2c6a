# Nenro build and checks

PYTHON ?= python3
CONFIG := signoff/nenro.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: test unit signoff convert sim pending clean time-ten alpha-sweep cap-check

# the test command: unit tests, every sign-off configuration, then what is still open
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending, every row not yet met or not yet built:"
	@cat signoff/pending

# typical Convert run with its figures
convert:
	signoff sim $(CONFIG) convert_pos --corner typical

# any bench at one corner: make sim BENCH=follow CORNER=slow
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# run time of a ten-cycle Convert at each corner, for the README
time-ten:
	@for corner in typical slow fast; do \
		start=$$(date +%s); \
		signoff sim $(CONFIG) convert_ten --corner $$corner | head -1; \
		echo "$$corner: $$(( $$(date +%s) - start )) s"; \
	done

# 40-decision whole-circuit runs over the channel phase, outside CI
ALPHAS_FINE := $(shell seq -s, 0 10 350)
ALPHAS_COARSE := $(shell seq -s, 0 30 330)
SHORT := build/signoff/nenro.sim.convert_short/spec/convert_short

alpha-sweep:
	@mkdir -p build
	signoff sim $(CONFIG) convert_short --corner typical --at alpha=$(ALPHAS_FINE) | tee build/alpha_typical.txt
	signoff sim $(CONFIG) convert_short --corner slow --at alpha=$(ALPHAS_COARSE) | tee build/alpha_slow.txt
	signoff sim $(CONFIG) convert_short --corner fast --at alpha=$(ALPHAS_COARSE) | tee build/alpha_fast.txt

# each larger step cap against half of it, on the 40-decision run at typical
cap-check:
	signoff sim $(CONFIG) convert_short --corner typical --at tmax=2n,2.5n,4n,5n,8n
	@for pair in 4n:2n 5n:2.5n 8n:4n; do \
		echo "step cap $${pair%%:*} against $${pair##*:}"; \
		$(PYTHON) -m nenro.capcheck $(SHORT)/typical_tmax_$${pair%%:*} $(SHORT)/typical_tmax_$${pair##*:} --vdd 1.8 || exit 1; \
	done
