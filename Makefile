# legato-ramp

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: prims test signoff clean

# Primitive cells of the block script and of the test cases
prims:
	$(MAGIC) leg/run.tcl blocks/vco/vco.tcl $(sort $(wildcard tests/cases/*.tcl)) </dev/null

test:
	$(MAGIC) tests/all.tcl </dev/null

signoff: prims
	signoff run signoff/vco.toml

clean:
	rm -rf build
