MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

MAGIC_RUN = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)

KAWLAY  = $(wildcard kawlay/*.tcl) $(wildcard layout/*.tcl)
CELLS   = rectifier logic sample_hold
SCHEMATICS = cells/rectifier.spice cells/rectifier_ea.spice cells/sample_hold.spice

.PHONY: all setup layout extracted netlist signoff test unit oppoint startup wiring ceiling rc_compare rc_runs clean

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

# the netlist that is signed off (the rectifier's extracted): wire resistance at the typical extraction
# style on the power, gate and sense nets and on every inner net of the bias and of each active diode
# that signoff's full rc extraction finds resistive (doc/layout.md), capacitance on every net, reduced by
# post/reduce.py, the capacitance of each inner net laid over at most CAP_NODES of its kept nodes and the
# inner nets' weak couplings dropped under INNER_SPARSIFY of their paths (SPARSIFY on the power nets)
POWER_NETS = vac1 vac2 vdc gnd gn1 gn2
DIODE_NETS = xdriver_n1 xdriver_n2 xdriver_n3 out xcomparator_mirror inject_off inject_on ref c1 c3 c4
INNER_NETS = vctl vbp bias_x bias_y bias_z $(foreach side,1 2,$(DIODE_NETS:%=xdiode$(side)_%))
SIGNOFF_NETS = $(POWER_NETS) $(INNER_NETS)
MERGE_TOLERANCE = 1
SPARSIFY = 1e-3
INNER_SPARSIFY = 1e-2
CAP_NODES = 2
REDUCE_OPTIONS = --tolerance $(MERGE_TOLERANCE) --sparsify $(SPARSIFY) $(INNER_NETS:%=--net-sparsify %=$(INNER_SPARSIFY)) \
	--cap-nodes $(CAP_NODES)
extracted: build/rc/rectifier.spice

build/rc/full/rectifier_full.spice: build/gds/rectifier.gds layout/resistance.tcl
	mkdir -p build/rc/full
	cd build/rc/full && GDS=$(CURDIR)/$< STYLE='ngspice()' NETS='$(SIGNOFF_NETS)' CAPS=1 OUT=rectifier_full.spice \
		$(MAGIC_RUN) $(CURDIR)/layout/resistance.tcl > resistance.log 2>&1 || (tail -20 resistance.log; exit 1)
	test -s $@

build/rc/rectifier.spice: build/rc/full/rectifier_full.spice post/reduce.py post/wiring.py
	OPENBLAS_NUM_THREADS=1 $(PYTHON) post/reduce.py $< -o $@ --ports vac1 vac2 vdc vctl gnd \
		$(SIGNOFF_NETS:%=--net %) $(REDUCE_OPTIONS)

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

# the full start-up from rest at every condition of the rows startup_*, which signoff run also judges
startup: setup layout extracted
	signoff sim signoff/rectifier.toml startup -j $(JOBS) --out build/startup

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
		$(SIGNOFF_NETS:%=--net %) $(REDUCE_OPTIONS)

ceiling: setup build/study/rc/rectifier_ea.spice
	$(PYTHON) study/ceiling/run.py -j $(JOBS)

# the netlist that is signed off against signoff's full rc extraction of the same layout (doc/layout.md),
# outside CI: the power bench at each point on both, from the same stored states, and the differences
# against the plan's tolerances. A full run took about an hour of one core (57 min to 63 min, doc/layout.md). A point is CORNER_VDD
RC_POINTS = tt_3 tt_1.8 ss_hot_1.8 ss_hot_3 ff_cold_3.3
RC_MINUTES = 300
RC_RUNS = build/rcfull/runs
RC_LOGS = $(RC_POINTS:%=$(RC_RUNS)/own_%.log) $(RC_POINTS:%=$(RC_RUNS)/full_%.log)

build/rcfull/rectifier_rc.toml: signoff/rectifier.toml post/rc_config.py
	mkdir -p build/rcfull
	$(PYTHON) post/rc_config.py $< -o $@ --minutes $(RC_MINUTES)

# signoff sim's status says whether the rows were met, which is not asked here; a run that printed no
# figures fails in post/rc_compare.py
$(RC_RUNS)/own_%.log: build/rc/rectifier.spice benches/oppoint.csv
	mkdir -p $(RC_RUNS)
	p=$*; signoff sim signoff/rectifier.toml power --corner $${p%_*} --at vdd=$${p##*_} --at rl=500 \
		--out $(RC_RUNS)/own_$* -j 1 > $(RC_RUNS)/own_$*.out 2>&1; \
		cat $(RC_RUNS)/own_$*/spec/power/*/command.log > $@

$(RC_RUNS)/full_%.log: build/rcfull/rectifier_rc.toml build/gds/rectifier.gds benches/oppoint.csv
	mkdir -p $(RC_RUNS)
	p=$*; signoff sim $< power --corner $${p%_*} --at vdd=$${p##*_} --at rl=500 \
		--out $(RC_RUNS)/full_$* -j 1 > $(RC_RUNS)/full_$*.out 2>&1; \
		cat $(RC_RUNS)/full_$*/spec/power/*/command.log > $@

rc_runs: setup layout extracted
	$(MAKE) -j $(JOBS) $(RC_LOGS)

rc_compare: rc_runs
	$(PYTHON) post/rc_compare.py $(foreach p,$(RC_POINTS),--point $(p) $(RC_RUNS)/own_$(p).log $(RC_RUNS)/full_$(p).log)

clean:
	rm -rf build
