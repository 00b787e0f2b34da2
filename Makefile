# ------------------------------------------------------------------------------
# Makefile
# Build, test and sign-off targets for duiband
# ------------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3

LEAVES    := bias_tree ota_core mirror_div1 mirror_div2 mirror_div4 peak_hold
NETLISTS  := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

# ---------------------------------------------------------------- leaf netlists
# xschem comments out the top-level .subckt line, so it is restored here.
# HOME points into build/ because parallel xschem runs fail without ~/.xschem.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
