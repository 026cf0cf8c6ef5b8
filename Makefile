# ----------------------------------------------------------------------------
# Makefile  Kulon-gauge tests, benches and sign-off
# ----------------------------------------------------------------------------
CONFIG  := signoff/kulon.toml
BENCHES := bias ota comp phase tc loop states
CORNERS := tt ss_cold ff_hot

.PHONY: all setup check main signoff lock clean loop-fine $(BENCHES)

all: check

setup:
	sh scripts/setup.sh

# script tests
check: setup
	tclsh tests/run.tcl

# the whole loop on transistors at the typical corner
main: setup loop-tt

# one bench at one corner, e.g. make ota-ss_cold
define bench_rule
$(1)-$(2):
	signoff sim $(CONFIG) $(1) --corner $(2)
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call bench_rule,$(b),$(c)))))

$(BENCHES): %: %-tt

# main conversion at tt with reltol 1e-5: about 70 min on one core, too long
# for CI (doc/design_notes.rst 4.1)
loop-fine: setup
	KULON_RELTOL=1e-5 signoff sim $(CONFIG) loop --corner tt --out build/loop-fine

signoff:
	signoff run $(CONFIG)

# copy of the locked limits, from the shared tree beside the clone
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
