# sram16x16

TCLSH ?= tclsh
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/sram16x16.toml
CONFIGS := $(CONFIG) signoff/column.toml

.PHONY: all sizes netlist benches generated rebuilt layout tests test sim signoff sweep model rules plots clean

all: generated

# regenerate the committed views in place
sizes:
	$(TCLSH) sizing/gen_sizes.tcl -out ip/sizes.spi

netlist:
	$(TCLSH) ip/gen/sram16x16.tcl ip

benches:
	$(TCLSH) benches/gen/benches.tcl benches

generated: sizes netlist benches

# rebuild the generated views under build/, where the sign-off compares them
rebuilt:
	mkdir -p build/sizes build/gen/benches
	$(TCLSH) sizing/gen_sizes.tcl -out build/sizes/sizes.spi
	$(TCLSH) ip/gen/sram16x16.tcl build/gen
	$(TCLSH) benches/gen/benches.tcl build/gen/benches
	$(TCLSH) doc/datasheet.tcl build/doc

# draw the column into build/layout; Magic ends well even when the script fails, so check its GDS
layout:
	rm -f build/layout/column.gds
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl </dev/null
	test -s build/layout/column.gds

tests:
	$(TCLSH) tests/all.tcl

# datasheets of both supply ranges, from the model's parameter sets and doc/results
.PHONY: datasheets
datasheets:
	$(TCLSH) doc/datasheet.tcl doc

# the project's own LU.b and wide-metal spacing check reads this GDS
COLUMN_GDS ?= build/layout/column.gds

# what CI runs
test: tests rebuilt layout
	status=0; $(TCLSH) layout/rules.tcl $(COLUMN_GDS) column || status=$$?; \
	for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# checkerboard written and read at typical
sim:
	signoff sim $(CONFIG) function --corner tt

signoff: rebuilt layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

sweep:
	signoff sim $(CONFIG) sweep --corner tt

# timed model parameter sets, fitted at each supply range, corner and temperature
model: rebuilt layout
	$(TCLSH) model/params.tcl model/params

# the project's own LU.b and wide-metal spacing check, and the layout plot
rules: layout
	$(TCLSH) layout/rules.tcl $(COLUMN_GDS) column

plots: layout
	$(TCLSH) layout/plot.tcl $(COLUMN_GDS) column doc/column.png -turn

clean:
	rm -rf build
