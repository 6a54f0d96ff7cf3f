# tame unmet, tame release: the list of figures not yet met and the IP
# bundle it holds back (tame/unmet.tcl, tame/release.tcl).

cli::command unmet "tame unmet ?-file FILE?" \
"Print the list of figures not yet met (default specs/unmet.tcl): per row the
table row or view, block, where (corner/temp, corner, mc, or - for the whole
row), measured, the limit in force, the issue that mends it, the brief's
figure, and why. CI prints it on every run; tame release refuses while it
holds a row. A malformed row, or one whose limit or brief differs from the
table's, is an error naming the file and line." {
    set o [cli::options unmet $argv [dict create -file {}]]
    puts -nonewline [tame::unmet::text [dict get $o -file]]
}

cli::command release "tame release ?-o DIR? ?-unmet FILE?" \
"Build the IP bundle (default build/release/): per block (ref_amp, supply_amp,
well_buf, compensator) its netlist, GDS, LEF, symbol, Verilog-A model,
datasheet and sign-off report, and an index. Refuses with one line naming the
rows, and writes nothing, while the list of figures not yet met
(specs/unmet.tcl) holds any row or a view is missing." {
    set o [cli::options release $argv [dict create -o [tame::path build release] -unmet {}]]
    tame::release::build [dict get $o -o] -unmet [dict get $o -unmet]
    puts "tame release: [dict get $o -o]"
}
