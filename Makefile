# dilslope-sizer

BLOCKS := dsm_ota dsm_comparator dsm_iref dsm_conveyor
TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZER_SOURCES := $(wildcard sizer/*.tcl)

.PHONY: all tables size netlist layout layout-report views check-predict check-provenance check-mismatch check-layout check-retarget check-wiring wiring test unit-tests signoff update-views clean
.DELETE_ON_ERROR:

all: tables size netlist layout views

include tables/tables.mk

# sizing, netlist and layout rules of one block
define block_rules
build/$(1)/predicted.txt build/$(1)/sizes.tcl &: blocks/$(1)/topology.tcl blocks/$(1)/spec.tcl $(wildcard blocks/$(1)/wiring.txt) signoff/channel.limits.toml $(SIZER_SOURCES) | tables
	$(TCLSH) sizer/size.tcl $(1)

build/$(1)/$(1).spice build/$(1)/layout.tcl build/$(1)/trim.txt &: build/$(1)/sizes.tcl blocks/$(1)/topology.tcl $(SIZER_SOURCES)
	$(TCLSH) sizer/write.tcl $(1)

build/gds/$(1).gds build/lef/$(1).lef &: build/$(1)/layout.tcl
	mkdir -p build/gds build/lef
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) build/$(1)/layout.tcl \
		< /dev/null > build/$(1)/magic.log 2>&1 || { tail -n 30 build/$(1)/magic.log; exit 1; }
	test -s build/gds/$(1).gds && test -s build/lef/$(1).lef
endef
$(foreach block,$(BLOCKS),$(eval $(call block_rules,$(block))))

size: $(foreach block,$(BLOCKS),build/$(block)/predicted.txt)
netlist: $(foreach block,$(BLOCKS),build/$(block)/$(block).spice)
layout: $(foreach block,$(BLOCKS),build/gds/$(block).gds)

# built views that the committed ones must equal
views: $(foreach block,$(BLOCKS),build/lef/$(block).lef build/$(block)/$(block).spice)

# copy built views over the committed ones, by hand after a change
update-views: views
	for block in $(BLOCKS); do \
		cp build/$$block/$$block.spice netlist/$$block.spice; \
		cp build/lef/$$block.lef lef/$$block.lef; \
	done

check-predict: size netlist
	for block in $(BLOCKS); do $(TCLSH) sizer/check_predict.tcl $$block || exit 1; done

# one target a block, so that make -k still checks the blocks that size
check-mismatch: $(foreach block,$(BLOCKS),check-mismatch-$(block))
define mismatch_rule
.PHONY: check-mismatch-$(1)
check-mismatch-$(1): build/$(1)/predicted.txt build/$(1)/$(1).spice
	$(TCLSH) sizer/check_mismatch.tcl $(1)
endef
$(foreach block,$(BLOCKS),$(eval $(call mismatch_rule,$(block))))

check-provenance: size netlist
	for block in $(BLOCKS); do $(TCLSH) sizer/check_provenance.tcl $$block || exit 1; done

# wiring capacitance of every block from the last signoff run's extraction,
# which the sizer's wire(NET) reads
# dsm_conveyor is still sized with its topology's flat allowance, and
# signoff/pending lists its re-size with the drawn wiring.
WIRED := dsm_ota dsm_comparator dsm_iref
wiring:
	for block in $(WIRED); do $(TCLSH) sizer/write_wiring.tcl $$block || exit 1; done

# the last signoff run's extraction against each block's wiring.txt
check-wiring:
	$(TCLSH) sizer/check_wiring.tcl $(WIRED)

# retargeted specs of dsm_ota, sized from the committed topology and checked
# against ngspice at tt
RETARGETS := $(patsubst tests/cases/retarget/%/spec.tcl,%,$(wildcard tests/cases/retarget/*/spec.tcl))
check-retarget: tables
	for case in $(RETARGETS); do \
		$(TCLSH) sizer/size.tcl dsm_ota --spec tests/cases/retarget/$$case/spec.tcl \
			--limits tests/cases/retarget/$$case/limits.toml --pending tests/cases/sizer/pending_none.txt \
			--out build/retarget/$$case && \
		$(TCLSH) sizer/write.tcl dsm_ota --out build/retarget/$$case && \
		$(TCLSH) sizer/check_predict.tcl dsm_ota -build build/retarget/$$case \
			-limits tests/cases/retarget/$$case/limits.toml -corners tt || exit 1; \
	done

# guard rings of every layout, the common-centroid pairs of each block and
# its interdigitated stacks, one group a comma-separated word
PYTHON_EXE ?= python3
comma := ,
PAIRS_dsm_ota := M1 M2
PAIRS_dsm_comparator := MA1 MA2 MN1 MN2 MP2M MP2P MP3M MP3P MIM MIP
STACKS_dsm_iref := MN0,MN1,MN2,MNB,MN3 MP0,MP1,MPB MNT,ML1,ML2,ML4,ML8,MLP MPT,MPT2
PAIRS_dsm_conveyor := MIN1 MIN2 MLD1 MLD2
STACKS_dsm_conveyor := MB0,MSK1,MSK2,MNP MPD,MSRC,MPT
pair_options = $(if $(1),--pair $(word 1,$(1)) $(word 2,$(1)) $(call pair_options,$(wordlist 3,$(words $(1)),$(1))))
stack_options = $(foreach group,$(1),--interdigitated $(subst $(comma), ,$(group)))
check-layout: layout
	$(foreach block,$(BLOCKS),$(PYTHON_EXE) layout/rules/guard_rings.py build/gds/$(block).gds \
		--cell $(block) $(call pair_options,$(PAIRS_$(block))) $(call stack_options,$(STACKS_$(block))) &&) true

# box, gate area and picture of every layout
layout-report: layout
	mkdir -p build/layout doc/layout
	for block in $(BLOCKS); do \
		$(PYTHON_EXE) layout/report.py build/gds/$$block.gds --cell $$block \
			--png doc/layout/$$block.png || exit 1; \
	done > build/layout/report.txt.new
	mv build/layout/report.txt.new build/layout/report.txt
	cat build/layout/report.txt

unit-tests:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/channel.toml

# own tests, the prediction check and signoff, then one summary line
test: all
	bash tests/run.sh

clean:
	rm -rf build
