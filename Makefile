# Junstim build and checks

CONFIG := signoff/junstim.toml

.PHONY: all build logic pytest pulse trim signoff test clean

all: build

HV_BENCHES := pulse excursion discharge bridge bridge_dis

build: $(HV_BENCHES:%=build/hv_save_%.spice)
	$(MAKE) -C logic cosim

build/hv_save_%.spice: bench/%.spice tools/hv_stress.py analog/*.spice
	mkdir -p build
	python3 tools/hv_stress.py --save-list $< > $@

build/hv_save_%.spice: bench/blocks/%.spice tools/hv_stress.py analog/*.spice
	mkdir -p build
	python3 tools/hv_stress.py --save-list $< > $@

logic:
	$(MAKE) -C logic test

pytest:
	python3 -m pytest -q tests

pulse: build
	python3 -m pip install -q --no-cache-dir numpy matplotlib
	-signoff sim $(CONFIG) pulse --corner tt
	python3 tools/pulse_report.py build/signoff/junstim.sim.pulse/spec/pulse/tt doc/pulse.png

trim:
	signoff sim $(CONFIG) trim --corner tt

signoff: build
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: build pytest logic signoff

clean:
	rm -rf build logic/build
