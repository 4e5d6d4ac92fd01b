# Magic re-extraction of @CELL@ for ACTIS

set cell {@CELL@}
set magFile {@MAG_FILE@}
set work {@WORK@}
set netlist {@NETLIST@}

# Magic reports most failures as messages, not Tcl errors, so the caller also
# scans the log. A Tcl error here exits with status 1 to make the failure plain.
if {[catch {
    cd $work

    # Layout
    addpath [file dirname $magFile]
    load [file rootname $magFile]
    if {[cellname list self] ne $cell} {
        error "loaded [cellname list self], not $cell"
    }
    select top cell

    # Junctions and coupling capacitance, no resistance
    extract path $work
    extract do capacitance
    extract do coupling
    extract do adjust
    extract no resistance
    extract no length
    extract all
    if {![file exists [file join $work $cell.ext]]} {
        error "no $cell.ext was written"
    }

    # Flat subcircuit in the model library's micron units
    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice extresist off
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice global off
    ext2spice -o $netlist
    if {![file exists $netlist]} {
        error "ext2spice wrote no $netlist"
    }
} message]} {
    puts stderr "actis-extract failed: $message"
    exit 1
}
quit -noprompt
