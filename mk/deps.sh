#!/usr/bin/env bash
# mk/deps.sh -- `make deps`: every external program that the Makefile's
# targets, tame/, cells/, the tests and .ci/run call, and the kit.
#   bash mk/deps.sh        (PDK_ROOT from the environment; the Makefile
#                          exports it with its default)
# What is missing and packaged in Debian under the name the code calls is
# installed with apt-get, after `apt-get update` (a fresh machine has stale
# lists or none).  Whatever is still missing is named on ONE line on stderr
# and the exit code is 1; nothing is printed when all is present.
# No Tcl package outside Tcl itself is used (tcltest ships with tcl8.6), so
# nothing like tcllib is installed.
set -uo pipefail
cd "$(dirname "$0")/.."

# command  Debian package that installs it under that name (- : none does;
# these come with the machine, see /usr/local/bin)
tools=(
    bash    bash        # make's SHELL, .ci/run, tests/bench-tables.sh
    make    make        # the README's two commands
    tclsh   tcl         # bin/tame, cells/*.tcl, the tests
    nproc   coreutils   # Makefile, tame/ngspice.tcl: how many jobs
    env     coreutils   # tests/signoff.test, tests/env.test, .ci/run
    mktemp  coreutils   # .ci/run
    awk     mawk        # .ci/run: the count
    ngspice ngspice     # tables, benches, Monte Carlo, re-simulation
    magic   -           # cells, tiling, extraction, Magic DRC
    netgen  -           # LVS (Debian's netgen-lvs installs `netgen-lvs`)
    klayout -           # KLayout DRC (sky130A_mr deck)
    xschem  xschem      # views: the symbol is netlisted to check it
    openvaf -           # views: the Verilog-A model is compiled
)

# The missing ones, one "command package" pair a line.
missing() {
    local i
    for ((i = 0; i < ${#tools[@]}; i += 2)); do
        command -v "${tools[i]}" >/dev/null 2>&1 || echo "${tools[i]} ${tools[i+1]}"
    done
    # tcltest: the test harness (tests/all.tcl); libtcl8.6, pulled in by tcl
    if command -v tclsh >/dev/null 2>&1 \
        && ! echo 'package require tcltest' | tclsh >/dev/null 2>&1; then
        echo "tcltest tcl"
    fi
}

apt_log=build/deps-apt.log
pkgs=$(missing | awk '$2 != "-" {print $2}' | sort -u | tr '\n' ' ')
apt_failed=
if [ -n "$pkgs" ]; then
    sudo=
    [ "$(id -u)" = 0 ] || sudo=sudo
    mkdir -p build
    echo "deps: installing from Debian: $pkgs(log: $apt_log)"
    # shellcheck disable=SC2086  # one word per package
    { $sudo apt-get update && DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y $pkgs; } \
        >"$apt_log" 2>&1 </dev/null || apt_failed=" (apt-get failed: see $apt_log)"
fi

# Still missing after the install: name each, with why apt did not help.
what=
while read -r cmd pkg; do
    [ "$pkg" = - ] && cmd="$cmd (not packaged in Debian)"
    what="${what:+$what, }$cmd"
done < <(missing)
[ -n "$what" ] && what="$what$apt_failed"

# The kit: the model library as the tool finds it (tame/pdk.tcl holds the path).
if command -v tclsh >/dev/null 2>&1; then
    if ! kit=$(tclsh bin/tame info lib 2>&1 >/dev/null); then
        what="${what:+$what; }the kit: ${kit#tame info: }"
    fi
fi

if [ -n "$what" ]; then
    echo "make deps: missing: $what" >&2
    exit 1
fi
