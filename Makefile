PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
CORNER ?= tt

LEAVES := freta_boot freta_discharge freta_delay freta_ta freta_clkgen freta_bias \
          freta_ladder freta_tapswitch freta_integ freta_strongarm
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RTL := rtl/freta_search.sv rtl/freta_search_cosim.sv

.DELETE_ON_ERROR:
.PHONY: all netlists rtl convert pytest signoff test sweep32 clean

all: build/python.stamp netlists rtl

# The measurement code's packages, from PyPI.
build/python.stamp:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	touch $@

netlists: $(NETLISTS)

rtl: build/rtl/freta_search.vvp

# xschem comments out the top cell's .subckt line, so it is restored for plain ngspice decks.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $< </dev/null
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; rm -f $@; exit 1; }

build/rtl/freta_search.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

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

# SAMPLER BENCH, generated from its device table
.PHONY: sampler_bench
sampler_bench:
	$(PYTHON) scripts/make_sampler_bench.py benches/sampler.sp

# OFFSET BREAKDOWN, outside CI: 30 samples at tt with one block group's mismatch at a time
.PHONY: offset_breakdown
offset_breakdown: all
	$(PYTHON) scripts/offset_breakdown.py $(GROUPS)

clean:
	rm -rf build
