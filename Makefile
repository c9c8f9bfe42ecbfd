MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

MAGIC_RUN = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)

KAWLAY  = $(wildcard kawlay/*.tcl) $(wildcard layout/*.tcl)
CELLS   = rectifier logic sample_hold
SCHEMATICS = cells/rectifier.spice cells/rectifier_ea.spice cells/sample_hold.spice

.PHONY: all setup layout extracted netlist signoff test unit oppoint wiring ceiling clean

all: setup layout signoff

# packages from apt and pip, once per checkout
setup: build/setup.stamp

build/setup.stamp: .ci/setup requirements.txt
	bash .ci/setup
	mkdir -p build && touch $@

layout: $(CELLS:%=build/gds/%.gds) build/gds/adiode.gds

# the cell adiode is drawn by the rectifier's script and written out of its GDS
build/gds/adiode.gds: build/gds/rectifier.gds

build/gds/%.gds: layout/%.tcl $(KAWLAY) $(SCHEMATICS)
	mkdir -p build/gds build/layout
	cd build/layout && $(MAGIC_RUN) $(CURDIR)/$< > $*.log 2>&1 || (tail -40 $*.log; exit 1)
	test -s $@

# the schematics in cells/ are sources; this only checks that they are there
netlist:
	@for file in $(SCHEMATICS); do test -s $$file || exit 1; done

# the netlist that is signed off (the rectifier's extracted): wire resistance on the power, gate and sense
# nets at the typical extraction style, capacitance on every net, reduced by post/reduce.py
SIGNOFF_NETS = vac1 vac2 vdc gnd gn1 gn2
MERGE_TOLERANCE = 1
SPARSIFY = 1e-3
extracted: build/rc/rectifier.spice

build/rc/full/rectifier_full.spice: build/gds/rectifier.gds layout/resistance.tcl
	mkdir -p build/rc/full
	cd build/rc/full && GDS=$(CURDIR)/$< STYLE='ngspice()' NETS='$(SIGNOFF_NETS)' CAPS=1 OUT=rectifier_full.spice \
		$(MAGIC_RUN) $(CURDIR)/layout/resistance.tcl > resistance.log 2>&1 || (tail -20 resistance.log; exit 1)
	test -s $@

build/rc/rectifier.spice: build/rc/full/rectifier_full.spice post/reduce.py post/wiring.py
	OPENBLAS_NUM_THREADS=1 $(PYTHON) post/reduce.py $< -o $@ --ports vac1 vac2 vdc vctl gnd \
		$(SIGNOFF_NETS:%=--net %) --tolerance $(MERGE_TOLERANCE) --sparsify $(SPARSIFY)

signoff: setup layout extracted
	signoff run signoff/rectifier.toml -j $(JOBS)

unit: setup
	tclsh kawlay/tests/all.tcl
	$(MAGIC_RUN) kawlay/tests/draw.tcl
	$(PYTHON) -m pytest -q tests

test: setup unit layout netlist wiring signoff
	@cat signoff/pending

# pin-to-contact resistance of the power nets at the high-resistance corner
WIRING_NETS = vac1 vac2 vdc gnd
build/rc/rectifier_rc.spice: build/gds/rectifier.gds layout/resistance.tcl
	mkdir -p build/rc
	cd build/rc && GDS=$(CURDIR)/$< STYLE='ngspice(hrhc)' NETS='$(WIRING_NETS)' \
		$(MAGIC_RUN) $(CURDIR)/layout/resistance.tcl > resistance.log 2>&1 || (tail -20 resistance.log; exit 1)
	test -s $@

wiring: build/rc/rectifier_rc.spice
	$(PYTHON) post/wiring.py $< $(WIRING_NETS:%=--net %) \
		--sense kelvin1:gnd:@vac1:gnd_nfet_vac1 --sense kelvin2:gnd:@vac2:gnd_nfet_vac2

oppoint: setup layout extracted
	$(PYTHON) benches/collect_oppoint.py -j $(JOBS)

# the ceiling study (study/ceiling/README.md), outside CI: the block's variant with
# each side's offset controls as pins, extracted as the block is, and its runs
STUDY_PORTS = vac1 vac2 vdc vctl gnd v_ea_off1 v_ea_on1 s_off1 s_on1 s_block1 v_ea_off2 v_ea_on2 s_off2 s_on2 s_block2

build/study/rectifier_ea.gds: layout/rectifier.tcl $(KAWLAY) $(SCHEMATICS)
	mkdir -p build/study/layout
	cd build/study/layout && VARIANT=ea $(MAGIC_RUN) $(CURDIR)/$< > rectifier_ea.log 2>&1 || (tail -40 rectifier_ea.log; exit 1)
	test -s $@

build/study/rc/full/rectifier_ea_full.spice: build/study/rectifier_ea.gds layout/resistance.tcl
	mkdir -p build/study/rc/full
	cd build/study/rc/full && GDS=$(CURDIR)/$< TOP=rectifier_ea STYLE='ngspice()' NETS='$(SIGNOFF_NETS)' CAPS=1 \
		OUT=rectifier_ea_full.spice $(MAGIC_RUN) $(CURDIR)/layout/resistance.tcl > resistance.log 2>&1 || (tail -20 resistance.log; exit 1)
	test -s $@

build/study/rc/rectifier_ea.spice: build/study/rc/full/rectifier_ea_full.spice post/reduce.py post/wiring.py
	OPENBLAS_NUM_THREADS=1 $(PYTHON) post/reduce.py $< -o $@ --subckt rectifier_ea --ports $(STUDY_PORTS) \
		$(SIGNOFF_NETS:%=--net %) --tolerance $(MERGE_TOLERANCE) --sparsify $(SPARSIFY)

ceiling: setup build/study/rc/rectifier_ea.spice
	$(PYTHON) study/ceiling/run.py -j $(JOBS)

clean:
	rm -rf build
