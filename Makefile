# asaro-match: views, layout, sign-off and tests of the threshold comparator

PDK_ROOT ?= /opt/pdk
KITS := sky130 sg13g2
KIT := sky130
DESIGN := designs/threshold_comparator/$(KIT)
BUILD := build/$(KIT)
TCLSH ?= tclsh
XSCHEMRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC = $(XSCHEMRC_$(KIT))
MAGICRC = $(MAGICRC_$(KIT))
LIBRARY := $(wildcard lib/asaro/*.tcl)
SIGNOFF_CONFIGS := $(foreach kit,$(KITS),signoff/threshold_comparator_$(kit).toml)

FIT_KITS := sky130 sg13g2
FIT_TEMPS := 25,50,75,100

.PHONY: all views rebuilt-views netlist layout kits signoff test tcltest pending clean mn4-leakage no-bias \
	fit fit-spots matching-test refit bench-fit mc400 gmid size

all: signoff

# Schematic, symbol and benches from sizes.tcl, written into the design folder
views:
	$(TCLSH) bin/asaro-match views --kit $(KIT)

# Sizes from the coefficient table and the gm/ID tables, and the sizing report
size: gmid-$(KIT)
	$(TCLSH) bin/asaro-match size --kit $(KIT)

# The same views and sizes written into build/, which sign-off compares with the committed ones.
# The sizing report reads the schematic netlist, so that is written first.
rebuilt-views: gmid-$(KIT) netlist
	$(TCLSH) bin/asaro-match views --kit $(KIT) --out $(BUILD)/views
	$(TCLSH) bin/asaro-match size --kit $(KIT) --out $(BUILD)/views

# xschem needs a writable home with a .xschem folder; each kit gets its own,
# because both kits netlist side by side
netlist:
	mkdir -p $(BUILD) build/home/$(KIT)/.xschem
	rm -f $(BUILD)/threshold_comparator.spice
	HOME=$(CURDIR)/build/home/$(KIT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(BUILD) -N threshold_comparator.spice $(DESIGN)/threshold_comparator.sch
	test -s $(BUILD)/threshold_comparator.spice

layout: $(BUILD)/threshold_comparator.gds

$(BUILD)/threshold_comparator.gds: $(DESIGN)/sizes.tcl $(LIBRARY) $(wildcard layout/*.tcl)
	mkdir -p $(BUILD)
	ASARO_KIT=$(KIT) ASARO_SIZES=$(DESIGN)/sizes.tcl ASARO_GDS=$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/threshold_comparator.tcl < /dev/null
	test -s $@

# Netlist, layout and rebuilt views of every kit, the kits side by side
kits:
	$(MAKE) -j2 $(addprefix kit-,$(KITS))

kit-%:
	$(MAKE) KIT=$* netlist layout rebuilt-views

signoff: kits fit-spots
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

tcltest: kits
	$(TCLSH) tests/all.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The spot list of each kit simulated again at 25 C and the seeds of make fit,
# every sigma within 0.05 percent of the committed tables. The records stay in
# build/fit, where the tests and sign-off's copies of the project find them.
fit-spots:
	@status=0; \
	for kit in $(FIT_KITS); do \
	  $(TCLSH) bin/asaro-match spots --kit $$kit || status=1; \
	done; \
	exit $$status

# The held-out test on the committed sigmas
matching-test:
	$(TCLSH) tests/all.tcl matching.test

# The spot check, sign-off and the tcltest suite all run, whichever fails first.
# The kits' views and the spots are built side by side.
test:
	@status=0; \
	$(MAKE) -k -j3 --output-sync=target $(addprefix kit-,$(KITS)) fit-spots || status=1; \
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	$(TCLSH) tests/all.tcl || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Leakage of MN4 against ML at ff and 125 C (second review of the plan, case 1)
mn4-leakage:
	( echo "# made by: make mn4-leakage"; $(TCLSH) designs/threshold_comparator/studies/mn4_leakage.tcl ) \
	  > designs/threshold_comparator/studies/mn4_leakage.txt
	cat designs/threshold_comparator/studies/mn4_leakage.txt

# Operating point without bias current at tt (the stretch row output_without_bias)
no-bias: netlist
	( echo "# made by: make no-bias"; $(TCLSH) designs/threshold_comparator/studies/no_bias.tcl ) \
	  > designs/threshold_comparator/studies/no_bias.txt
	cat designs/threshold_comparator/studies/no_bias.txt

# Matching coefficients of both kits at every temperature, with 400 pairs, the
# study of the threshold shares on SKY130, and the report
fit:
	for kit in $(FIT_KITS); do \
	  $(TCLSH) bin/asaro-match fit --kit $$kit --temps $(FIT_TEMPS) || exit 1; \
	done
	$(TCLSH) bin/asaro-match shares --kit sky130
	$(TCLSH) bin/asaro-match report

# The second method for the intervals: SG13G2's MOS coefficients at 25 C fitted
# again at four more seeds, their spread against the fits' own sampling errors
REFIT_SEEDS ?= 1,1001,2001,3001,4001
refit:
	$(TCLSH) bin/asaro-match refit --kit sg13g2 --temp 25 --pairs 400 --seeds $(REFIT_SEEDS)
	$(TCLSH) bin/asaro-match report

# gm/ID tables of one kit, and of both kits, at every corner of their limits files, into build/gmid
gmid-%: build/gmid/%_nmos.csv
	@true

.PRECIOUS: build/gmid/%_nmos.csv
build/gmid/%_nmos.csv: lib/asaro/gmid.tcl lib/asaro/kit.tcl lib/asaro/limits.tcl signoff/threshold_comparator_%.limits.toml
	$(TCLSH) bin/asaro-match gmid --kit $*

gmid: $(addprefix gmid-,$(FIT_KITS))

# One deck of many pairs against one ngspice run a sample, timed on one geometry
bench-fit:
	$(TCLSH) bin/asaro-match bench-fit --kit sky130
	$(TCLSH) bin/asaro-match report

# Offset at 400 samples on the extracted layout at the five Monte Carlo corners
# and on the schematic at tt, for each kit, into results/mc400, and on SG13G2 the
# output-high level and rising delay at ff and 125 C over the same samples. It took
# 32 minutes on SKY130 with JOBS=6 and 26 minutes on SG13G2 with JOBS=7, so CI
# leaves it out. JOBS sets signoff's cores (default: all it may use).
MC400_SAMPLES ?= 400
mc400: kits
	for kit in $(KITS); do \
	  $(TCLSH) bin/asaro-match mc400 --kit $$kit --samples $(MC400_SAMPLES) $(if $(JOBS),--jobs $(JOBS)) || exit 1; \
	done
