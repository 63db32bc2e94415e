# ilot-sizer build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build/rx_icmfb
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SPEC := specs/rx_icmfb.tcl
LIMITS := signoff/rx_icmfb.limits.toml
SIZER := $(wildcard lib/*.tcl) $(wildcard luts/*/*/*.lut)

.PHONY: all spec sizing xschem layout check-layout test signoff lock clean

all: check-layout op check-predictions

# Hold the specification to the locked limits
spec:
	tclsh ilot.tcl check spec $(SPEC) $(LIMITS)

# Size the block from its specification and the lookup tables
$(BUILD)/sizing.tcl: $(SPEC) $(LIMITS) $(SIZER)
	tclsh ilot.tcl check spec $(SPEC) $(LIMITS)
	tclsh ilot.tcl size ota -spec $(SPEC) -topology folded_cascode -out $(BUILD)

sizing: $(BUILD)/sizing.tcl

xschem: $(BUILD)/sizing.tcl
	tclsh ilot.tcl emit xschem $(BUILD)

# Check the operating point of the block at two corners
.PHONY: op
op: xschem
	tclsh ilot.tcl op $(BUILD) -corners 'tt ss_hot'

# Compare the sizer's predictions with the schematic at two corners
.PHONY: check-predictions
check-predictions: op
	tclsh ilot.tcl report $(BUILD) -check

# Run the testbenches over corners and mismatch
.PHONY: bench
bench: xschem
	tclsh ilot.tcl bench $(BUILD) -corners 'tt ss ff' -mc 40 -seed 11

layout: $(BUILD)/sizing.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) ilot_layout.tcl $(BUILD) </dev/null

check-layout: xschem layout
	tclsh ilot.tcl check guard_ring $(BUILD)
	tclsh ilot.tcl check pins $(BUILD)

test:
	tclsh tests/run.tcl

# Run every sign-off configuration whole, and fail on any SIGNOFF FAIL
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Check the predictions again and write the datasheet
.PHONY: report
report: signoff
	tclsh ilot.tcl report $(BUILD)

# Copy the locked specification, which the pending list only narrows
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Build the lookup tables that every specification needs, one ngspice run a
# device, finger width and process, as many at once as there are cores
LUT_SPECS := specs/*.tcl

.PHONY: luts check-luts

luts:
	tclsh ilot.tcl lut build -specs '$(LUT_SPECS)' -out luts/

# Rebuild the tables under build/ and compare them with the committed ones
check-luts:
	rm -rf build/luts
	tclsh ilot.tcl lut build -specs '$(LUT_SPECS)' -out build/luts/
	tclsh ilot.tcl lut compare luts build/luts

clean:
	rm -rf build
