SIGNOFF ?= signoff
CONFIG := signoff/watfold.toml
PYTHON ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl sim test pytest rtl-bench signoff pending ron crossings stress skew stage2-ramp clean

all: rtl

rtl:
	$(MAKE) -C rtl

# whole modulator at typical, then its spectrum plot
sim: rtl
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt
	$(PYTHON) benches/plot_spectrum.py build/signoff/watfold.sim.modulator/spec/modulator/tt doc/spectrum_tt.png

test: rtl pytest rtl-bench signoff

pytest:
	$(PYTHON) -m pytest -q tests

rtl-bench:
	bash rtl/run_bench.sh

# the pending list is printed whatever the verdict
signoff: rtl
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# switch on-resistance of every class at every corner
ron:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ron --corner $$corner; done

# RUNS OUTSIDE CI
# Each writes its figures and CPU seconds to a file under build/; doc/verification.rst records them.
CROSSINGS := ss_hot ff_low ss_bcs ff_wcs
comma := ,
empty :=
space := $(empty) $(empty)

# shortest bench of each block at the crossing corners; the table marks every missed row
# ron's deck has no {vdd}, so signoff takes its corners one at a time
crossings: rtl
	mkdir -p build
	-$(PYTHON) verify/cpu.py build/crossings_sim.txt $(SIGNOFF) sim verify/crossings.toml startup flash taps settle loop \
		--corner $(subst $(space),$(comma),$(CROSSINGS)) -j 2 --out build/crossings/sim
	-for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim verify/crossings.toml ron --corner $$corner --out build/crossings/ron_$$corner; done
	$(PYTHON) verify/crossings_table.py build/crossings/sim/spec $(CROSSINGS:%=build/crossings/ron_%/spec) \
		> build/crossings.txt; status=$$?; cat build/crossings.txt; grep -E "^(cpu|wall)_seconds" build/crossings_sim.txt; exit $$status

# oxide stress at ff_hot, overload and blocker cases side by side
stress: rtl
	mkdir -p build
	$(PYTHON) verify/cpu.py build/stress.txt $(SIGNOFF) sim verify/runs.toml stress --corner ff_hot --out build/verify/stress
	cat build/verify/stress/spec/stress/ff_hot/command.log >> build/stress.txt

# Pe skew and alias rejection through the real drivers, then the same deck without the alias tone;
# the corners side by side, one core each
SKEW_CORNERS ?= tt ss_cold ff_hot
skew: rtl
	mkdir -p build
	for corner in $(SKEW_CORNERS); do \
		$(PYTHON) verify/cpu.py build/skew_$$corner.txt $(SIGNOFF) sim verify/runs.toml skew skew_floor -j 1 \
			--corner $$corner --out build/verify/skew_$$corner > /dev/null & pids="$$pids $$!"; done; status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; cat $(SKEW_CORNERS:%=build/skew_%.txt); exit $$status

# stage-2 sampling of a slow ramp at ss_cold
stage2-ramp:
	mkdir -p build
	$(PYTHON) verify/cpu.py build/stage2_ramp.txt $(SIGNOFF) sim verify/runs.toml stage2_ramp --corner ss_cold --out build/verify/stage2_ramp

clean:
	rm -rf build
