SIGNOFF ?= signoff
CONFIG := signoff/watfold.toml
PYTHON ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl sim test pytest rtl-bench signoff pending ron layout layout-png clean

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

# Both configurations run whole, the drawn array alone first; the pending list is printed whatever
# the verdicts. watfold.toml simulates the extracted array in every bench that holds it.
signoff: rtl layout
	status=0; \
	$(SIGNOFF) run signoff/sampler.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# switch on-resistance of every class at every corner
ron:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ron --corner $$corner; done

# sampling array layout, from the kit's PCells
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/gds/wf_sampler.gds

build/gds/wf_sampler.gds: layout/wf_sampler.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -n sg13g2 -r layout/wf_sampler.py

layout-png: build/gds/wf_sampler.gds
	$(PYTHON) layout/plot_layout.py build/gds/wf_sampler.gds doc/wf_sampler_layout.png

clean:
	rm -rf build
