# ilot-sizer build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build/rx_icmfb
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SPEC := specs/rx_icmfb.tcl
LIMITS := signoff/rx_icmfb.limits.toml
SIZER := $(wildcard lib/*.tcl) $(wildcard luts/*/*.lut)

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

# Build the lookup tables, one make job a device
LUT_DEVICES := nfet_g5v0d10v5 pfet_g5v0d10v5
LUT_CORNERS := -corners 'tt ss ff'

# Give the PMOS a 2 um length too, for folding sources of low offset
LUT_LENGTHS_nfet_g5v0d10v5 := 0.5 0.8 1.2
LUT_LENGTHS_pfet_g5v0d10v5 := 0.5 0.8 1.2 2.0

.PHONY: luts check-luts

luts: $(addprefix luts-,$(LUT_DEVICES))

luts-%:
	tclsh ilot.tcl lut build -device $* -L '$(LUT_LENGTHS_$*)' $(LUT_CORNERS) -out luts/

# Rebuild the tables under build/ and compare them with the committed ones
check-luts: $(addprefix check-luts-,$(LUT_DEVICES))
	tclsh ilot.tcl lut compare luts build/luts

check-luts-%:
	tclsh ilot.tcl lut build -device $* -L '$(LUT_LENGTHS_$*)' $(LUT_CORNERS) -out build/luts/

clean:
	rm -rf build
