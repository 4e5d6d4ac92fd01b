#!/bin/sh
# Installs what ACTIS uses and checks the tools that the machine image provides
set -eu

need=""
command -v tclsh >/dev/null 2>&1 || need="$need tcl8.6"
echo 'package require sha256; package require cmdline; package require tcltest' | tclsh >/dev/null 2>&1 || need="$need tcllib"
[ -x /usr/bin/time ] || need="$need time"
command -v gnuplot >/dev/null 2>&1 || need="$need gnuplot-nox"
if [ -n "$need" ]; then
    if [ "$(id -u)" = 0 ]; then
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $need
    else
        echo "setup: missing Debian packages:$need (run as root to install them)" >&2
        exit 1
    fi
fi

# The image's own tools; Debian's ngspice is not version 45, so it is not installed in its place
fail=0
for tool in ngspice yosys sta signoff; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        fail=1
    fi
done
if command -v ngspice >/dev/null 2>&1 && ! ngspice --version 2>&1 | grep -q 'ngspice-45'; then
    echo "setup: ngspice is not version 45: $(ngspice --version 2>&1 | grep -m1 ngspice)" >&2
    fail=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd" ]; then
    echo "setup: PDK_ROOT does not hold ${PDK:-sky130A} with sky130_fd_sc_hd" >&2
    fail=1
fi
exit $fail
