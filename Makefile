# Junstim build and checks

CONFIG := signoff/junstim.toml

.PHONY: all build layout layout_png logic pytest pulse trim crossings signoff test clean

all: build

HV_BENCHES := pulse excursion discharge startup bridge bridge_dis

build: $(HV_BENCHES:%=build/hv_save_%.spice) layout
	$(MAKE) -C logic cosim

# The save lists name the nets of the extracted core, which the benches simulate.
build/hv_save_%.spice: bench/%.spice tools/hv_stress.py analog/*.spice build/extracted/core.spice
	mkdir -p build
	python3 tools/hv_stress.py --save-list $< build/extracted/core.spice > $@

build/extracted/core.spice: layout
	signoff extract $(CONFIG) core

# Magic goes on after a script error, so the GDS must be new and the log free of errors.
layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	grep "^drawing\|^writing" build/layout/magic.log
	! grep -i "^error" build/layout/magic.log
	test -s build/layout/core.gds

layout_png: layout
	$${PYTHON_EXE:-python3} tools/layout_png.py build/layout/core.gds doc/core_layout.png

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

crossings: build
	python3 tools/crossings.py

signoff: build
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: build pytest logic signoff

clean:
	rm -rf build logic/build
