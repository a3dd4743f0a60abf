# saunter-sizer: build, test and demo. `make test` is the test command; .ci/run calls it.
SHELL := bash
.SHELLFLAGS := -euo pipefail -c
# Stages run in the order written: a failure stops the rest.
.NOTPARALLEL:
.DELETE_ON_ERROR:

PYTHON ?= .venv/bin/python
PYTHON311 ?= python3.11
PDK_ROOT ?= /opt/pdk
# saunter and the decks read the kits from PDK_ROOT.
export PDK_ROOT
SAUNTER = $(PYTHON) -m saunter.cli
# The venv is made only when PYTHON is the default one inside it.
PYDEPS := $(if $(filter .venv/bin/python,$(PYTHON)),venv)

.PHONY: venv netlists gds gds-sg13g2 gds-sky130 views views-lef pytest signoff test demo clean rtl rtl-test tables \
        bench-table bench-search study model model-params model-check views-symbol \
        datasheet datasheet-check

venv: .venv/.installed
.venv/.installed: pyproject.toml constraints.txt
	$(PYTHON311) -m venv .venv
	.venv/bin/pip install -c constraints.txt -e '.[test]'
	touch $@

netlists: $(PYDEPS)
	for design in designs/*/tia.json; do $(SAUNTER) netlist --design "$$design" --out cells/; done

gds: gds-sg13g2 gds-sky130
gds-sg13g2: build/gds/tia_sg13g2.gds
build/gds/tia_sg13g2.gds: layout/sg13g2/tia.py designs/sg13g2/tia.json src/saunter/sizes.py src/saunter/kits.py
	mkdir -p $(@D)
	# The kit's PCell library writes its preprocessed modules under a fixed name in TMPDIR, so
	# layouts built at once (signoff's fault copies) get a TMPDIR each.
	tmp=$$(mktemp -d); status=0; \
	TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sg13g2/tia.py \
	  -rd design=designs/sg13g2/tia.json -rd out=$@ || status=$$?; rm -rf "$$tmp"; exit $$status

gds-sky130: build/gds/tia_sky130.gds
build/gds/tia_sky130.gds: layout/sky130/tia.tcl designs/sky130/tia.json src/saunter/sizes.py src/saunter/kits.py
	mkdir -p $(@D)
	SIZING=designs/sky130/tia.json OUT=$@ PYTHON=$(PYTHON) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sky130/tia.tcl </dev/null >$(@D)/tia_sky130.log 2>&1 \
	  || { tail -5 $(@D)/tia_sky130.log >&2; exit 1; }
	grep '^tia.tcl: wrote' $(@D)/tia_sky130.log

# Views of the cell: LEF, the symbol's test netlists and the compiled model.
views: views-lef views-symbol model

# LEF abstracts, written by Magic from the built GDS. The first line names the command, with
# $PDK_ROOT unexpanded, so the file is the same wherever the kits are installed.
views-lef: build/lef/tia_sg13g2.lef build/lef/tia_sky130.lef

# The kit's ihp-sg13g2-GDS.tech has no lef section, so Magic would write no PIN or OBS layers
# with it. The magicrc's ihp-sg13g2.tech is loaded instead, and lef.tcl reads the GDS readonly.
lef_magicrc_sg13g2 = ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef_magicrc_sky130 = sky130A/libs.tech/magic/sky130A.magicrc
lef_command = GDS=$< OUT=$@ magic -dnull -noconsole -rcfile $$PDK_ROOT/$(lef_magicrc_$*) views/lef.tcl

build/lef/tia_%.lef: build/gds/tia_%.gds views/lef.tcl
	mkdir -p $(@D)
	$(lef_command) </dev/null >$(@D)/tia_$*.log 2>&1 || { tail -5 $(@D)/tia_$*.log >&2; exit 1; }
	grep '^lef.tcl: wrote' $(@D)/tia_$*.log
	sed -i '1i # written by make views-lef: $(lef_command)' $@

# gm/ID, fT and Cgg tables of both kits at every corner, on a grid small enough for CI
# (50 mV in VGS, 100 mV in VDS, three lengths); `saunter table --kit KIT` alone gives the full one.
tables: $(PYDEPS)
	$(SAUNTER) table --kit sg13g2 --vgs 0.1:1.2:0.05 --vds 0.1:1.2:0.1 --l 0.13,0.5,1 --out build/tables/sg13g2
	$(SAUNTER) table --kit sky130 --vgs 0.1:1.8:0.05 --vds 0.1:1.8:0.1 --l 0.15,0.5,1 --out build/tables/sky130

# One ngspice process per corner against one per corner and length, the same sweep, on two
# cores; doc/performance.md records the result.
bench-table: $(PYDEPS)
	mkdir -p build/bench
	rm -f build/bench/table.txt
	for kit in sg13g2 sky130; do for mode in corner per-l; do \
	  /usr/bin/time -f "$$kit $$mode: %e s wall" -a -o build/bench/table.txt \
	    taskset -c 0,1 $(PYTHON) tools/bench_table.py $$mode $$kit | tee -a build/bench/table.txt; \
	done; done
	cat build/bench/table.txt

# The search's batches (10 trials a process) against one trial a process, the same 20 trials at
# seven corners, on two cores, for each kit; doc/performance.md records the result.
bench-search: $(PYDEPS)
	mkdir -p build/bench
	rm -f build/bench/search.txt
	for kit in sg13g2 sky130; do for mode in batch single; do \
	  /usr/bin/time -f "$$kit $$mode: %e s wall" -a -o build/bench/search.txt \
	    taskset -c 0,1 $(PYTHON) tools/bench_search.py $$mode $$kit | tee -a build/bench/search.txt; \
	done; done
	cat build/bench/search.txt

# The bandwidth-extension study of the committed design at every corner, on the schematic and on
# the extraction of the last `signoff run` (doc/design-notes-sg13g2.md, Bandwidth extension).
study: $(PYDEPS)
	test -f build/signoff/tia_sg13g2/netlists/tia_sg13g2.spice || { echo "run make signoff first: no extraction" >&2; exit 1; }
	$(PYTHON) -m saunter.study --design designs/sg13g2/tia.json --stamp build/gds/tia_sg13g2.stamp \
	  --extracted build/signoff/tia_sg13g2/netlists/tia_sg13g2.spice --out build/study/bw

# The Verilog-A model: compiled into build/, fitted to the last `signoff run` of each kit
# (model-params, run after a re-sizing, with the parameters committed), and held against that
# run (model-check, in make test).
KITS := sg13g2 sky130
model: build/veriloga/tia.osdi
build/veriloga/tia.osdi: views/veriloga/tia.va
	mkdir -p $(@D)
	openvaf $< -o $@

model-params: $(PYDEPS)
	for kit in $(KITS); do $(PYTHON) -m saunter.model fit --kit $$kit; done

model-check: $(PYDEPS) model
	for kit in $(KITS); do $(PYTHON) -m saunter.model check --kit $$kit; done

# Each kit's xschem symbol, netlisted through its test schematic. xschem exits 1 when HOME does
# not exist and crashes when it is unset, so it runs in a fresh HOME of its own. The symbol finds
# the cell netlist by its path from the folder xschem runs in, which must be this one.
views-symbol:
	mkdir -p build/xschem
	home=$$(mktemp -d); mkdir -p $$home/.xschem; status=0; \
	for kit in sg13g2 sky130; do \
	  rm -f build/xschem/tia_$${kit}_top.spice; \
	  HOME=$$home xschem -n -s -q -x -o build/xschem --tcl 'set undo_type memory' \
	    tests/cases/xschem/tia_$${kit}_top.sch </dev/null || { status=$$?; echo "xschem failed on tia_$${kit}_top.sch" >&2; }; \
	  test -f build/xschem/tia_$${kit}_top.spice || { status=1; echo "no build/xschem/tia_$${kit}_top.spice" >&2; }; \
	done; rm -rf "$$home"; exit $$status

# Datasheet and sign-off summary of each kit from its last `signoff run` (datasheet, then
# commit), and the check that the committed ones agree with the run (datasheet-check, in make test).
datasheet: $(PYDEPS)
	for kit in $(KITS); do $(SAUNTER) datasheet --kit $$kit; done

datasheet-check: $(PYDEPS)
	status=0; for kit in $(KITS); do $(SAUNTER) datasheet --kit $$kit --check || status=1; done; exit $$status

pytest: $(PYDEPS)
	$(PYTHON) -m pytest -q tests

signoff:
	bash tools/signoff_all.sh

# The burst-mode sequencer (rtl/sequencer.v): the Icarus bench, and the shared library that
# ngspice's d_cosim loads. vlnggen names its output after the .v file and writes it, with
# sequencer_obj_dir/, into the folder it runs in; it refuses to run beside a stale inputs.h,
# and its `quit` leaves ngspice's exit status 0 on a failed build, so the .so is removed first
# and its presence and entry point are the test of success.
rtl-test: build/rtl/tb/sequencer_tb.vvp
	cd $(<D) && vvp -n $(<F)

build/rtl/tb/sequencer_tb.vvp: rtl/sequencer.v rtl/tb/sequencer_tb.v
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/sequencer.v rtl/tb/sequencer_tb.v

rtl: build/rtl/sequencer.so
build/rtl/sequencer.so: rtl/sequencer.v
	mkdir -p $(@D)
	rm -rf $@ $(@D)/sequencer_obj_dir $(@D)/inputs.h $(@D)/outputs.h $(@D)/inouts.h
	cd $(@D) && ngspice vlnggen ../../rtl/sequencer.v </dev/null
	test -f $@ || { echo "vlnggen made no $@" >&2; exit 1; }
	nm -D --defined-only $@ | grep -w Cosim_setup >/dev/null || { echo "$@ has no Cosim_setup" >&2; rm -f $@; exit 1; }

# $(call stage,NAME,TARGETS): make TARGETS and print their seconds, passed or not; each
# recipe line is a bash of its own, so $$SECONDS counts from the stage's start.
stage = status=0; $(MAKE) --no-print-directory $2 || status=$$?; echo "stage $1: $$SECONDS s"; exit $$status

test:
	$(call stage,build,netlists gds rtl views)
	$(call stage,tables,tables)
	$(call stage,rtl-test,rtl-test)
	$(call stage,pytest,pytest)
	$(call stage,signoff,signoff)
	$(call stage,model-check,model-check)
	$(call stage,datasheet-check,datasheet-check)

# The SG13G2 core at tt, simulated by signoff on the extracted netlist.
demo: netlists gds
	signoff sim signoff/tia_sg13g2.toml ac --corner tt --out build/demo/ac_tt
	cat build/demo/ac_tt/spec/table.md

clean:
	rm -rf build
