# ----------------------------------------------------------------------------
# Makefile  Kulon-gauge tests, benches and sign-off
# ----------------------------------------------------------------------------
CONFIG  := signoff/kulon.toml
BENCHES := bias ota comp phase tc loop states
CORNERS := tt ss_cold ff_hot

.PHONY: all setup check main signoff lock clean $(BENCHES)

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

signoff:
	signoff run $(CONFIG)

# copy of the locked limits, from the shared tree beside the clone
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
