CELLS := tgate yswitch lshift bias clkgen slicer hold clkpair
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
NETLISTS := $(CELLS:%=build/xschem/%.spice)
WORST_START := $(shell awk '/^start/ {print $$3}' tests/cases/worst_phase.txt)
DRIVERS := build/sim/bench_driver.vvp build/sim/bench_driver_$(WORST_START).vvp build/sim/bench_driver_iq.vvp
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.SECONDEXPANSION:

.PHONY: all views netlists drivers layout layout-png schematic-png schematics-check whole test unit \
	signoff technique-runs timing-margin crossings powerup ripple-sweep conditions noise link-model \
	ber users offsets carrier channel-table plots latch-case power-split logic sequencer-flow pair-checks \
	clean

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
SUBCELLS := clkgen_inv clkgen_nand2 clkgen_nand3 clkgen_nor2 clkgen_latch
schematics-check:
	tclsh tests/schematics.tcl $(CELLS) $(SUBCELLS)

schematic-png:
	command -v rsvg-convert > /dev/null || apt-get install -y librsvg2-bin
	command -v pngquant > /dev/null || apt-get install -y pngquant
	tclsh flow/schematic_png.tcl doc/schematics $(CELLS) $(SUBCELLS)

build/sim/bench_driver.vvp: tb/bench_driver.sv rtl/sequencer.sv
	mkdir -p build/sim
	iverilog -g2012 -o $@ $^

# the pair's driver, adrv [dclk ddout_i ddout_q] [dpn ddump dchip drx_i drx_q dvalid dtxbit]
build/sim/bench_driver_iq.vvp: tb/bench_driver_iq.sv tb/bench_driver.sv rtl/sequencer.sv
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

# the sequencer's testbench and reset test, and its run through the stock flow
logic:
	signoff sim signoff/despread.toml logic --corner tt

sequencer-flow:
	signoff sim signoff/despread.toml flow --corner tt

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

# sampled noise from .noise with the phases held, referred to the output of one period with the
# chip transfer of the charge testbench; an estimate, since ngspice has no periodic noise analysis
noise: build/noise.log

build/noise.log: benches/noise.sp benches/charge.sp flow/noise_estimate.tcl | views
	signoff sim flow/sweeps.toml noise charge --corner tt,ss_cold,ff_hot -j 3 --out build/noise \
	    > build/noise.sim.log 2>&1 || (tail -5 build/noise.sim.log; exit 1)
	tclsh flow/noise_estimate.tcl build/noise > $@.new && mv $@.new $@
	cat $@

# long records of the model with the parameters of the model testbench at tt and the noise
# estimate: the bit error rate against the chip amplitude, 10^5 bits a point, and ten users at
# equal power on other code phases with random data
LINK_MODEL := build/link/model/spec/model/tt/command.log
link-model: $(LINK_MODEL)

$(LINK_MODEL): benches/model.tcl model/despread_model.sv | views
	signoff sim signoff/despread.toml model --corner tt --out build/link/model > build/link-model.log 2>&1 \
	    || (tail -5 build/link-model.log; exit 1)

# the pair's record adds a uniformly random carrier phase, the held samples combined coherently
ber: $(LINK_MODEL) build/noise.log
	tclsh flow/link_runs.tcl ber $(LINK_MODEL) build/noise.log build/link 4 | tee build/ber.log
	tclsh flow/pair_model.tcl ber $(LINK_MODEL) build/noise.log build/link 4 | tee -a build/ber.log

users: $(LINK_MODEL) build/noise.log
	tclsh flow/link_runs.tcl users $(LINK_MODEL) build/noise.log build/link 4 | tee build/users.log

# the model's output against the code offset at 50 mV
offsets: $(LINK_MODEL) build/noise.log
	tclsh flow/link_runs.tcl offsets $(LINK_MODEL) build/noise.log build/link 4 | tee build/offsets.log

# the pair model's held samples as the carrier phase turns through a full turn at 25 mV
carrier: $(LINK_MODEL)
	command -v gnuplot >/dev/null || (apt-get update && DEBIAN_FRONTEND=noninteractive \
	    apt-get install -y --no-install-recommends gnuplot-nox)
	tclsh flow/pair_model.tcl carrier $(LINK_MODEL) build/link | tee build/carrier.log

# the pair model's channel parameters at every corner, for the comparison with the pair's
# transistors; the model testbench runs one corner at a time
CHANNEL_CORNERS := tt ss_cold ff_hot
channel-table: views
	for corner in $(CHANNEL_CORNERS); do \
	    signoff sim signoff/despread.toml model --corner $$corner --out build/channel/$$corner \
	        > build/channel-$$corner.log 2>&1 || (tail -5 build/channel-$$corner.log; exit 1) || exit 1; done
	tclsh flow/channel_table.tcl model/channel_parameters.csv build/channel
	cat model/channel_parameters.csv

# the datasheet's curves, from the spec folder of a signoff run of signoff/despread.toml and the
# records above; PLOT_LABEL names that run in the titles
PLOT_SPEC := build/signoff/despread/spec
PLOT_LABEL := signoff run
plots:
	command -v gnuplot >/dev/null || (apt-get update && DEBIAN_FRONTEND=noninteractive \
	    apt-get install -y --no-install-recommends gnuplot-nox)
	tclsh flow/plots.tcl $(PLOT_SPEC) build/link "$(PLOT_LABEL)"

# the clock generator testbench with the sequencer's late changes moved into the low half
latch-case: views
	signoff sim flow/sweeps.toml clkgen --corner tt,ss_cold,ff_hot --at late=11n -j 3 --out build/latch \
	    | tee build/latch.log

# VDDA power of each block and of each group of the clock generator at tt, in one whole-circuit
# run with the extracted core
POWER_OUT := build/power-split
power-split: views
	signoff sim flow/sweeps.toml power_split --corner tt --out $(POWER_OUT) | tee build/power-split.log
	tee -a build/power-split.log < $(POWER_OUT)/spec/power_split/tt/command.log

# correlate at the ends of the input common mode, clock duty cycle and chip edge time, at the
# slow and fast corners, three sweeps at once
CONDITIONS := vin_cm=0.35,0.45 clock_duty=0.45,0.55 chip_edge=0.25n,4n
conditions: views
	@mkdir -p build/conditions; status=0; pids=""; \
	for sweep in $(CONDITIONS); do name=$${sweep%%=*}; \
	    signoff sim flow/sweeps.toml correlate --corner ss_cold,ff_hot --at $$sweep -j 1 \
	        --out build/conditions/$$name > build/conditions/$$name.log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h '^correlate ' build/conditions/*.log | tee build/conditions.log; exit $$status

# the supply and linearity testbenches on the i/q pair at ss_cold, outside ci; the nine linearity
# points run three at a time and are fitted for each channel together
PAIR_OUT := build/pair-checks
LINEARITY_POINTS := 1,2,3,4,5,6,7,8,9
pair-checks: views
	@mkdir -p $(PAIR_OUT)
	signoff sim flow/pair.toml iq_supply --corner ss_cold -j 1 --out $(PAIR_OUT)/supply \
	    | tee $(PAIR_OUT)/supply.log
	signoff sim flow/pair.toml iq_linearity --corner ss_cold --at point=$(LINEARITY_POINTS) -j 3 \
	    --out $(PAIR_OUT)/linearity | tee $(PAIR_OUT)/linearity.log
	find $(PAIR_OUT)/linearity/spec/iq_linearity -name run.log | sort | xargs grep -h '^[iq]_\(in\|out\)[1-9] = ' \
	    > $(PAIR_OUT)/points.log
	tclsh benches/measure.tcl iq_linearity $(PAIR_OUT)/points.log | tee -a $(PAIR_OUT)/linearity.log

clean:
	rm -rf build
