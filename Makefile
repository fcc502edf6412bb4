# sram16x16

TCLSH ?= tclsh
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/sram16x16.toml
LEAF_CONFIGS := signoff/column.toml signoff/rowdec.toml signoff/write_drv.toml \
	signoff/addr_buf.toml signoff/strobe_rd.toml signoff/strobe_wr.toml
BIST_CONFIG := signoff/bist.toml
CONFIGS := $(CONFIG) signoff/macro.toml $(LEAF_CONFIGS) $(BIST_CONFIG)

.PHONY: all sizes netlist benches march generated rebuilt leaves layout tests test sim sim-short sim-march bist flow signoff sweep model rules plots plot-runs plot-draw clean

all: generated

# regenerate the committed views in place
sizes:
	$(TCLSH) sizing/gen_sizes.tcl -out ip/sizes.spi

netlist:
	$(TCLSH) ip/gen/sram16x16.tcl ip

benches:
	$(TCLSH) benches/gen/benches.tcl benches

# March C- decks, replayed from an Icarus run of the self-test
march:
	$(TCLSH) benches/gen/march.tcl benches

generated: sizes netlist benches march

# rebuild the generated views under build/, where the sign-off compares them
rebuilt:
	mkdir -p build/sizes build/gen/benches
	$(TCLSH) sizing/gen_sizes.tcl -out build/sizes/sizes.spi
	$(TCLSH) ip/gen/sram16x16.tcl build/gen
	$(TCLSH) benches/gen/benches.tcl build/gen/benches
	$(TCLSH) benches/gen/march.tcl build/gen/benches
	$(TCLSH) doc/datasheet.tcl build/doc

# Draw the leaves, and then the macro from them, into build/layout. Magic
# ends well even when a script fails, so check each GDS.
LEAVES := column rowdec write_drv addr_buf strobe_rd strobe_wr
MAGIC_RUN = $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

define draw
	$(MAGIC_RUN) layout/$(1).tcl </dev/null >build/layout_$(1).log 2>&1; \
	test -s build/layout/$(1).gds || { tail -n 20 build/layout_$(1).log; echo "layout: $(1) failed" >&2; exit 1; }; \
	echo "layout: drew $(1)"
endef

leaves:
	mkdir -p build
	rm -f $(LEAVES:%=build/layout/%.gds)
	@$(foreach cell,$(LEAVES),$(call draw,$(cell));)

# The macro's LEF must give vdd USE POWER and vss USE GROUND.
layout: leaves
	rm -f build/layout/sram16x16.gds build/layout/sram16x16.lef
	@$(call draw,sram16x16)
	test -s build/layout/sram16x16.lef
	$(TCLSH) layout/supply_pins.tcl build/layout/sram16x16.lef

tests:
	$(TCLSH) tests/all.tcl

# datasheets of both supply ranges, from the model's parameter sets and doc/results
.PHONY: datasheets
datasheets:
	$(TCLSH) doc/datasheet.tcl doc

# the project's own LU.b and wide-metal spacing check reads this GDS
COLUMN_GDS ?= build/layout/column.gds

# What CI runs. The configurations run side by side in three lanes: the
# macro's models configuration on 8 cores, the whole macro on 2, and the
# project's rule check and the small leaf configurations one after another
# on 1. The two small lanes end within about 10 minutes, and the models
# configuration then has every core: its faults run four whole-macro reads
# and five decoder runs at once. Each lane's log is printed once every lane
# has ended.
MACRO_GDS ?= build/layout/sram16x16.gds

test: tests rebuilt layout
	@mkdir -p build/ci; rm -f build/ci/*; \
	echo "sign-off: $(CONFIG) on 8 cores, signoff/macro.toml on 2, rules, leaves and $(BIST_CONFIG) on 1"; \
	{ signoff run $(CONFIG) -j 8; echo $$? >build/ci/models.status; } >build/ci/models.log 2>&1 & \
	{ signoff run signoff/macro.toml -j 2; echo $$? >build/ci/macro.status; } >build/ci/macro.log 2>&1 & \
	{ status=0; \
	  $(TCLSH) layout/rules.tcl $(COLUMN_GDS) column || status=1; \
	  $(TCLSH) layout/rules.tcl $(MACRO_GDS) sram16x16 || status=1; \
	  for config in $(LEAF_CONFIGS) $(BIST_CONFIG); do signoff run $$config -j 1 || status=1; done; \
	  echo $$status >build/ci/leaves.status; } >build/ci/leaves.log 2>&1 & \
	wait; status=0; \
	for lane in leaves macro models; do \
	    echo "---- $$lane ----"; cat build/ci/$$lane.log; \
	    test "$$(cat build/ci/$$lane.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# checkerboard written and read at typical, and a short run of four words
sim:
	$(TCLSH) benches/sim.tcl $(CONFIG) function tt build/sim/function

sim-short:
	$(TCLSH) benches/sim.tcl $(CONFIG) short tt build/sim/short

# the self-test's March C- on the whole macro, both runs at once on one core
# each (one to two hours)
sim-march: layout
	mkdir -p build/sim; \
	signoff sim $(CONFIG) march_full --corner tt -j 1 --out build/sim/march_full >build/sim/march_full.log 2>&1 & full=$$!; \
	signoff sim $(CONFIG) march_low --corner ss --at vdd=0.95 --at temp=-40 -j 1 --out build/sim/march_low >build/sim/march_low.log 2>&1 & low=$$!; \
	status=0; wait $$full || status=1; wait $$low || status=1; \
	cat build/sim/march_full.log build/sim/march_low.log; exit $$status

# the self-test's Icarus bench, and its flow
bist:
	signoff sim $(BIST_CONFIG) bist

flow:
	signoff sim $(BIST_CONFIG) flow

signoff: rebuilt layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

sweep:
	signoff sim $(CONFIG) sweep --corner tt

# timed model parameter sets, fitted at each supply range, corner and temperature
model: rebuilt layout
	$(TCLSH) model/params.tcl model/params

# the project's own LU.b and wide-metal spacing check, on the column and the macro
rules: layout
	$(TCLSH) layout/rules.tcl $(COLUMN_GDS) column
	$(TCLSH) layout/rules.tcl $(MACRO_GDS) sram16x16

# Read access and hold butterfly runs behind the plots, every call at once on
# one core each; a read call runs its three temperatures in turn.
PLOT_FULL := ss_1.08 tt_1.2 ff_1.32
PLOT_LOW := ss_0.95 tt_1.0 ff_1.05
PLOT_HOLD_VDD := 0.95

plot-runs: layout
	rm -rf build/plots && mkdir -p build/plots
	pids=""; \
	for run in $(PLOT_FULL) $(PLOT_LOW); do \
	    echo "plots: read at $${run%_*}, $${run#*_} V, -40 25 105 C"; \
	    signoff sim $(CONFIG) read --corner $${run%_*} --at vdd=$${run#*_} --at temp=-40,25,105 -j 1 \
	        --out build/plots/read_$$run >build/plots/read_$$run.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "plots: butterfly at tt, $(PLOT_HOLD_VDD) V, nominal and 40 samples"; \
	signoff sim $(CONFIG) butterfly --corner tt --at vdd=$(PLOT_HOLD_VDD) -j 1 \
	    --out build/plots/butterfly >build/plots/butterfly.log 2>&1 & pids="$$pids $$!"; \
	signoff sim $(CONFIG) butterfly --corner tt --at vdd=$(PLOT_HOLD_VDD) --samples 40 -j 1 \
	    --out build/plots/butterfly_samples >build/plots/butterfly_samples.log 2>&1 & pids="$$pids $$!"; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then tail -n 3 build/plots/*.log; echo "plots: a run failed" >&2; fi; \
	exit $$status

# redraw from build/plots and the drawn column, without simulating
plot-draw:
	$(TCLSH) layout/plot.tcl $(COLUMN_GDS) column doc/column.png -turn
	$(TCLSH) layout/plot.tcl $(MACRO_GDS) sram16x16 doc/sram16x16.png
	$(TCLSH) benches/plots.tcl access doc/read_access_temperature.png \
	    -range "Full speed, 1.08 to 1.32 V" $(PLOT_FULL:%=build/plots/read_%) \
	    -range "Low power, 0.95 to 1.05 V" $(PLOT_LOW:%=build/plots/read_%)
	$(TCLSH) benches/plots.tcl butterfly doc/hold_butterfly.png build/plots/butterfly build/plots/butterfly_samples 40

plots: plot-runs
	$(MAKE) plot-draw

clean:
	rm -rf build
