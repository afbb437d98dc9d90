PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := lw_bias lw_pdsw lw_ota lw_pseudores lw_psbias lw_rstsw lw_comp lw_ls
NETLISTS := $(CELLS:%=build/spice/%.spice)
COSIM    := build/cosim/lw_seq_cosim.so
CONFIG   := signoff/lullwake.toml
DRAWN    := signoff/lw_ota.toml
PYTHON   ?= python3

.PHONY: all packages netlists cosim check-generated channel signoff test check overload-run rest-run crossings records plots clean

all: packages netlists cosim check-generated

# the model and the plots import scipy and matplotlib, which the system python lacks
packages: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and runs started in one second need undo in memory
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

cosim: $(COSIM)

$(COSIM): rtl/lw_seq.sv rtl/lw_seq_cosim.v
	@rm -rf build/cosim && mkdir -p build/cosim
	cp $^ build/cosim/
	cd build/cosim && ngspice vlnggen lw_seq_cosim.v lw_seq.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

check-generated:
	$(PYTHON) spice/gen_gainstage.py | cmp - spice/lw_gainstage.spice

channel: all
	signoff sim $(CONFIG) channel --corner tt

signoff: all
	signoff run $(DRAWN)
	signoff run $(CONFIG)

# the command that continuous integration runs
check: all test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(DRAWN)
	signoff run $(CONFIG)

# runs longer than CI allows (45 minutes to hours each), whose results the design
# notes record
overload-run: all
	signoff sim long/lullwake_long.toml overload_run

rest-run: all
	signoff sim long/lullwake_long.toml rest_run -j 2

# each block's shortest bench once at the crossings of the ranges, whose
# results the design notes record; one configuration a corner, so that the
# corners run side by side in folders of their own (make -j5 crossings)
CROSSINGS := ff_cold ff_hot_low ss_high_core_low ss_passives_bcs ff_passives_wcs
SHORTEST  := ota_ol ac stb_follower stb_loop startup pd wake channel chatter

crossings: $(CROSSINGS:%=build/crossings/%.log)
	@grep -H ' = \|error\|FAIL' $^ || true

build/crossings/%.log: long/lullwake_crossings.toml all
	@mkdir -p $(@D)
	printf 'include = "long/lullwake_crossings.toml"\n' > build/crossings/$*.toml
	@rm -f $@.part
	@for bench in $(SHORTEST); do \
	  echo "== $$bench" >> $@.part; \
	  signoff sim build/crossings/$*.toml $$bench --corner $* >> $@.part 2>&1 \
	    || echo "$$bench: signoff sim failed" >> $@.part; \
	done
	mv $@.part $@

# the model's long records, from the parameters that the model bench fitted
# at each corner of the last run
records: packages
	$(PYTHON) -m lwmodel.records false-trigger
	$(PYTHON) -m lwmodel.records detection

test: packages
	$(PYTHON) -m pytest -q tests

plots: packages
	$(PYTHON) doc/plots/make_plots.py
	$(PYTHON_EXE) layout/plot_layout.py $(GDS) doc/plots/layout.png

clean:
	rm -rf build

# the drawn OTA, built by the kit's PCells through KLayout's own python
PYTHON_EXE ?= /opt/eda/bin/python3
GDS        := build/gds/lw_ota.gds

.PHONY: gds rules
all: gds
check: rules

gds: $(GDS)

$(GDS): layout/lw_ota.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/lw_ota.py $@

rules: $(GDS)
	$(PYTHON_EXE) layout/rules.py $(GDS)
