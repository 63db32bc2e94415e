# ilot-sizer build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIZER := topologies/folded_cascode/sizer.tcl topologies/folded_cascode/wiring.tcl topologies/delta_vbe/sizer.tcl lib/spec.tcl lib/lut.tcl lib/pnp.tcl \
	lib/sizing.tcl lib/limits.tcl lib/run.tcl \
	$(wildcard luts/*/*/*.lut)

# Build every block that has a specification, or only those named (make BLOCKS=rx_icmfb)
BLOCKS ?= $(notdir $(basename $(wildcard specs/*.tcl)))
BUILDS := $(addprefix build/,$(BLOCKS))

# Sort the blocks by the topology line of their specifications: the sensors have no layout yet
SENSORS := $(notdir $(basename $(shell grep -l '^topology delta_vbe' $(addprefix specs/,$(addsuffix .tcl,$(BLOCKS))) /dev/null)))
OTAS := $(filter-out $(SENSORS),$(BLOCKS))

.PHONY: all spec sizing xschem layout check-layout op check-predictions model check-model views bench library report test signoff lock clean

all: $(addprefix check-layout-,$(OTAS)) $(addprefix op-,$(OTAS)) check-predictions $(addprefix check-model-,$(OTAS)) library

# Hold each specification to its locked limits
spec: $(addprefix spec-,$(BLOCKS))

spec-%:
	tclsh ilot.tcl check spec specs/$*.tcl signoff/$*.limits.toml

# Size each block from its specification and the lookup tables. An OTA is sized, drawn and extracted
# until the wiring that it was sized with matches its own layout's, which leaves build/B/wiring.tcl.
build/%/sizing.tcl: specs/%.tcl signoff/%.limits.toml $(SIZER)
	tclsh ilot.tcl check spec specs/$*.tcl signoff/$*.limits.toml
	$(if $(filter $*,$(SENSORS)),tclsh ilot.tcl size tsense -spec specs/$*.tcl -topology delta_vbe -out build/$*,tclsh ilot.tcl wiring converge -spec specs/$*.tcl -out build/$*)

sizing: $(addsuffix /sizing.tcl,$(BUILDS))

# Write the schematics, symbols and testbenches
xschem: $(addprefix xschem-,$(BLOCKS))

xschem-%: build/%/sizing.tcl
	tclsh ilot.tcl emit xschem build/$*

# Draw the layout of each block
layout: $(addprefix layout-,$(OTAS))

layout-%: build/%/sizing.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) ilot_layout.tcl build/$* </dev/null

check-layout: $(addprefix check-layout-,$(OTAS))

check-layout-%: xschem-% layout-%
	tclsh ilot.tcl check guard_ring build/$*
	tclsh ilot.tcl check pins build/$*

# Check the operating point of each block at the offset and design corners of its sizing
op: $(addprefix op-,$(OTAS))

op-%: xschem-%
	tclsh ilot.tcl op build/$*

# Compare the sizer's predictions with the schematic at two corners
check-predictions: $(addprefix check-predictions-,$(BLOCKS))

$(addprefix check-predictions-,$(OTAS)): check-predictions-%: op-%
$(addprefix check-predictions-,$(SENSORS)): check-predictions-%: xschem-%

check-predictions-%:
	tclsh ilot.tcl report build/$* -check

# Write each block's behavioural model from its extracted netlist, and hold the model to that netlist
model: $(addprefix model-,$(OTAS))

model-%: xschem-% layout-%
	signoff extract signoff/$*.toml $*
	tclsh ilot.tcl emit model build/$*

check-model: $(addprefix check-model-,$(OTAS))

check-model-%: model-% xschem-%
	tclsh ilot.tcl check model build/$*

# Copy each block's built symbol, LEF and model into views/, which sign-off compares with a fresh build
views: xschem layout model
	@mkdir -p views
	@for block in $(OTAS); do \
		cp build/$$block/xschem/$$block.sym build/$$block/layout/$$block.lef build/$$block/model/$$block.va views/ || exit 1; \
		echo "views: copied the symbol, LEF and model of $$block"; \
	done

# Merge the blocks' GDS into one library, which fails on a clash of cell names
library: layout
ifneq ($(OTAS),)
	tclsh ilot.tcl check library build/library.gds $(addprefix build/,$(OTAS))
else
	@echo "library: no block with a layout among $(BLOCKS), so there is no GDS to merge"
endif

# Run the testbenches at every corner of each limits file and over mismatch
bench: $(addprefix bench-,$(BLOCKS))

bench-%: xschem-%
	tclsh ilot.tcl bench build/$* -mc 40 -seed 11

test:
	tclsh tests/run.tcl

# Run every sign-off configuration whole, and fail on any SIGNOFF FAIL
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Check the predictions again and write the datasheets
report: signoff
	@for block in $(BLOCKS); do tclsh ilot.tcl report build/$$block || exit 1; done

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
