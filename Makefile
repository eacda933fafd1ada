CELLS := tgate yswitch lshift bias clkgen slicer hold
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
NETLISTS := $(CELLS:%=build/xschem/%.spice)
WORST_START := $(shell awk '/^start/ {print $$3}' tests/cases/worst_phase.txt)
DRIVERS := build/sim/bench_driver.vvp build/sim/bench_driver_$(WORST_START).vvp
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.SECONDEXPANSION:

.PHONY: all views netlists drivers layout layout-png schematic-png schematics-check whole test unit \
	signoff technique-runs timing-margin crossings powerup ripple-sweep clean

all: views whole

views: netlists drivers layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym $$(wildcard xschem/$$*_*.sch) flow/netlist.tcl
	tclsh flow/netlist.tcl $*

drivers: $(DRIVERS)

# the drawn core and the schematic that its layout is compared with
layout: build/layout/core.gds build/layout/core.spice

build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep '^drc count' build/layout.log

build/layout/core.spice: spice/core.spice build/xschem/tgate.spice build/xschem/yswitch.spice build/xschem/lshift.spice
	mkdir -p build/layout
	cat $^ > $@

layout-png: build/layout/core.gds
	$(PYTHON_EXE) flow/layout_png.py build/layout/core.gds doc/core_layout.png

# every leaf cell and sub-cell against its netlist in tests/cases/netlists
SUBCELLS := clkgen_inv clkgen_nand2 clkgen_nand3 clkgen_nor2 clkgen_latch clkgen_drv
schematics-check:
	tclsh tests/schematics.tcl $(CELLS) $(SUBCELLS)

schematic-png:
	command -v rsvg-convert > /dev/null || apt-get install -y librsvg2-bin
	command -v pngquant > /dev/null || apt-get install -y pngquant
	tclsh flow/schematic_png.tcl doc/schematics $(CELLS) $(SUBCELLS)

build/sim/bench_driver.vvp: tb/bench_driver.sv rtl/sequencer.sv
	mkdir -p build/sim
	iverilog -g2012 -o $@ $^

build/sim/bench_driver_$(WORST_START).vvp: tb/bench_driver.sv rtl/sequencer.sv tests/cases/worst_phase.txt
	mkdir -p build/sim
	iverilog -g2012 -Pbench_driver.START=7\'h$(WORST_START) -o $@ tb/bench_driver.sv rtl/sequencer.sv

# the whole circuit at tt, both decisions printed
WHOLE_LOG := build/signoff/despread.sim.correlate/spec/correlate/tt/run.log
whole: views
	signoff sim signoff/despread.toml correlate --corner tt
	@awk '/^vhalf =/ {half = $$3} /^bit[12]_dout =/ {bit = substr($$1, 4, 1); \
	    printf "bit %s sent %s, DOUT %s (%.3f V)\n", bit, (bit == 1 ? 1 : 0), ($$3 > half ? 1 : 0), $$3; n++} \
	    END {if (n != 2) exit 1}' $(WHOLE_LOG)

unit:
	tclsh tests/all.tcl

signoff: views
	@status=0; for config in $(RUN_CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; exit $$status

test: unit signoff

# recorded runs outside CI, results in build/technique and build/delay
technique-runs: views
	tclsh flow/variant_runs.tcl technique | tee build/technique.log

timing-margin: views
	tclsh flow/variant_runs.tcl delay | tee build/delay.log

# the shortest testbench of each block at the crossings of the supply, temperature and
# process ranges, from a configuration that CI does not run
CROSSINGS := ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high
crossings: views
	signoff sim flow/sweeps.toml charge lshift clkgen slicer residual --corner $(CROSSINGS) --samples 0 \
	    -j 6 --out build/crossings | tee build/crossings.log

# four bits from discharged outputs and reference at ss_cold
powerup: views
	signoff sim flow/sweeps.toml powerup --corner ss_cold --out build/powerup | tee build/powerup.log

# the supply testbench with both ripple timings moved in quarter steps, eight offsets a chip
RIPPLE_SHIFTS := 0,1.953125n,3.90625n,5.859375n
RIPPLE_CORNERS := ss_cold
ripple-sweep: views
	signoff sim flow/sweeps.toml supply --corner $(RIPPLE_CORNERS) --at ripple_shift=$(RIPPLE_SHIFTS) \
	    -j 8 --out build/ripple | tee build/ripple.log

clean:
	rm -rf build
