# Stages of actis that write a plan's build folder and reports

namespace eval ::actis::stages {
    namespace export netlists_of named_corners characterise liberty grid_study step_study check_tristate run
}

# Netlists of the plan, or the one requested
proc ::actis::stages::netlists_of {plan requested} {
    set names [dict keys [dict get $plan netlists]]
    if {$requested eq ""} {
        return $names
    }
    if {$requested ni $names} {
        error "plan [dict get $plan file]: no netlist '$requested'"
    }
    return [list $requested]
}

# Direct tables, pins, probes, steps and failures of one netlist
proc ::actis::stages::characterise {setup netlist jobs} {
    set plan [dict get $setup plan]
    set folder [file join [dict get $setup build] $netlist]
    set direct [file join $folder direct]
    file mkdir $direct

    set netlists [::actis::netlists $setup $netlist]
    set outcome [::actis::characterise::run $plan $netlist [dict create \
        facts [dict get $setup facts] model [dict get $setup model] netlists $netlists \
        version [::actis::pool::ngspice_version] jobs $jobs run_folder [file join build run] \
        progress_file [file join $direct progress.tsv]]]

    # Rows by corner
    set byCorner {}
    foreach row [dict get $outcome tables] {
        dict lappend byCorner [lindex $row 0] $row
    }
    set statesByCorner {}
    foreach row [dict get $outcome states] {
        dict lappend statesByCorner [lindex $row 0] $row
    }
    set centresByCorner {}
    foreach row [dict get $outcome centres] {
        dict lappend centresByCorner [lindex $row 0] $row
    }
    set pinsByCorner {}
    foreach row [dict get $outcome pins] {
        dict lappend pinsByCorner [lindex $row 0] $row
    }

    # Table files per corner
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] ne $netlist} {
            continue
        }
        set name [dict get $corner name]
        set rows [expr {[dict exists $byCorner $name] ? [dict get $byCorner $name] : {}}]
        set pinRows [expr {[dict exists $pinsByCorner $name] ? [dict get $pinsByCorner $name] : {}}]
        set results [file join $folder [::actis::results_folder $corner]]
        ::actis::tsv::write [file join $results $name.tsv] [::actis::liberty_write::table_columns] $rows
        ::actis::tsv::write [file join $results $name.pins.tsv] [::actis::liberty_write::pin_columns] $pinRows
        set stateRows [expr {[dict exists $statesByCorner $name] ? [dict get $statesByCorner $name] : {}}]
        ::actis::tsv::write [file join $results $name.states.tsv] [::actis::liberty_write::table_columns] $stateRows
        if {[dict get $corner role] eq "heldout"} {
            set centreRows [expr {[dict exists $centresByCorner $name] ? [dict get $centresByCorner $name] : {}}]
            ::actis::tsv::write [file join $results $name.centres.tsv] [::actis::liberty_write::table_columns] $centreRows
        }
    }

    # Probes, steps and failures
    ::actis::tsv::write [file join $direct probes.tsv] {corner cell pin related_pin sense state output_edge kept margin} \
        [dict get $outcome probes]
    ::actis::tsv::write [file join $direct steps.tsv] {corner cell divisor worst_change verdict} \
        [dict get $outcome steps]
    set failureRows {}
    dict for {point reason} [dict get $outcome failures] {
        lappend failureRows [list $point $reason]
    }
    ::actis::tsv::write [file join $direct failures.tsv] {point reason} $failureRows

    # Summary
    puts "actis characterise [dict get $plan name]/$netlist: [dict get $outcome transients] transients,\
        [format %.1f [dict get $outcome cpu]] s ngspice CPU time, peak ngspice memory\
        [format %.0f [expr {[dict get $outcome peak_kb] / 1024.0}]] MB"
    set perCell {}
    foreach cell [::actis::plan::cells_of $plan $netlist] {
        set count [expr {[dict exists $outcome cell_transients $cell] ? [dict get $outcome cell_transients $cell] : 0}]
        lappend perCell "[string map {sky130_fd_sc_hd__ {}} $cell] $count"
    }
    puts "actis characterise [dict get $plan name]/$netlist: transients per cell: [join $perCell {, }]"
    foreach row [::actis::three_state_floor $setup] {
        lassign $row cornerName cell pin kit extracted
        puts "actis characterise: $cell/$pin at $cornerName with the driver off, kit netlist [format %.5g $kit],\
            extracted netlist [format %.5g $extracted]"
    }
    if {[llength $::actis::cache::corrupt] > 0} {
        puts "actis characterise: [llength $::actis::cache::corrupt] corrupt cache entries were simulated again"
    }

    # Failed points
    if {[llength $failureRows] > 0} {
        foreach row $failureRows {
            puts stderr "failed point [lindex $row 0]: [lindex $row 1]"
        }
        error "[llength $failureRows] points failed; see [file join $direct failures.tsv]"
    }
}

# Midpoint grid study, at most three rounds
proc ::actis::stages::grid_study {setup netlist jobs planFile} {
    set rounds {}
    for {set round 1} {$round <= 3} {incr round} {
        set plan [dict get $setup plan]
        set netlists [::actis::netlists $setup $netlist]
        set outcome [::actis::characterise::run $plan $netlist [dict create \
            facts [dict get $setup facts] model [dict get $setup model] netlists $netlists \
            version [::actis::pool::ngspice_version] jobs $jobs run_folder [file join build run]]]
        if {[dict size [dict get $outcome failures]] > 0} {
            error "grid study: [dict size [dict get $outcome failures]] points of the direct tables failed: [join [dict keys [dict get $outcome failures]] {, }]"
        }
        set study [::actis::grid::study $outcome]
        lappend rounds [dict create grids [dict get $outcome grids] study $study transients [dict get $outcome transients]]
        puts "actis grid-study round $round: [dict get $study centres] centres, [dict get $study edges] edge midpoints, [llength [dict get $study misses]] intervals missed"
        if {[llength [dict get $study misses]] == 0 || $round == 3} {
            break
        }

        # Refined grids into the plan
        set note "actis grid-study -plan $planFile -netlist $netlist, round $round"
        ::actis::grid::write_plan $planFile [dict get $study refined] $note
        set setup [::actis::setup $planFile]
        if {[dict get $study refined] eq [dict get $outcome grids]} {
            break
        }
    }

    # Report
    set report [file join reports grid_study_[dict get $setup plan name]_$netlist.md]
    file mkdir reports
    set channel [open $report w]
    puts $channel [join [::actis::grid::report $rounds $planFile $netlist] \n]
    close $channel
    set last [dict get [lindex $rounds end] study]
    puts "actis grid-study: [llength $rounds] rounds, [llength [dict get $last misses]] intervals missed in the last; wrote $planFile and $report"
}

# Corners named by -corners, each a corner of one of the netlists run
proc ::actis::stages::named_corners {plan netlists names} {
    set known {}
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] in $netlists} {
            lappend known [dict get $corner name]
        }
    }
    foreach name $names {
        if {$name ni $known} {
            throw [list ACTIS CORNER $name] "plan [dict get $plan file]: $name is not a corner of netlist [join $netlists {, }]"
        }
    }
    return $names
}

# Direct, flat-derate and fitted libraries of one netlist, at every corner or at those named.
# The libraries of other corners are left as they are.
proc ::actis::stages::liberty {setup netlist {only {}}} {
    set plan [dict get $setup plan]
    set folder [file join [dict get $setup build] $netlist]
    set common [dict create plan $plan netlist $netlist facts [dict get $setup facts] areas [dict get $setup areas] \
        ngspice [::actis::pool::ngspice_version] model [dict get $plan model]]
    set training [::actis::fit::corners_of $plan $netlist training]
    set fitsByFolder {}
    set flat ""
    foreach corner [dict get $plan corners] {
        if {[dict get $corner netlist] ne $netlist} {
            continue
        }
        set name [dict get $corner name]
        if {[llength $only] > 0 && $name ni $only} {
            continue
        }
        set results [file join $folder [::actis::results_folder $corner]]

        # Direct library
        # Direct tables can only extrapolate in temperature, so supply reasons are dropped here.
        set extrapolation [::actis::plan::extrapolation $plan $netlist $corner]
        foreach reason $extrapolation {
            puts "actis liberty: $name is an extrapolation: $reason"
        }
        set temperatureOnly [lsearch -all -inline -glob $extrapolation temperature*]
        if {[dict get $corner role] ne "heldout" || [::actis::liberty_read::kit_ships [dict get $plan kit] $name]} {
            set output [::actis::liberty_write::direct [dict merge $common [dict create corner $corner extrapolation $temperatureOnly \
                tables_file [file join $results $name.tsv] pins_file [file join $results $name.pins.tsv] \
                states_file [file join $results $name.states.tsv] output [file join $folder lib $name.lib]]]]
            puts "actis liberty: wrote $output"
        }
        if {[dict get $corner role] ne "heldout"} {
            continue
        }

        # Flat-derate library
        if {$flat eq ""} {
            set flat [::actis::flat::coefficients $plan $netlist [file join $folder direct]]
        }
        set flatReasons [concat $extrapolation [::actis::flat::extrapolation $flat $corner]]
        set output [::actis::flat::write [dict merge $common [dict create corner $corner coefficients $flat extrapolation $flatReasons \
            direct_folder [file join $folder direct] output [file join $folder flat $name.lib]]]]
        puts "actis liberty: wrote $output"

        # Fitted library
        # Each fit folder is loaded once, because several held-out corners can share it.
        set fitFolder [::actis::fit::folder_at $plan $netlist $corner $folder]
        if {![dict exists $fitsByFolder $fitFolder]} {
            set loaded [::actis::fit::load_fit $fitFolder [::actis::plan::cells_of $plan $netlist] $training]
            set loadedRun [::actis::liberty_write::files_digest [concat [lmap cell [::actis::plan::cells_of $plan $netlist] {file join $fitFolder $cell.tsv}] \
                [list [file join $fitFolder residuals.tsv]]]]
            dict set fitsByFolder $fitFolder [list $loaded $loadedRun]
        }
        lassign [dict get $fitsByFolder $fitFolder] fits fitRun
        set fittedFile [file join $folder fitted $name.tsv]
        ::actis::tsv::write $fittedFile $::actis::validate::fittedColumns [::actis::fit::tables_at $fits $training $corner]
        set fittedRows [::actis::tsv::read $fittedFile $::actis::validate::fittedColumns $::actis::validate::fittedNumeric]

        # Groups that miss the validation runs
        set judged [::actis::validate::judge_corner $name $fittedRows \
            [::actis::validate::read_direct [file join $results $name.tsv] $name 0] \
            [::actis::validate::read_direct [file join $results $name.centres.tsv] $name 0.5]]
        set leftOut [::actis::validate::left_out_groups $judged]
        set kept [::actis::validate::kept_cells $judged [::actis::plan::cells_of $plan $netlist] [dict get $plan mapping_base] \
            [::actis::characterise::conditional_cells [dict get $setup facts] [::actis::plan::cells_of $plan $netlist]]]
        set output [::actis::liberty_write::fitted [dict merge $common [dict create corner $corner extrapolation $extrapolation \
            fitted_file $fittedFile left_out $leftOut kept_cells $kept choice [::actis::fit::choice_at $plan $netlist $corner] fit_run $fitRun \
            direct_file [file join $results $name.tsv] \
            pins [::actis::liberty_write::interpolated_pins [file join $folder direct] $training $corner] \
            output [file join $folder fitted $name.lib]]]]
        if {$output eq ""} {
            puts "actis liberty: no fitted library at $name, because [llength $leftOut] timing groups are left out\
                and with them [expr {[llength [dict get $plan mapping_base]] ? "a cell of the mapping base or " : ""}]every cell"
        } else {
            puts "actis liberty: wrote $output with [llength $kept] cells, [llength $leftOut] timing groups left out"
        }
    }
}

# Step divisors of every netlist into the plan
proc ::actis::stages::step_study {setup planFile jobs} {
    set plan [dict get $setup plan]
    set body [list "# actis step-study -plan $planFile"]
    set lines [list "# Step study, plan [dict get $plan name]" "" \
        "Generated by `actis step-study -plan $planFile` (lib/actis/stages.tcl, lib/actis/characterise.tcl). At every cell and corner the first state of each\
        group ran at the nine lattice positions and both edges at the divisor pairs 25 and 50, 50 and 100, and so on up to 400 and 800, and\
        the first pair at which halving the step moved no delay or slew by more than 0.5% or 0.2 ps gave the finer divisor.\
        \`actis characterise\` takes these divisors and checks each by halving at the centre of the grid."]
    foreach netlist [netlists_of $plan ""] {
        set outcome [::actis::characterise::step_study $plan $netlist [dict create \
            facts [dict get $setup facts] model [dict get $setup model] netlists [::actis::netlists $setup $netlist] \
            version [::actis::pool::ngspice_version] jobs $jobs run_folder [file join build run]]]
        if {[dict size [dict get $outcome failures]] > 0} {
            error "step study: [dict size [dict get $outcome failures]] points or corners failed on netlist $netlist: [join [dict keys [dict get $outcome failures]] {, }]"
        }
        dict for {cell byCorner} [dict get $outcome divisors] {
            lappend body "steps $netlist $cell {$byCorner}"
        }
        lappend lines "" "## $netlist netlist" "" "[dict get $outcome transients] transients, [format %.0f [dict get $outcome cpu]] s of ngspice CPU time." \
            "" "| Corner | Cell | Divisor | Largest change | Verdict |" "|---|---|---|---|---|"
        foreach row [dict get $outcome rows] {
            lassign $row corner cell divisor worst verdict
            lappend lines "| $corner | [string map {sky130_fd_sc_hd__ {}} $cell] | $divisor | [expr {$worst eq "" ? "-" : [format %.2f%% [expr {100 * $worst}]]}] | $verdict |"
        }
    }

    # Plan block and report
    ::actis::plan::write_block $planFile "# Step divisors, written by actis step-study" "# End of step divisors" $body
    set report [file join reports step_study_[dict get $plan name].md]
    file mkdir reports
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts "actis step-study: wrote $planFile and $report"
}

# Three-state check of every netlist
# Every netlist is checked before any problem is raised, so one failing netlist hides no other.
proc ::actis::stages::check_tristate {setup requested jobs} {
    set problems {}
    set plan [dict get $setup plan]
    foreach netlist [::actis::tristate_check::netlists $plan [netlists_of $plan $requested]] {
        if {[catch {::actis::tristate_check::run $setup $netlist $jobs} message]} {
            lappend problems $message
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
}

# Every stage of every netlist
proc ::actis::stages::run {setup jobs {pending signoff/pending}} {
    set plan [dict get $setup plan]
    foreach netlist [netlists_of $plan ""] {
        set trainingCorners [llength [::actis::fit::corners_of $plan $netlist training]]
        if {$netlist eq "extracted"} {
            ::actis::extract_report $setup $jobs
        }
        characterise $setup $netlist $jobs
        if {$trainingCorners > 0} {
            ::actis::fit::run $setup $netlist $jobs
        }
        liberty $setup $netlist
        if {$::actis::tristate_check::cell in [::actis::plan::cells_of $plan $netlist]} {
            ::actis::tristate_check::run $setup $netlist $jobs
        }
        if {$trainingCorners > 0} {
            ::actis::checks::trend $setup $netlist $pending
            ::actis::checks::crossover $setup $netlist $jobs $pending
        }
        if {[llength [::actis::fit::corners_of $plan $netlist heldout]] > 0} {
            ::actis::validate::run $setup $netlist $pending
        }
    }
}
