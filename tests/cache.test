# Cache keys that survive a move of the checkout or the kit, and runs that resume from them

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require actis

set scratch [file join [temporaryDirectory] actis-cache-[pid]]
file delete -force $scratch
file mkdir $scratch
set kitRoot [::actis::kit::root]
set cell sky130_fd_sc_hd__inv_1

# A checkout of its own: the command, the package and the templates, with build/cache linked
# to a cache folder that several checkouts share
proc checkout {name cache} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir [file join $folder build]
    foreach part {bin lib templates} {
        file copy [file join $root $part] [file join $folder $part]
    }
    file mkdir $cache
    file link -symbolic [file join $folder build cache] $cache
    return $folder
}

proc characterise {folder plan} {
    set output [exec sh -c {cd "$1" && exec tclsh bin/actis characterise -plan "$2" -netlist kit -jobs 2} sh $folder $plan 2>@1]
    if {![regexp -line {^actis characterise \S+/kit: (\d+) transients,} $output -> transients]} {
        error "no transient count in:\n$output"
    }
    return $transients
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# U4: the small example in two checkouts that share one cache

test two-checkouts {the second checkout runs the example with no transient, and writes the same tables} -body {
    set shared [file join $scratch shared-cache]
    set first [checkout first $shared]
    set second [checkout second $shared]
    set plan [file join $root tests cases plans inv_3x3_two.tcl]
    set ::bothCount [characterise $first $plan]
    set secondCount [characterise $second $plan]
    set again [characterise $second $plan]
    set same 1
    foreach name {tt_025C_1v80.tsv tt_100C_1v80.tsv tt_025C_1v80.pins.tsv} {
        if {[slurp [file join $first build inv_3x3_two kit direct $name]] ne [slurp [file join $second build inv_3x3_two kit direct $name]]} {
            set same 0
        }
    }
    set records 0
    foreach entry [glob -nocomplain -directory $shared */*.txt] {
        incr records [string match "window_short 1\n*" [slurp $entry]]
    }

    # Windows that were too short on the first run are recorded, so the second runs none of them
    list [expr {$records > 0}] [expr {$::bothCount > 0}] $secondCount $again $same
} -result {1 1 0 0 1}

# T3: a point is keyed on the preamble and its own block, so an added corner runs alone. The
# two corners cost as much on an empty cache as each alone.

test added-corner {a plan with one more corner simulates that corner's points and nothing else} -body {
    set third [checkout third [file join $scratch cache-third]]
    set warmCount [characterise $third [file join $root tests cases plans inv_3x3_warm.tcl]]
    set addedCount [characterise $third [file join $root tests cases plans inv_3x3_two.tcl]]
    list [expr {$warmCount > 0 && $addedCount > 0}] [expr {$warmCount + $addedCount == $::bothCount}] \
        [expr {[slurp [file join $third build inv_3x3_warm kit direct tt_025C_1v80.tsv]] eq [slurp [file join $third build inv_3x3_two kit direct tt_025C_1v80.tsv]]}]
} -result {1 1 1}

# T2: the key holds the text of every model file, named below the kit root

set setup [::actis::setup [file join $root tests cases plans inv_3x3_warm.tcl]]
set netlists [dict create $cell [::actis::characterise::kit_netlist \
    [::actis::kit::spice_file sky130_fd_sc_hd] $cell [file join $scratch netlist]]]

proc warmContext {} {
    global setup netlists scratch
    return [::actis::characterise::context [dict get $setup plan] kit [dict create \
        facts [dict get $setup facts] model [::actis::kit::model_file libs.tech/combined/sky130.lib.spice] \
        netlists $netlists version [::actis::pool::ngspice_version] jobs 1 run_folder [file join $scratch run]]]
}

# Runs the centre rise point of the one arc under the kit at PDK_ROOT, and counts transients
proc centreUnder {pdkRoot} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $pdkRoot
    try {
        set context [warmContext]
        set arcId [lindex [dict get $context arc_ids] 0]
        set ::actis::points::simulated 0
        set point [::actis::points::point $context $arcId [dict get $context corner_facts tt_025C_1v80] 1 1 rise 200e-12 100 0]
        set outcome [::actis::points::run $context [list $point]]
        return [list $::actis::points::simulated [dict size [dict get $outcome failures]] [dict get $context models]]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# A kit at another root, made of links to this one's folders
proc linkedKit {name} {
    global scratch kitRoot
    set pdk [file join $scratch $name sky130A]
    file mkdir $pdk
    foreach part {libs.tech libs.ref} {
        file link -symbolic [file join $pdk $part] [file join $kitRoot $part]
    }
    return [file dirname $pdk]
}

# A kit whose combined models are a copy, one file of which the test changes
proc copiedKit {name} {
    global scratch kitRoot
    set pdk [file join $scratch $name sky130A]
    file mkdir [file join $pdk libs.tech]
    file link -symbolic [file join $pdk libs.ref] [file join $kitRoot libs.ref]
    file copy [file join $kitRoot libs.tech combined] [file join $pdk libs.tech combined]
    return [file dirname $pdk]
}

test model-files {the tt section reaches the files that its includes name, below the kit root} -body {
    set files [::actis::kit::model_files [::actis::kit::model_file libs.tech/combined/sky130.lib.spice] tt]
    list [::actis::kit::relative [lindex $files 0]] \
        [expr {[file join $kitRoot libs.tech combined corners tt.spice] in $files}] \
        [expr {[file join $kitRoot libs.tech combined corners ss.spice] in $files}] \
        [expr {[file join $kitRoot libs.ref sky130_fd_pr spice sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice] in $files}] \
        [expr {[llength $files] == [llength [lsort -unique $files]]}]
} -result {libs.tech/combined/sky130.lib.spice 1 0 1 1}

test kit-elsewhere {a kit at another root hits, a changed model file misses} -setup {
    set ::actis::cache::root [file join $scratch cache-kit]
} -body {
    set here [centreUnder [file dirname $kitRoot]]
    set elsewhere [centreUnder [linkedKit linked]]
    set changed [copiedKit changed]
    set channel [open [file join $changed sky130A libs.tech combined corners tt.spice] a]
    puts $channel "* one more line"
    close $channel
    set afterChange [centreUnder $changed]
    list [lrange $here 0 1] [lrange $elsewhere 0 1] [lrange $afterChange 0 1] \
        [expr {[lindex $here 2] eq [lindex $elsewhere 2]}] [expr {[lindex $here 2] eq [lindex $afterChange 2]}]
} -result {{1 0} {0 0} {1 0} 1 0}

test model-missing {a model file that an include names and the kit lacks is an error naming the line} -body {
    set broken [copiedKit broken]
    file delete [file join $broken sky130A libs.tech combined corners tt legacy.spice]
    ::actis::kit::model_files [file join $broken sky130A libs.tech combined sky130.lib.spice] tt
} -returnCodes error -match glob -result {device models: */corners/tt.spice line 7 reaches tt/legacy.spice, which is not there}

test model-section-unknown {a section that the model file lacks reaches the file alone} -body {
    llength [::actis::kit::model_files [::actis::kit::model_file libs.tech/combined/sky130.lib.spice] nokit]
} -result 1

# Sections of a model file written into the deck

test section-tt {the tt section's own lines, each include named by the link to the kit root or in full, and no .lib} -body {
    set file [::actis::kit::model_file libs.tech/combined/sky130.lib.spice]
    set linked [split [::actis::kit::section $file tt] \n]
    set full [split [::actis::kit::section $file tt absolute] \n]
    set includes [lsearch -all -inline -regexp $linked {^\.include }]
    list [lindex $linked 0] [llength $includes] \
        [llength [lsearch -all -inline -regexp $includes {^\.include "actis_kit/libs.tech/combined/[a-z_/]+\.spice"$}]] \
        [llength [lsearch -all -inline -regexp $linked {^\.lib}]] \
        [expr {[lsearch -inline -regexp $full {models_fet}] eq ".include \"[file join $kitRoot libs.tech combined continuous models_fet.spice]\""}]
} -result {{.param MC_MM_SWITCH=0} 13 13 0 1}

test section-missing {a section that the model file lacks is an error naming the file} -body {
    ::actis::kit::section [::actis::kit::model_file libs.tech/combined/sky130.lib.spice] nokit
} -returnCodes error -match glob -result {device models: */libs.tech/combined/sky130.lib.spice has no section nokit}

test section-unclosed {a section that no .endl closes is an error naming the line that opens it} -body {
    set broken [copiedKit unclosed]
    set file [file join $broken sky130A libs.tech combined sky130.lib.spice]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [join [lrange [split $text \n] 0 71] \n]
    close $channel
    ::actis::kit::section $file tt absolute
} -returnCodes error -match glob -result {device models: */sky130.lib.spice line 49 opens section tt, which no .endl closes}

test section-nested {a section opened inside another is an error naming the line} -body {
    set broken [copiedKit nested]
    set file [file join $broken sky130A libs.tech combined sky130.lib.spice]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [string map {".endl tt\n" ""} $text]
    close $channel
    ::actis::kit::section $file tt absolute
} -returnCodes error -match glob -result {device models: */sky130.lib.spice line 75 opens section sf inside section tt}

test section-include-missing {an include of the section that the kit lacks is an error naming the line} -body {
    set broken [copiedKit noinclude]
    file delete [file join $broken sky130A libs.tech combined continuous models_bjt.spice]
    ::actis::kit::section [file join $broken sky130A libs.tech combined sky130.lib.spice] tt absolute
} -returnCodes error -match glob -result {device models: */sky130.lib.spice line 63 reaches continuous/models_bjt.spice, which is not there}

test section-naming-garbled {a naming other than link or absolute is an error} -body {
    ::actis::kit::section [::actis::kit::model_file libs.tech/combined/sky130.lib.spice] tt relative
} -returnCodes error -result {device models: naming 'relative' is neither link nor absolute}

# A second simulation: the same inv_1 deck loading the models by .lib and by the section's lines
test section-same-values {an inv_1 transient measures the same delays and charges with .lib tt and with the tt section's lines} -body {
    set model [::actis::kit::model_file libs.tech/combined/sky130.lib.spice]
    set channel [open [file join $root tests cases decks inv_1_second.sp] r]
    set template [read $channel]
    close $channel
    set text [string map [list @MODEL@ $model @NETLIST@ [dict get $netlists $cell file] \
        @VDD@ 1.4 @MID@ 0.7 @TEMP@ -40 @HALF@ 3n] $template]
    set measures {}
    foreach form {lib section} {
        if {$form eq "section"} {
            set text [string map [list ".lib \"$model\" tt" [::actis::kit::section $model tt absolute]] $text]
        }
        set deck [file join $scratch section_$form.sp]
        set channel [open $deck w]
        puts $channel $text
        close $channel
        set output [exec ngspice -b $deck 2>@1]
        set values {}
        foreach name {fall_delay rise_delay rise_charge fall_charge} {
            if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
                error "$form deck: no $name in\n$output"
            }
            lappend values $value
        }
        lappend measures $values
    }
    list [expr {[lindex $measures 0] eq [lindex $measures 1]}] [llength [lindex $measures 0]] \
        [expr {[lindex $measures 0 0] > 1e-12 && [lindex $measures 0 1] > 1e-12}]
} -result {1 4 1}

test deck-names-kit-link {the deck names the kit root by its link and the checkout's netlist path is not hashed} -body {
    set context [warmContext]
    set arcId [lindex [dict get $context arc_ids] 0]
    set header [dict get $context headers $arcId]
    set keyed [::actis::deck::key_header $header [dict get $netlists $cell file]]
    list [regexp -line {^\.include "actis_kit/libs.tech/combined/continuous/models_fet.spice"$} $header] \
        [regexp -line {^\.lib } $header] [string first [::actis::kit::root] $header] \
        [string first [dict get $netlists $cell file] $header] [string first $scratch $keyed] \
        [regexp -line {^\.include "actis_netlist.spice"$} $keyed]
} -match glob -result {1 0 -1 [0-9]* -1 1}

# The cost of a point is kept with its values, so a cached run still knows what each corner costs

test corner-cost {a cached run gives the same transients by corner as the run that simulated them} -setup {
    set ::actis::cache::root [file join $scratch cache-cost]
} -body {
    set planSetup [::actis::setup [file join $root tests cases plans inv_3x3_warm.tcl]]
    set options [dict create facts [dict get $planSetup facts] model [dict get $planSetup model] netlists $netlists \
        version [::actis::pool::ngspice_version] jobs 2 run_folder [file join $scratch run]]
    set first [::actis::characterise::run [dict get $planSetup plan] kit $options]
    set second [::actis::characterise::run [dict get $planSetup plan] kit $options]
    set total 0
    dict for {key count} [dict get $first corner_cost] {
        incr total $count
    }
    list [expr {$total == [dict get $first transients]}] [dict get $second transients] \
        [expr {[dict get $second corner_cost] eq [dict get $first corner_cost]}]
} -result {1 0 1}

# Short windows: a record stands for no value

test short-record {a short-window record reads back as such and holds no value} -setup {
    set ::actis::cache::root [file join $scratch cache-records]
} -body {
    set key [string repeat 5e 32]
    ::actis::cache::store_short $key
    ::actis::cache::lookup $key
} -result {window_short 1}

test short-record-with-values {a short-window record that also holds values is corrupt} -setup {
    set ::actis::cache::root [file join $scratch cache-records]
} -body {
    set key [string repeat 6f 32]
    ::actis::cache::store $key {window_short 1 delay 1e-11}
    list [::actis::cache::lookup $key] [file exists [::actis::cache::path $key]]
} -match glob -errorOutput {*a short-window record with values*} -result {{} 0}

file delete -force $scratch
cleanupTests
