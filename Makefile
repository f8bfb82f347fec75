# KOMET-XTAL build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build setup signoff test ci whole tables clean FORCE

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: logic/xtal_registers.spice logic/xtal_logic.spice build/logic/xtal_decoder.vvp build/gds/fine_array.gds

# Synthesise the tuning logic and split it into the registers and the decoder
# Yosys scripts expand no environment variables, so the Liberty file is linked under build/logic.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Rebuild them on every run, because a fresh clone gives the committed copies a new time stamp
logic/xtal_registers.spice logic/xtal_logic.spice build/logic/xtal_decoder.v &: logic/xtal_logic.sv logic/synth.ys logic/split_gates.py komet/code.py FORCE
	@mkdir -p build/logic
	ln -sf $(LIBERTY) build/logic/sky130_fd_sc_hd__tt_025C_1v80.lib
	yosys -q -l build/logic/synth.log logic/synth.ys
	$(PYTHON) logic/split_gates.py build/logic/xtal_logic_gates.v logic/xtal_registers.spice logic/xtal_logic.spice build/logic/xtal_decoder.v

# Compile the decoder for the whole bench's co-simulation
build/logic/xtal_decoder.vvp: build/logic/xtal_decoder.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s xtal_decoder_cosim -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $<

# Draw the fine array from its schematic's sizes
build/gds/fine_array.gds: layout/fine_array.py circuits/fine_array.spice
	$(PYTHON) layout/fine_array.py $@

# Run the drawn tuning configuration beside the chip's, on the cores that the chip's whole bench leaves idle
# The others run first, because a planted fault copies the build while it runs.
CHIP := signoff/komet_xtal.toml
BESIDE := signoff/komet_xtal_drawn.toml
BEFORE := $(filter-out $(CHIP) $(BESIDE),$(CONFIGS))

signoff: build
	@set -e; for config in $(BEFORE); do \
	  echo "signoff: $$config"; signoff run $$config; \
	done
	@mkdir -p build/logs; status=0; \
	echo "signoff: $(BESIDE), beside $(CHIP)"; \
	signoff run $(BESIDE) > build/logs/beside.log 2>&1 & beside=$$!; \
	echo "signoff: $(CHIP)"; signoff run $(CHIP) || status=1; \
	wait $$beside || status=1; \
	echo "signoff: $(BESIDE)"; cat build/logs/beside.log; \
	echo "signoff: pending list"; cat signoff/pending; exit $$status

test: setup
	$(PYTHON) tests/run.py

ci: signoff test

whole: setup build
	signoff sim signoff/komet_xtal.toml whole --corner tt --samples 0

tables:
	$(PYTHON) benches/sizing_tables.py

clean:
	rm -rf build

FORCE:

# Run the amplitude regulator's closed loop at ff_hot outside the sign-off
REGULATOR_SCHEMATIC ?= circuits/{cell}.spice
.PHONY: regulator-loop
regulator-loop: setup
	@mkdir -p build/regulator_loop
	sed -e 's#python3 benches/regulator.py#python3 benches/regulator_loop.py#' \
	    -e '/benches\/regulator_loop.py/,/minutes/s/minutes = 10/minutes = 60/' \
	    -e 's#^schematic = .*#schematic = "$(REGULATOR_SCHEMATIC)"#' signoff/komet_xtal.toml > build/regulator_loop/komet_xtal.toml
	signoff validate build/regulator_loop/komet_xtal.toml
	timeout 3600 signoff sim build/regulator_loop/komet_xtal.toml regulator --corner ff_hot --samples 0 --out build/regulator_loop/run

# Run each block's own bench once at the crossings of the sign-off corners, outside the sign-off
CROSSINGS := ss_hot_low ff_hot_low ff_cold_high ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := negres startup tuning squarer detector loopgain
.PHONY: crossings
crossings: setup build
	@mkdir -p build/crossings
	signoff validate crossings/komet_xtal_crossings.toml
	@failed=""; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench at $$corner"; \
	  log=build/crossings/$$bench-$$corner.log; \
	  timeout 1800 signoff sim crossings/komet_xtal_crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench-$$corner > $$log 2>&1; \
	  if grep -q "^$$bench $$corner: [a-z_]*=" $$log; then grep -E '^row |^[a-z]+ [a-z_]+: ' $$log; \
	  else echo "crossings: $$bench at $$corner printed no figures, see $$log"; failed="$$failed $$bench-$$corner"; fi; \
	done; done; \
	if [ -n "$$failed" ]; then echo "crossings: no figures from:$$failed"; exit 1; fi

# Record a start-up from 5 % of the final amplitude at the reset codes at tt, outside the sign-off
.PHONY: startup-record
startup-record: setup build
	@mkdir -p build/startup_record
	signoff validate records/startup.toml
	timeout 10800 signoff sim records/startup.toml startup_record --corner tt --samples 0 --out build/startup_record/run

# Trace the clock gate alone on swept CLK edges and on a whole-bench record's CLK_OUT and UPDATE, outside the sign-off
# CLOCK_RECORD is the clock_gate.txt that a whole-bench run writes in its run folder.
.PHONY: clock-gate-trace
clock-gate-trace: setup
	@mkdir -p build/clock_gate
	signoff validate records/clock_gate.toml
	CLOCK_RECORD=$(abspath $(CLOCK_RECORD)) timeout 1800 signoff sim records/clock_gate.toml clock_gate_trace --corner ff_hot --samples 0 --out build/clock_gate/run
