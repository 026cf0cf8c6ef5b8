#!/bin/sh
# ----------------------------------------------------------------------------
# setup.sh  Installs the packages that the benches and tests use
# ----------------------------------------------------------------------------
set -eu

missing=""
command -v tclsh >/dev/null 2>&1 || missing="$missing tcl"
command -v make  >/dev/null 2>&1 || missing="$missing make"
# the datasheet's curves only (make plots)
if [ "${1:-}" = "plots" ]; then
    command -v gnuplot >/dev/null 2>&1 || missing="$missing gnuplot-nox"
fi
if [ -n "$missing" ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: install$missing (needs root)" >&2
        exit 1
    fi
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q $missing
fi

# ngspice, Magic, Icarus, Yosys, OpenROAD, signoff and the IHP kit come with
# the machine image
for tool in ngspice magic iverilog vvp yosys openroad signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not installed" >&2; exit 1; }
done
if [ ! -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.tech/ngspice" ]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    exit 1
fi
if [ ! -f "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ]; then
    echo "setup: the kit has no Magic set-up" >&2
    exit 1
fi
