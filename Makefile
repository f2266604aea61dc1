PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
CORNER ?= tt

LEAVES := freta_boot freta_discharge freta_delay freta_ta freta_clkgen freta_bias \
          freta_ladder freta_integ freta_strongarm
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RTL := rtl/freta_search.sv rtl/freta_search_cosim.sv

.DELETE_ON_ERROR:
.PHONY: all netlists rtl convert pytest signoff test sweep32 checker_mismatch offset_breakdown sampler_bench checker_bench packets_bench clean

all: build/python.stamp netlists rtl

# The measurement code's packages, from PyPI.
build/python.stamp:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	touch $@

netlists: $(NETLISTS)

rtl: build/rtl/freta_search.vvp build/rtl/freta_search.so

# xschem comments out the top cell's .subckt line, so it is restored for plain ngspice decks.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $< </dev/null
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; rm -f $@; exit 1; }

build/rtl/freta_search.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

# The search runs in ngspice's d_cosim through Verilator, whose shim steps the logic in ngspice's
# own thread. vlnggen names its library after the first .v file, hence the link.
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
build/rtl/freta_search.so: $(RTL)
	@test -n "$(VLNGGEN)" || { echo "error: ngspice's vlnggen script is not installed"; exit 1; }
	rm -rf build/rtl/verilator && mkdir -p build/rtl/verilator
	ln -s $(CURDIR)/rtl/freta_search_cosim.sv build/rtl/verilator/freta_search.v
	cd build/rtl/verilator && ngspice -b $(VLNGGEN) freta_search.v $(CURDIR)/rtl/freta_search.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -f build/rtl/verilator/freta_search.so || { tail -20 build/rtl/verilator/vlnggen.log; echo "error: vlnggen wrote no library"; exit 1; }
	mv build/rtl/verilator/freta_search.so $@

# MAIN JOB: the 17-level conversion curve at typical
convert: all
	signoff sim signoff/freta.toml convert --corner tt

# TESTS
pytest: build/python.stamp
	$(PYTHON) -m pytest -q tests

signoff: all
	@start=$$(date +%s); status=0; signoff run signoff/freta.toml || status=$$?; \
	echo "== signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

test: all pytest signoff

# 32-CODE SWEEP, outside CI: CORNER=tt|ss_cold|ff_hot
sweep32: all
	signoff sim signoff/freta.toml sweep32 --corner $(CORNER) --out build/sweep32_$(CORNER)
	cp build/sweep32_$(CORNER)/spec/sweep32/*/sweep32.csv results/sweep32_$(CORNER).csv

# CHECKER WITH A PLANTED 5 % SOURCE-SINK MISMATCH, outside CI
# The patch goes to a copy of the project in build/mismatch, never to the cells themselves.
checker_mismatch: all
	rm -rf build/mismatch && mkdir -p build/mismatch
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/mismatch
	cd build/mismatch && patch -p1 < ../../tests/cases/checker_mismatch.patch
	$(MAKE) -C build/mismatch netlists rtl
	cd build/mismatch && signoff sim signoff/freta.toml checker --corner ss_cold --out build/sim/checker_mismatch -j 1

# SAMPLER BENCH, generated from its device table
sampler_bench:
	$(PYTHON) scripts/make_sampler_bench.py benches/sampler.sp

# CHECKER BENCH, generated from the search logic's own sequence under Icarus
checker_bench:
	$(PYTHON) scripts/make_checker_bench.py benches/checker.sp

# ONE DECISION ON THE INTEGRATOR ALONE, from the same sequence
packets_bench:
	$(PYTHON) scripts/make_packets_bench.py benches/packets.sp

# OFFSET BREAKDOWN, outside CI: 30 samples at tt with one block group's mismatch at a time
offset_breakdown: all
	$(PYTHON) scripts/offset_breakdown.py $(GROUPS)

clean:
	rm -rf build
