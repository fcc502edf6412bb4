# sram16x16

TCLSH ?= tclsh
CONFIG := signoff/sram16x16.toml

.PHONY: all sizes netlist benches generated rebuilt tests test sim signoff sweep rules plots clean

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

tests:
	$(TCLSH) tests/all.tcl

# what CI runs
test: tests rebuilt
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# checkerboard written and read at typical
sim:
	signoff sim $(CONFIG) function --corner tt

signoff: rebuilt
	signoff run $(CONFIG)

sweep:
	signoff sim $(CONFIG) sweep --corner tt

# the project's own LU.b and wide-metal spacing check, and the layout plot
COLUMN_GDS ?= build/layout/column.gds

rules:
	$(TCLSH) layout/rules.tcl $(COLUMN_GDS) column

plots:
	$(TCLSH) layout/plot.tcl $(COLUMN_GDS) column doc/column.png -turn

clean:
	rm -rf build
