# Magic script: read a library's GDS once, take port order from its CDL (readspice), and save
# every cell as a .mag file in the current (build) folder.  Filled in by
# jaggedpin.netlist.layout: @GDS@ @CDL@.  Run as: magic -dnull -noconsole -rcfile
# <sky130A.magicrc> <this file>, cwd = the output folder (never the kit).
crashbackups stop
drc off
gds read {@GDS@}
set cells [cellname list allcells]
# readspice annotates only once a cell is loaded (measured: before any load it finds no label)
load [lindex $cells 0]
readspice {@CDL@}
foreach c $cells {
    if {$c ne "(UNNAMED)"} {
        load $c
        save $c
    }
}
quit -noprompt
