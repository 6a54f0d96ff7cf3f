#!/usr/bin/env bash
# Benchmark: wall time of a clean `make tables` against the sum of ngspice's
# own times in the sweep logs (the floor a perfect job pool approaches).
#   NPROC=N bash tests/bench-tables.sh   on N cores (default: all of them)
set -euo pipefail
cd "$(dirname "$0")/.."
nproc=${NPROC:-$(nproc)}
rm -rf tests/cases/gmid build/gmid
start=$(date +%s.%N)
make --no-print-directory tables NPROC="$nproc" >/dev/null
end=$(date +%s.%N)
tclsh <<TCL
lappend auto_path tame; package require tame
set el 0.0; set an 0.0; set n 0
# Each sweep runs in a folder of its own, build/gmid/CORNER_TEMP.
foreach log [glob build/gmid/*/sweep_*.log] {
    lassign [tame::ngspice::log_times \$log] e a
    set el [expr {\$el + \$e}]; set an [expr {\$an + \$a}]; incr n
}
set wall [expr {$end - $start}]
set cores $nproc
puts [format "make tables: %.1f s wall on %d cores; %d decks; ngspice elapsed sum %.1f s (analysis %.1f s); floor on %d cores %.1f s" \
    \$wall \$cores \$n \$el \$an \$cores [expr {\$el / \$cores}]]
TCL
