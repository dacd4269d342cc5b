# legato-ramp

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: prims test ring-check rule-check signoff oppoint crossings corners clean

# Primitive cells of the block script and of the test cases
prims:
	$(MAGIC) leg/run.tcl blocks/vco/vco.tcl $(sort $(wildcard tests/cases/*.tcl)) </dev/null

test:
	$(MAGIC) tests/all.tcl </dev/null

# Every ring drawn by leg::ring must be one closed loop
ring-check:
	tclsh checks/ring.tcl build

# LU.b and wide-metal spacing on every built cell
rule-check:
	@status=0; scratch=$$(mktemp -d); for layout in build/gds/*.gds; do \
	    TMPDIR=$$scratch $(PYTHON_EXE) checks/lub.py $$layout || status=1; \
	    TMPDIR=$$scratch $(PYTHON_EXE) checks/wide_metal.py $$layout || status=1; \
	done; rm -rf $$scratch; exit $$status

signoff: prims
	signoff run signoff/vco.toml

# Operating point of the schematic at typ, fast and slow, tables in build/oppoint/tables.md
oppoint: prims
	sh scripts/oppoint.sh

# Tune and startup on the schematic at four crossings of the corners, two
# runs at a time, figures in build/crossings/table.md
crossings:
	@rm -rf build/crossings; mkdir -p build/crossings; \
	crossings="slow_cold fast_hot fast_dev_slow_rc slow_dev_fast_rc"; \
	for crossing in $$crossings; do echo tune $$crossing; echo startup $$crossing; done | \
	xargs -P 2 -n 2 sh -c 'run=build/crossings/$${0}_$$1; echo "crossings: $$0 at $$1"; \
	    if signoff sim signoff/crossings.toml $$0 --schematic --corner $$1 --out $$run >$$run.log 2>&1; \
	    then echo "crossings: $$0 at $$1 done"; \
	    else echo "crossings: $$0 at $$1 exited with $$?, see $$run.log"; fi'; \
	tclsh scripts/crossings.tcl build/crossings $$crossings

# Long form of the tune bench on the schematic: 17 control voltages, each
# from power-up at a 25 ps step ceiling, at typ, fast, slow and the MOS
# cross corners, JOBS corners at a time; figures in build/corners/table.md
CORNERS := typ fast slow sf_bcs sf_wcs fs_bcs fs_wcs
POINTS := 0.55,0.61875,0.6875,0.75625,0.825,0.89375,0.9625,1.03125,1.1,1.16875,1.2375,1.30625,1.375,1.44375,1.5125,1.58125,1.65
JOBS ?= 2
corners:
	@rm -rf build/corners; mkdir -p build/corners; \
	for corner in $(CORNERS); do echo $$corner; done | \
	xargs -P $(JOBS) -n 1 sh -c 'run=build/corners/$$0; echo "corners: point at $$0"; \
	    if signoff sim signoff/corners.toml point --schematic --corner $$0 --at vcin=$(POINTS) \
	        -j 1 --out $$run >$$run.log 2>&1; \
	    then echo "corners: $$0 done"; \
	    else echo "corners: $$0 exited with $$?, see $$run.log"; fi'; \
	tclsh scripts/corners.tcl build/corners $(CORNERS)

clean:
	rm -rf build
