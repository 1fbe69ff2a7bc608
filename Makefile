PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
# a whole-macro run holds 3.9 GB, so five at once leave room in 24 GB for the small benches
JOBS ?= 5
export TMPDIR := /tmp
# glibc's malloc on transparent huge pages: a whole-macro run's 3.9 GB is spread over every
# kit MOSFET's copy of its model cards, and huge pages cut the march8's CPU time by 14 %
# with the same figures; where the kernel gives no huge pages it changes nothing
SIM_ENV := GLIBC_TUNABLES=glibc.malloc.hugetlb=1

# the project's own Python, built on first use from the system's, so that a clean clone
# and an empty HOME serve
VENV := build/venv
PYTHON_PACKAGES := numpy scipy matplotlib pytest klayout cocotb==2.1.0
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)


.PHONY: all venv ctrl array array-loads layout benches test march access-table crossings timing signoff check clean \
	plots cell-curves standby-temperature timing-table clock-limits model-limits window-delays

all: venv ctrl array layout benches

venv: $(VENV)/installed

$(VENV)/installed:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# the controller as the stock flow routes it, converted with its wire capacitance; the
# ctrl_flow bench runs the flow again and counts any difference from this run
CTRL_FLOW := build/ctrl/flow
CTRL_RESULTS := $(CTRL_FLOW)/results/sky130hd/sram_ctrl/base

ctrl: build/ctrl/sram_ctrl.sp

build/ctrl/flow.txt: rtl/sram_ctrl.sv flow/ctrl/config.mk flow/ctrl/constraint.sdc flow/ctrl/clock_tree.tcl flow/ctrl/report.tcl \
		scripts/ctrl_flow.sh
	mkdir -p build/ctrl
	bash scripts/ctrl_flow.sh $(CTRL_FLOW) > $@.part
	mv $@.part $@

# every kit cell of the controller from Magic's extraction of its layout in the kit, with its
# junctions and internal wiring, which the kit's cell netlists lack; the suffix keeps them
# apart from the bench cells that signoff supplies from those netlists
build/ctrl/hd_cells_layout.spice: build/ctrl/flow.txt scripts/extract_kit_cells.py scripts/ctrl_netlist.py | $(VENV)/installed
	python3 scripts/extract_kit_cells.py $(CTRL_RESULTS)/6_final.v $(HD)/spice/sky130_fd_sc_hd.spice $(HD)/mag \
	    $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $@ --work build/ctrl/cells

build/ctrl/sram_ctrl.sp: build/ctrl/hd_cells_layout.spice scripts/ctrl_netlist.py | $(VENV)/installed
	python3 scripts/ctrl_netlist.py rtl/sram_ctrl.sv $(CTRL_RESULTS)/6_final.v $(CTRL_RESULTS)/6_final.spef \
	    build/ctrl/hd_cells_layout.spice $@ --suffix _layout

array: spice/sram_array.sp spice/sram16x16.sp

spice/sram_array.sp spice/sram16x16.sp: scripts/gen_netlists.py | $(VENV)/installed
	python3 $< spice

layout: build/gds/sram_array.gds

build/gds/sram_array.gds: scripts/draw_array.py scripts/gen_netlists.py | $(VENV)/installed
	python3 $< $@ --cell-gds build/gds/bitcell.gds

# the drawn array's wire loads for the block benches, from signoff's extraction of the drawn
# array; array_loads_match in signoff/array.toml holds the committed file to the extraction
array-loads: layout
	signoff sim signoff/array.toml array_read --corner tt --out build/array_loads
	python3 scripts/gen_array_loads.py build/array_loads/netlists/sram_array.spice --out spice/array_loads.sp

BENCHES := benches/harness.sp benches/march.sp benches/march8.sp benches/power.sp benches/standby.sp benches/standby_settled.sp
MODEL_DECKS := benches/model_decoder.sp benches/model_column.sp

WINDOW_DECKS := benches/window_ss_cold.sp benches/window_ff_hot.sp

benches: $(BENCHES) benches/leakage.sp $(MODEL_DECKS) benches/reset_write.sp $(WINDOW_DECKS)

$(BENCHES): scripts/gen_benches.py scripts/patterns.py | $(VENV)/installed
	python3 scripts/gen_benches.py benches

benches/leakage.sp: scripts/gen_leakage.py scripts/patterns.py | $(VENV)/installed
	python3 scripts/gen_leakage.py benches

$(MODEL_DECKS): scripts/gen_model_decks.py scripts/patterns.py | $(VENV)/installed
	python3 scripts/gen_model_decks.py benches

benches/reset_write.sp: scripts/gen_reset_write.py | $(VENV)/installed
	python3 scripts/gen_reset_write.py benches

$(WINDOW_DECKS): scripts/gen_window.py scripts/gen_benches.py scripts/patterns.py scripts/model_limits.py doc/timing.csv \
		benches/window_delays.csv | $(VENV)/installed
	python3 scripts/gen_window.py benches

# the input buffers' delays that place the window benches' edges, from a run of each bench; run
# it again when the controller's routing or an input's load changes
window-delays: all
	signoff sim signoff/sram.toml window_ss_cold --corner ss_cold --at vdd=1.35 -j 1 --out build/window_delays/ss_cold
	signoff sim signoff/sram.toml window_ff_hot --corner ff_hot --at vdd=1.98 -j 1 --out build/window_delays/ff_hot
	python3 scripts/gen_window.py benches --measure \
	    ss_cold=build/window_delays/ss_cold/spec/window_ss_cold/ss_cold_vdd_1.35/window.dat \
	    ff_hot=build/window_delays/ff_hot/spec/window_ff_hot/ff_hot_vdd_1.98/window.dat
	python3 scripts/gen_window.py benches

test: all
	python3 -m pytest -q tests

# march_typical fails unless every bit reads back; the access rows belong to ss_cold and are judged by make check
march: all
	signoff sim signoff/sram.toml march_typical --corner tt --at vdd=1.35,1.8 -j 2 --out build/march
	@echo "make march: access time is held to its limits at ss_cold, 1.62 V and 1.35 V (rows access_1v62, access_1v35) by make check"

# access time, CLK to sae and the replica's recovery at every corner and supply, 15 marches,
# about 25 CPU minutes each
access-table: all
	signoff sim signoff/sram.toml march_typical --corner tt,ss_cold,ff_hot,sf_cold,fs_hot \
	    --at vdd=1.35,1.62,1.98 -j $(JOBS) --out build/access
	python3 scripts/access_table.py build/access/spec doc/access_time.csv
	python3 scripts/clock_table.py build/access/spec doc/clock_times.csv

# CPU time and peak memory of the 8-cycle and the 64-cycle march at tt, one at a time
timing: all
	@for bench in march8 march; do \
	    /usr/bin/time -f "$$bench: %U s user, %S s system, %e s wall, %M kB peak" \
	        signoff sim signoff/sram.toml $$bench --corner tt --at vdd=1.8 --out build/timing/$$bench | sed -n 1p; \
	done

# the datasheet's limits in the model's committed parameter files, again after any table changes
model-limits:
	python3 scripts/model_limits.py scripts/sram16x16_model_tt.params --corner tt --temp 27
	python3 scripts/model_limits.py scripts/sram16x16_model_ss_cold_1v35.params --corner ss_cold --temp -40
	python3 scripts/model_limits.py scripts/sram16x16_model_sf_cold_1v35.params --corner sf_cold --temp -40

# every configuration in signoff/, then the list of what is still open
# The five whole-macro runs of sram.toml at once hold 19.5 GB of the 24 GB. Beside them one
# lane runs the column and write-end benches (0.7 GB a run), then the row decoder and
# reset-in-write benches (1.2 GB to 1.5 GB), then the drawn array's configuration (2.3 GB at
# most), two at a time. A third lane job would fit in memory, but with eight runs at once each
# run took about a quarter longer (column runs 71 s to 84 s against 58 s to 67 s with four).
COLUMN_JOBS ?= 2
BLOCK_JOBS ?= 2
CONFIGS := signoff/array.toml signoff/blocks.toml signoff/columns.toml signoff/sram.toml

signoff: all
	@found=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | tr '\n' ' '); \
	[ "$$found" = "$(CONFIGS) " ] || { echo "signoff: configurations $$found, expected $(CONFIGS)"; exit 1; }
	@status=0; start=$$(date +%s); mkdir -p build; \
	( lane=0; \
	  $(SIM_ENV) signoff run signoff/columns.toml -j $(COLUMN_JOBS) || lane=1; \
	  $(SIM_ENV) signoff run signoff/blocks.toml -j $(BLOCK_JOBS) || lane=1; \
	  $(SIM_ENV) signoff run signoff/array.toml -j $(BLOCK_JOBS) || lane=1; \
	  exit $$lane ) > build/lane.signoff.log 2>&1 & lane=$$!; \
	$(SIM_ENV) signoff run signoff/sram.toml -j $(JOBS) || status=1; \
	wait $$lane || status=1; \
	cat build/lane.signoff.log; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# the script tests first, then signoff
check: test signoff

# each block's shortest bench at the crossings of the specification's ranges that the
# locked corners leave out, outside CI; make -j 2 crossings runs two at a time
CROSSINGS := ss_cold_1v35 ss_cold_1v98 ff_hot_1v35 ff_cold_1v98
PASSIVE_CROSSINGS := ff_hot_1v35 fs_hot_rc_low ss_cold_1v35 sf_cold_rc_high
CROSSING_RUNS := $(foreach corner,$(PASSIVE_CROSSINGS),column@$(corner)) \
	$(foreach corner,$(CROSSINGS),leakage@$(corner) row_decoder@$(corner) write_end@$(corner) snm@$(corner) wm@$(corner)) \
	column@ss_cold_1v98 column@ff_cold_1v98
CROSSING_LOGS := $(foreach run,$(CROSSING_RUNS),build/crossings/$(run).log)
# mismatch where the crossing rows ask for it; elsewhere one run, without the 30 samples
# at two supplies that the write-end row draws
CROSSING_MISMATCH := $(foreach corner,$(PASSIVE_CROSSINGS),column@$(corner)) \
	$(foreach corner,$(CROSSINGS),snm@$(corner) wm@$(corner))

crossings: all
	rm -rf build/crossings
	$(MAKE) benches/crossings.txt

benches/crossings.txt: $(CROSSING_LOGS)
	@{ echo "# generated by make crossings (signoff sim on benches/crossings.toml); do not edit"; \
	for log in $(CROSSING_LOGS); do cat $$log; done; } > $@
	@cat $@
	@! grep -q '^exit [1-9]' $@

build/crossings/%.log:
	@mkdir -p build/crossings
	@status=0; signoff sim benches/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	    $(if $(filter $*,$(CROSSING_MISMATCH)),,--samples 0) -j 1 --out build/crossings/$* \
	    > build/crossings/$*.out 2>&1 || status=$$?; \
	{ echo "## $(word 1,$(subst @, ,$*)) at $(word 2,$(subst @, ,$*))"; \
	  grep -v '^Not a sign-off' build/crossings/$*.out; \
	  [ $$status = 0 ] || echo "exit $$status"; } > $@

# the leakage bench holds as much memory as the whole macro, so its runs go one at a time
build/crossings/leakage@ss_cold_1v98.log: | build/crossings/leakage@ss_cold_1v35.log
build/crossings/leakage@ff_hot_1v35.log: | build/crossings/leakage@ss_cold_1v98.log
build/crossings/leakage@ff_cold_1v98.log: | build/crossings/leakage@ff_hot_1v35.log

# the datasheet's PNGs from the committed CSVs in doc/
plots:
	python3 scripts/plot_datasheet.py doc

# butterflies and write-margin sweep at tt, 1.35 V, nominal; margins of 30 samples at ss_cold, 1.35 V
cell-curves: all
	/usr/bin/time -f "cell curves: %U s user, %S s system, %M kB peak" \
	    signoff sim signoff/sram.toml snm wm --corner tt --at vdd=1.35 --samples 0 -j 1 --out build/datasheet/cell
	python3 scripts/cell_curves.py build/datasheet/cell/spec doc/butterfly_tt.csv doc/write_margin_tt.csv --target cell-curves
	/usr/bin/time -f "cell samples: %U s user, %S s system, %M kB peak" \
	    signoff sim signoff/sram.toml snm wm --corner ss_cold --at vdd=1.35 --samples 30 -j 1 --out build/datasheet/cell_samples
	python3 scripts/datasheet_csv.py snm doc/read_snm_samples_ss_cold.csv build/datasheet/cell_samples \
	    --figures read_snm_mv --log post.log --target cell-curves --source schematic
	python3 scripts/datasheet_csv.py wm doc/write_margin_samples_ss_cold.csv build/datasheet/cell_samples \
	    --figures write_margin_mv --target cell-curves --source schematic

# standby at 1.98 V against temperature, tt and ff, one whole-macro run at a time
# A run that fails stays in the CSV with its error, and the target fails after writing it.
STANDBY_TEMPS := -40 27 85 125

standby-temperature: all
	rm -rf build/datasheet/standby
	mkdir -p build/datasheet/standby
	@status=0; for corner in tt ff_hot; do for temp in $(STANDBY_TEMPS); do \
	    /usr/bin/time -a -o build/datasheet/standby/time.log -f "$$corner $$temp C: %U s user, %S s system, %M kB peak" \
	        signoff sim benches/datasheet.toml standby_datasheet --corner $$corner --at vdd=1.98 --at temp=$$temp \
	        --out build/datasheet/standby/$${corner}_$$temp || status=1; \
	done; done; \
	cat build/datasheet/standby/time.log; \
	python3 scripts/datasheet_csv.py standby_datasheet doc/standby_temperature.csv build/datasheet/standby/*/ \
	    --figures i_standby_ua --keep-failed --target standby-temperature --source extracted || status=1; \
	exit $$status

# setup, hold, recovery and removal at every corner and supply, one search a run;
# make -j 3 timing-table runs three at a time, tt first
TIMING_CORNERS := tt ss_cold sf_cold ff_hot fs_hot
TIMING_SUPPLIES := 1.35 1.62 1.98
TIMING_LOGS := $(foreach corner,$(TIMING_CORNERS),$(foreach vdd,$(TIMING_SUPPLIES),build/datasheet/timing/$(corner)@$(vdd).log))

CLOCK_HIGH_LOGS := $(TIMING_LOGS:build/datasheet/timing/%=build/datasheet/clock_high/%)

timing-table: $(TIMING_LOGS) $(CLOCK_HIGH_LOGS)
	python3 scripts/datasheet_csv.py timing doc/timing.csv $(TIMING_LOGS:.log=) --log command.log \
	    --figures $(TIMING_FIGURES) --target timing-table --source schematic
	python3 scripts/datasheet_csv.py clock_high doc/clock_high.csv $(CLOCK_HIGH_LOGS:.log=) --log command.log \
	    --figures clock_high_min_ns --target timing-table --source schematic

TIMING_FIGURES := setup_a_ns,hold_a_ns,setup_cs_ns,hold_cs_ns,setup_we_ns,hold_we_ns,setup_d_ns,hold_d_ns,recovery_rst_n_ns,removal_rst_n_ns,recovery_rdone_ns

build/datasheet/timing/%.log: scripts/timing_search.py benches/datasheet.toml build/ctrl/sram_ctrl.sp
	@mkdir -p build/datasheet/timing
	/usr/bin/time -o $@.time -f "timing $*: %U s user, %S s system, %M kB peak" \
	    signoff sim benches/datasheet.toml timing --corner $(word 1,$(subst @, ,$*)) --at vdd=$(word 2,$(subst @, ,$*)) \
	    -j 1 --out build/datasheet/timing/$* > $@.out 2>&1 || { cat $@.out; exit 1; }
	@cat $@.time
	@mv $@.out $@

# minimum CLK high of a read and minimum CLK low at every corner and supply, one search a run;
# make -j 3 clock-limits runs three at a time
CLOCK_READ_LOGS := $(TIMING_LOGS:build/datasheet/timing/%=build/datasheet/clock_high_read/%)
CLOCK_LOW_LOGS := $(TIMING_LOGS:build/datasheet/timing/%=build/datasheet/clock_low/%)

clock-limits: $(CLOCK_READ_LOGS) $(CLOCK_LOW_LOGS)
	python3 scripts/datasheet_csv.py clock_high_read doc/clock_high_read.csv $(CLOCK_READ_LOGS:.log=) --log command.log \
	    --figures clock_high_read_min_ns,clock_high_read_wrong_next_reads --target clock-limits --source schematic
	python3 scripts/datasheet_csv.py clock_low doc/clock_low.csv $(CLOCK_LOW_LOGS:.log=) --log command.log \
	    --figures clock_low_min_ns,clock_low_wde_lead_ps --target clock-limits --source schematic

CLOCK_LIMIT_INPUTS := scripts/clock_limits_search.py scripts/timing_search.py benches/datasheet.toml doc/clock_times.csv \
	build/ctrl/sram_ctrl.sp

$(CLOCK_READ_LOGS): build/datasheet/clock_high_read/%.log: $(CLOCK_LIMIT_INPUTS)
	$(clock_limit_search)

$(CLOCK_LOW_LOGS): build/datasheet/clock_low/%.log: $(CLOCK_LIMIT_INPUTS)
	$(clock_limit_search)

define clock_limit_search
	@mkdir -p $(@D)
	/usr/bin/time -o $@.time -f "$(notdir $(@D)) $*: %U s user, %S s system, %M kB peak" \
	    signoff sim benches/datasheet.toml $(notdir $(@D)) --corner $(word 1,$(subst @, ,$*)) --at vdd=$(word 2,$(subst @, ,$*)) \
	    -j 1 --out $(@D)/$* > $@.out 2>&1 || { cat $@.out; exit 1; }
	@cat $@.time
	@mv $@.out $@
endef

build/datasheet/clock_high/%.log: scripts/clock_high_search.py scripts/timing_search.py benches/datasheet.toml build/ctrl/sram_ctrl.sp
	@mkdir -p build/datasheet/clock_high
	/usr/bin/time -o $@.time -f "clock_high $*: %U s user, %S s system, %M kB peak" \
	    signoff sim benches/datasheet.toml clock_high --corner $(word 1,$(subst @, ,$*)) --at vdd=$(word 2,$(subst @, ,$*)) \
	    -j 1 --out build/datasheet/clock_high/$* > $@.out 2>&1 || { cat $@.out; exit 1; }
	@cat $@.time
	@mv $@.out $@
