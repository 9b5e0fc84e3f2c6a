# Nenro build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/nenro.toml
comma := ,
space := $(empty) $(empty)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
JOBS ?= $(shell nproc)
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := startup detector tgate settle stability int1_transfer sequencer

.PHONY: test unit signoff layout picture convert sim pending clean time-ten crossings alpha-sweep convergence

# the test command: unit tests, every sign-off configuration, then what is still open
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# drawn first integrator, its Magic extraction, and that netlist with parallel fingers merged,
# which every bench simulates
layout:
	$(KLAYOUT_PYTHON) layout/integrator1.py
	signoff extract -D int1_netlist= --to build/magic signoff/integrator1.toml integrator1
	$(PYTHON) layout/merge_parallel.py build/magic/integrator1.spice build/extracted/integrator1_merged.spice

# picture of the drawn layout for the docs
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py

# Nine jobs start the locked whole-circuit runs (Convert at both signs and follow, each at
# three corners) together. With eight, signoff starts follow at fast only after a Convert run
# has ended, because it starts runs in the order of the rows, and follow is the longest run.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 9 ] && echo $$n || echo 9)

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

pending:
	@echo "signoff/pending, every row not yet met or not yet built:"
	@cat signoff/pending

# Run one bench at one corner and print its figures and rows. A missed row is printed, not
# returned as an error; a run that printed no figures is one.
define bench-run
	@mkdir -p build
	@signoff sim $(CONFIG) $(1) --corner $(2) > build/$(1).$(2).txt 2>&1; \
		cat build/$(1).$(2).txt; \
		grep -q "^$(1) $(2): " build/$(1).$(2).txt || { echo "$(1) printed no figures at $(2)"; exit 1; }
endef

# typical Convert run with its figures
convert: layout
	$(call bench-run,convert_pos,typical)

# any bench at one corner: make sim BENCH=follow CORNER=slow
sim: layout
	$(call bench-run,$(BENCH),$(CORNER))

clean:
	rm -rf build

# run time of a ten-cycle Convert at each corner, for the README
time-ten: layout
	@for corner in typical slow fast; do \
		start=$$(date +%s); \
		signoff sim $(CONFIG) convert_ten --corner $$corner | head -1; \
		echo "$$corner: $$(( $$(date +%s) - start )) s"; \
	done

# 40-decision whole-circuit runs over the channel phase, outside CI
ALPHAS_FINE := $(shell seq -s, 0 10 350)
ALPHAS_COARSE := $(shell seq -s, 0 30 330)

alpha-sweep: layout
	@mkdir -p build
	signoff sim $(CONFIG) convert_short -j $(JOBS) --out build/alpha_typical --corner typical --at alpha=$(ALPHAS_FINE) | tee build/alpha_typical.txt
	signoff sim $(CONFIG) convert_short -j $(JOBS) --out build/alpha_slow --corner slow --at alpha=$(ALPHAS_COARSE) | tee build/alpha_slow.txt
	signoff sim $(CONFIG) convert_short -j $(JOBS) --out build/alpha_fast --corner fast --at alpha=$(ALPHAS_COARSE) | tee build/alpha_fast.txt

# production solver settings against themselves at half the cap and against a fine reference,
# at the three whole-circuit operating points and every corner, outside CI; follow goes first,
# because its reference runs are the longest
CONVERGENCE := benches/convergence.toml
CONVERGENCE_BENCHES := convergence_follow convergence_pos convergence_neg
CONVERGENCE_CORNERS := typical slow fast

convergence: layout
	@mkdir -p build
	signoff sim $(CONVERGENCE) $(CONVERGENCE_BENCHES) -j $(JOBS) --out build/convergence \
		--corner $(subst $(space),$(comma),$(CONVERGENCE_CORNERS)) --at setting=0,1,2,3
	@$(PYTHON) -m nenro.convergence build/convergence $(addprefix --bench ,$(CONVERGENCE_BENCHES)) \
		$(addprefix --corner ,$(CONVERGENCE_CORNERS)) > build/convergence.txt; \
		status=$$?; cat build/convergence.txt; exit $$status

# run each block's shortest bench at the crossing corners, outside CI
# The sequencer runs beside the other benches, so two simulations at most run at once and no
# two runs share a bench, because a run empties its bench's folder.
crossings: layout
	@mkdir -p build/crossings
	@rm -f build/crossings/*.txt
	@for lane in "sequencer" "$(filter-out sequencer,$(CROSSING_BENCHES))"; do \
		for corner in $(CROSSING_CORNERS); do \
			for bench in $$lane; do \
				echo "signoff sim $(CROSSINGS) $$bench --corner $$corner"; \
				signoff sim $(CROSSINGS) $$bench --corner $$corner > build/crossings/$$bench.$$corner.txt 2>&1; \
			done; \
		done & \
	done; \
	wait

# print one line per bench and corner
	@echo
	@echo "| Block | Bench | Corner | Figures | Rows |"
	@echo "|---|---|---|---|---|"
	@failed=0; \
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			case $$bench in \
				startup) block=bias ;; \
				detector) block=peak_detector ;; \
				tgate) block=tgate ;; \
				sequencer) block="sequencer, quantizer" ;; \
				*) block="ota, integrators" ;; \
			esac; \
			file=build/crossings/$$bench.$$corner.txt; \
			figures=$$(sed -n "s/^$$bench $$corner: //p" $$file | sed 's/, / /g'); \
			rows=$$(sed -n 's/^row \([^,]*\), \([a-z]*\) .*/\1 \2/p' $$file | paste -sd ',' - | sed 's/,/, /g'); \
			if [ -z "$$figures" ]; then figures="no figures, see $$file"; failed=1; fi; \
			echo "| $$block | $$bench | $$corner | $$figures | $${rows:-no row} |"; \
		done; \
	done; \
	exit $$failed
