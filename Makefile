# Nenro build and checks

PYTHON ?= python3
CONFIG := signoff/nenro.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: test unit signoff convert sim pending clean time-ten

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
