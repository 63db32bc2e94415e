# ilot-sizer build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build/rx_icmfb
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sizing xschem layout check-layout test signoff lock clean

all: check-layout

# Take the pair's sizes from its case until the sizer writes them
$(BUILD)/sizing.tcl: tests/cases/rx_icmfb_pair.sizing.tcl lib/sizing.tcl
	tclsh ilot.tcl check sizing $<
	mkdir -p $(BUILD)
	cp $< $@

sizing: $(BUILD)/sizing.tcl

xschem: $(BUILD)/sizing.tcl
	tclsh ilot.tcl emit xschem $(BUILD)

layout: $(BUILD)/sizing.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) ilot_layout.tcl $(BUILD) </dev/null

check-layout: xschem layout
	tclsh ilot.tcl check guard_ring $(BUILD)

test:
	tclsh tests/run.tcl

# Run every sign-off configuration whole, and fail on any SIGNOFF FAIL
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Copy the locked specification, which the pending list only narrows
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
