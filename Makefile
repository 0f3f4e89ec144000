# Phebe build and checks
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := phebe_comparator phebe_sampler phebe_ladder phebe_residue
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup netlists sim check test signoff review review-r1 review-r2r3 review-r4 review-r7 review-r9 review-offset review-power review-timeout
.PHONY: review-crossed layout layout-plot
.PHONY: review-residue-wait review-stage-margin
all: netlists layout

netlists: $(NETLISTS)

# drawn bit-stage and the schematic it is checked against
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
layout: build/layout/phebe_stage.gds build/layout/phebe_stage.spice

build/layout/phebe_stage.gds: layout/phebe_stage.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/phebe_stage.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# The drawn stage has no estimated wire loads (the CW capacitors of the leaf cells and the stage), since extraction
# gives the real ones.
build/layout/phebe_stage.spice: build/xschem/phebe_sampler.spice build/xschem/phebe_comparator.spice \
  spice/phebe_slice.sp spice/phebe_stage.sp
	@mkdir -p build/layout
	cat $^ | grep -iv '^cw' > $@

layout-plot: build/layout/phebe_stage.gds
	$(PYTHON_EXE) layout/plot.py build/layout/phebe_stage.gds doc/plots/phebe_stage_layout.png

# Python packages the measurements, plots and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt line"; rm -f $@; exit 1; }

# converter at typical on the ramp: codes and a plot
sim: netlists
	signoff sim signoff/phebe.toml ramp --corner $(CORNER) --at fs_vpp=1.6
	$(PYTHON) benches/ramp_plot.py build/signoff/phebe.sim.ramp/spec/ramp 1.6 build/ramp_$(CORNER).png

test:
	$(PYTHON) -m pytest -q tests

# The stage's configuration runs beside the converter's and prints its log once the converter's ends, since the
# converter's long ramps leave cores idle near its end. Ten converter jobs hold at most ten whole-converter ngspice
# processes of about 1.8 GB each.
CONVERTER_CONFIG := signoff/phebe.toml
SIDE_CONFIGS := $(filter-out $(CONVERTER_CONFIG),$(CONFIGS))
SIGNOFF_JOBS ?= 10
SIGNOFF_SIDE_JOBS ?= 2
signoff: netlists layout
	@mkdir -p build/logs
	@for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); \
	  { signoff run -j $(SIGNOFF_SIDE_JOBS) $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; \
	echo "== signoff run -j $(SIGNOFF_JOBS) $(CONVERTER_CONFIG)"; \
	signoff run -j $(SIGNOFF_JOBS) $(CONVERTER_CONFIG); status=$$?; \
	wait; \
	for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== signoff run -j $(SIGNOFF_SIDE_JOBS) $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || status=1; done; \
	exit $$status

check: netlists test signoff

# design review runs, each records its result under review/
review: review-r1 review-r2r3 review-r4 review-r7 review-r9 review-offset review-power review-timeout review-residue-wait \
  review-stage-margin

# Each run writes what it printed, its exit status and its CPU time (ngspice runs as a child of signoff).
RECORD = record() { out=$$1; shift; { echo "\# make $$(basename $$out .txt): $$*"; \
  /usr/bin/time -f "cpu_seconds = %U user, %S system" "$$@" 2>&1; echo "exit status $$?"; } > $$out.tmp; mv $$out.tmp $$out; }; record

review-r1: netlists
	@$(RECORD) review/r1.txt signoff sim review/review.toml r1 --corner ss_cold
	@cat review/r1.txt

review-r2r3: netlists
	@$(RECORD) review/r2r3.txt signoff sim review/review.toml r2r3 --corner ss_cold
	@cat review/r2r3.txt

review-r4: netlists
	@for corner in tt ss_cold ff_hot; do $(RECORD) review/r4_$$corner.txt signoff sim review/review.toml cal --corner $$corner --samples 0; done
	@cat review/r4_*.txt > review/r4.txt; rm review/r4_*.txt; cat review/r4.txt

review-r7: netlists
	@$(RECORD) review/r7_ramp.txt signoff sim signoff/phebe.toml ramp --corner tt --at fclk=50e6 --at fs_vpp=1.6
	@$(RECORD) review/r7_decision.txt signoff sim signoff/phebe.toml decision --corner ss_cold
	@$(RECORD) review/r7_cal.txt signoff sim signoff/phebe.toml cal --corner tt
	@cat review/r7_ramp.txt review/r7_decision.txt review/r7_cal.txt > review/r7.txt; rm review/r7_*.txt; cat review/r7.txt

review-r9: netlists
	@$(RECORD) review/r9.txt signoff sim review/review.toml sampler --corner tt
	@cat review/r9.txt

# untrimmed offsets of one stage over 30 fixed-seed mismatch samples at tt, two simulations at a time
review-offset: netlists
	@$(RECORD) review/offset_run.txt signoff sim review/review.toml cal --corner tt --samples 30 -j 2 --out build/review-offset
	@{ cat review/offset_run.txt; $(PYTHON) -m phebe.offsets build/review-offset/spec/cal; } > review/offset.txt; rm review/offset_run.txt
	@cat review/offset.txt

# power of each block at tt, 1.6 Vpp, from copies of phebe_adc and phebe_sequencer with one supply a block
review-power: netlists
	$(PYTHON) review/split_supplies.py . build/power
	@$(RECORD) review/power.txt signoff sim review/review.toml power --corner tt --at fs_vpp=1.6 --out build/review-power
	@cat review/power.txt

# block benches once at the crossed corners of review/crossed.toml, and at tt for reference, two simulations at a time.
# The sequencer bench is left out: at ss_hot it had not finished after 10 CPU minutes.
CROSSED_CORNERS := ss_hot ff_cold ff_hot_low_supply ss_cold_rc_low ff_hot_rc_high
CROSSED_BENCHES := decision tracking residue comparator sampler cal ladder
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS) tt,build/crossed/$(bench)-$(corner).txt))
CROSSED_INPUTS := review/crossed.toml review/review.toml $(NETLISTS) $(wildcard spice/*.sp benches/*.sp benches/blocks/*.sp)

review-crossed: netlists
	@$(MAKE) --no-print-directory -j 2 $(CROSSED_RUNS)
	@cat $(CROSSED_RUNS) > review/crossed.txt
	@cat review/crossed.txt

# review/review.toml has no decision bench
build/crossed/decision-tt.txt: $(CROSSED_INPUTS)
	@mkdir -p build/crossed
	@$(RECORD) $@ signoff sim signoff/phebe.toml decision --corner tt --samples 0 --out build/crossed-decision-tt

build/crossed/%-tt.txt: $(CROSSED_INPUTS)
	@mkdir -p build/crossed
	@$(RECORD) $@ signoff sim review/review.toml $* --corner tt --samples 0 --out build/crossed-$*-tt

build/crossed/%.txt: $(CROSSED_INPUTS)
	@mkdir -p build/crossed
	@$(RECORD) $@ signoff sim review/crossed.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 --out build/crossed-$*

# time-out against the longest search of the sequencer with comparator stand-ins, three corners side by side
review-timeout: netlists
	@for corner in tt ss_cold ff_hot; do \
	  $(RECORD) review/timeout_$$corner.txt signoff sim review/review.toml sequencer --corner $$corner --out build/review-timeout-$$corner & \
	done; wait
	@cat review/timeout_tt.txt review/timeout_ss_cold.txt review/timeout_ff_hot.txt > review/timeout.txt
	@rm review/timeout_tt.txt review/timeout_ss_cold.txt review/timeout_ff_hot.txt
	@cat review/timeout.txt

# bottom plates of stages 3 to 5 against their residue lines at each comparator clock, 0.8 Vpp range
review-residue-wait: netlists
	@for corner in tt ss_cold ff_hot; do \
	  $(RECORD) review/residue_wait_$$corner.txt signoff sim review/review.toml residue_wait --corner $$corner --at fs_vpp=0.8 \
	    --out build/review-residue-wait-$$corner; \
	done
	@cat review/residue_wait_tt.txt review/residue_wait_ss_cold.txt review/residue_wait_ff_hot.txt > review/residue_wait.txt
	@rm review/residue_wait_tt.txt review/residue_wait_ss_cold.txt review/residue_wait_ff_hot.txt
	@cat review/residue_wait.txt

# Untrimmed offset of the drawn stage against each comparator's own trim range, 8 fixed-seed mismatch samples at
# three corners, four simulations at a time. It is a recorded sweep rather than a row of signoff run, because its 24
# extracted cal runs take about two CPU hours, which the CI time of this machine cannot hold beside the ramps.
review-stage-margin: netlists layout
	@for corner in tt ss_cold ff_hot; do \
	  $(RECORD) review/stage_margin_$$corner.txt signoff sim signoff/phebe_stage.toml cal --corner $$corner --samples 8 -j 4 \
	    --out build/review-stage-margin-$$corner; \
	done
	@cat review/stage_margin_tt.txt review/stage_margin_ss_cold.txt review/stage_margin_ff_hot.txt > review/stage_margin.txt
	@rm review/stage_margin_tt.txt review/stage_margin_ss_cold.txt review/stage_margin_ff_hot.txt
	@cat review/stage_margin.txt
