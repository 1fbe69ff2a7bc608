PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# a whole-macro run holds 3.8 GB, so five at once leave room in 24 GB for the small benches
JOBS ?= 5
export TMPDIR := /tmp

# kit cells that signoff supplies to the benches itself
BENCH_CELLS := sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_2

.PHONY: all ctrl array benches test march timing signoff check clean

all: ctrl array benches

ctrl: build/ctrl/sram_ctrl.sp

build/ctrl/sram_ctrl.json: rtl/sram_ctrl.sv
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -p "read_verilog -sv $<; synth -top sram_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *_0; opt_clean; \
	  write_json $@; write_verilog -noattr build/ctrl/sram_ctrl.v"

build/ctrl/sram_ctrl.sp: build/ctrl/sram_ctrl.json scripts/ctrl_netlist.py
	python3 scripts/ctrl_netlist.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@ --skip $(BENCH_CELLS)

array: spice/sram_array.sp spice/sram16x16.sp

spice/sram_array.sp spice/sram16x16.sp: scripts/gen_netlists.py
	python3 $< spice

BENCHES := benches/march.sp benches/march8.sp benches/power.sp benches/standby.sp

benches: $(BENCHES)

$(BENCHES): scripts/gen_benches.py scripts/patterns.py
	python3 scripts/gen_benches.py benches

test: all
	python3 -m pytest -q tests

march: all
	signoff sim signoff/sram.toml march --corner tt --at vdd=1.35,1.8 -j 2

# CPU time and peak memory of the 8-cycle and the 64-cycle march at tt, one at a time
timing: all
	@for bench in march8 march; do \
	    /usr/bin/time -f "$$bench: %U s user, %S s system, %e s wall, %M kB peak" \
	        signoff sim signoff/sram.toml $$bench --corner tt --at vdd=1.8 --out build/timing/$$bench | sed -n 1p; \
	done

# every configuration in signoff/, then the list of what is still open
signoff: all
	@status=0; start=$$(date +%s); \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf build
