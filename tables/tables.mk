# gm/ID and mismatch tables

TABLE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot sf fs
TABLE_DEVICES := nfet_g5v0d10v5 pfet_g5v0d10v5
TABLE_KINDS := tbl stack.tbl noise.tbl stack.noise.tbl
TABLE_SOURCES := tables/sweep.sp tables/build.tcl tables/pack.tcl
TABLE_FILES := $(foreach corner,$(TABLE_CORNERS),$(foreach device,$(TABLE_DEVICES),\
	$(foreach kind,$(TABLE_KINDS),build/tables/$(corner)/$(device).$(kind))))
MISMATCH_SOURCES := tables/mismatch.sp tables/mismatch.tcl tables/pack.tcl sizer/mismatch.tcl
TABLE_FILES += $(foreach corner,$(TABLE_CORNERS),$(foreach device,$(TABLE_DEVICES),\
	build/tables/$(corner)/$(device).mismatch))

.PHONY: tables
tables: $(TABLE_FILES)

# One ngspice run writes all four tables of a corner and device
build/tables/%/nfet_g5v0d10v5.tbl build/tables/%/nfet_g5v0d10v5.stack.tbl \
build/tables/%/nfet_g5v0d10v5.noise.tbl build/tables/%/nfet_g5v0d10v5.stack.noise.tbl: $(TABLE_SOURCES)
	tclsh tables/build.tcl $* nfet_g5v0d10v5

build/tables/%/pfet_g5v0d10v5.tbl build/tables/%/pfet_g5v0d10v5.stack.tbl \
build/tables/%/pfet_g5v0d10v5.noise.tbl build/tables/%/pfet_g5v0d10v5.stack.noise.tbl: $(TABLE_SOURCES)
	tclsh tables/build.tcl $* pfet_g5v0d10v5

# One ngspice run of 200 diodes writes the mismatch table of a corner and device
build/tables/%/nfet_g5v0d10v5.mismatch: $(MISMATCH_SOURCES)
	tclsh tables/mismatch.tcl $* nfet_g5v0d10v5

build/tables/%/pfet_g5v0d10v5.mismatch: $(MISMATCH_SOURCES)
	tclsh tables/mismatch.tcl $* pfet_g5v0d10v5
