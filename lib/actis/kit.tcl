# Paths into the installed PDK

namespace eval ::actis::kit {
    namespace export root model_file spice_file lef_file nominal_corner relative model_files model_digest link section
    # Decks name the kit root by this link in their run folder, so that a host that mounts the
    # kit elsewhere still hits the cache
    variable link actis_kit
    variable digests {}
    variable sections {}
}

proc ::actis::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    set path [file join $::env(PDK_ROOT) $pdk]
    if {![file isdirectory $path]} {
        error "PDK $pdk: no folder $path"
    }
    return $path
}

proc ::actis::kit::Existing {what path} {
    if {![file readable $path]} {
        error "$what: no file at $path"
    }
    return $path
}

proc ::actis::kit::model_file {relative} {
    return [Existing "device models" [file join [root] $relative]]
}

proc ::actis::kit::spice_file {kit} {
    return [Existing "kit $kit" [file join [root] libs.ref $kit spice $kit.spice]]
}

proc ::actis::kit::lef_file {kit} {
    return [Existing "kit $kit" [file join [root] libs.ref $kit lef $kit.lef]]
}

# The kit's nominal corner of each process, whose Liberty header the plan follows
proc ::actis::kit::nominal_corner {process} {
    set corners {tt tt_025C_1v80}
    if {![dict exists $corners $process]} {
        error "process $process has no nominal corner yet"
    }
    return [dict get $corners $process]
}

# Path below the kit root
proc ::actis::kit::relative {path} {
    set rootParts [file split [Lexical [root]]]
    set parts [file split [Lexical $path]]
    if {[lrange $parts 0 [llength $rootParts]-1] ne $rootParts || [llength $parts] == [llength $rootParts]} {
        error "$path is not below the kit root [root]"
    }
    return [file join {*}[lrange $parts [llength $rootParts] end]]
}

# Model path as the decks name it, by the link to the kit root
proc ::actis::kit::link {path} {
    variable link
    return [file join $link [relative $path]]
}

# Absolute path with . and .. taken away by name. file normalize would follow links, and a kit
# mounted through a link must keep its own root.
proc ::actis::kit::Lexical {path} {
    if {[file pathtype $path] ne "absolute"} {
        set path [file join [pwd] $path]
    }
    set parts {}
    foreach part [file split $path] {
        switch -- $part {
            . {}
            .. {
                if {[llength $parts] > 1} {
                    set parts [lrange $parts 0 end-1]
                }
            }
            default { lappend parts $part }
        }
    }
    return [file join {*}$parts]
}

# Every file that a .lib of one section reaches, through .include and .lib, in the order
# first reached. A missing file is an error that names the line that reaches it.
proc ::actis::kit::model_files {file section} {
    set reached [list [Lexical $file]]
    Reach $file $section reached
    return $reached
}

# Lines of a model file
proc ::actis::kit::Lines {file} {
    if {![file readable $file]} {
        error "device models: no file at $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Directive of a model line, and for .include and .lib the file it names, in full, and its
# section: {directive words path section}. A named file that is not there is an error.
proc ::actis::kit::Line {file lineNumber line} {
    set words [regexp -all -inline {\S+} [string map {\" " "} $line]]
    set directive [string tolower [lindex $words 0]]
    set target ""
    set targetSection ""
    if {$directive in {.include .inc} && [llength $words] >= 2} {
        set target [lindex $words 1]
    } elseif {$directive eq ".lib" && [llength $words] >= 3} {
        lassign [lrange $words 1 2] target targetSection
    }
    set path ""
    if {$target ne ""} {
        set path [Lexical [file join [file dirname $file] $target]]
        if {![file readable $path]} {
            error "device models: $file line $lineNumber reaches $target, which is not there"
        }
    }
    return [list $directive $words $path $targetSection]
}

proc ::actis::kit::Reach {file section reachedName} {
    upvar 1 $reachedName reached
    set lines [Lines $file]
    set inside [expr {$section eq ""}]
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        lassign [Line $file $lineNumber $line] directive words path targetSection
        if {$section ne ""} {
            if {$directive eq ".lib" && [llength $words] == 2} {
                set inside [string equal -nocase [lindex $words 1] $section]
                continue
            }
            if {$directive eq ".endl"} {
                set inside 0
                continue
            }
        }
        if {!$inside || $path eq ""} {
            continue
        }
        if {$targetSection eq "" && $path in $reached} {
            continue
        }
        if {$path ni $reached} {
            lappend reached $path
        }
        Reach $path $targetSection reached
    }
}

# SHA-256 over the text of every model file that a section reaches, each named below the
# kit root, so that a reinstalled kit whose files changed misses and a kit at another root hits.
# It is worked out once a process.
proc ::actis::kit::model_digest {file section} {
    variable digests
    set key [list [Lexical $file] $section]
    if {[dict exists $digests $key]} {
        return [dict get $digests $key]
    }
    set files [model_files $file $section]
    set texts {}
    foreach path $files {
        set channel [open $path r]
        fconfigure $channel -translation binary
        lappend texts [read $channel]
        close $channel
    }
    set lines {}
    foreach path $files digest [::actis::cache::digests $texts] {
        lappend lines "[relative $path] $digest"
    }
    set digest [lindex [::actis::cache::digests [list [join $lines \n]]] 0]
    dict set digests $key $digest
    return $digest
}

# Lines of one section of a model file, which a deck holds in place of .lib FILE SECTION. Given
# sky130.lib.spice and tt, ngspice 45 took 3.2 s of CPU a run to load it by .lib, and 0.24 s to
# load the section's own lines, with the same measured values. The path of each .include and
# .lib line is named by the link to the kit root (naming link) or in full (naming absolute).
proc ::actis::kit::section {file section {naming link}} {
    variable sections
    set key [list [Lexical $file] $section $naming]
    if {[dict exists $sections $key]} {
        return [dict get $sections $key]
    }
    if {$naming ni {link absolute}} {
        error "device models: naming '$naming' is neither link nor absolute"
    }
    set lines [Lines $file]

    # Lines of the section
    set kept {}
    set start 0
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {$start == 0} {
            set words [regexp -all -inline {\S+} $line]
            set directive [string tolower [lindex $words 0]]
            if {$directive eq ".lib" && [llength $words] == 2 && [string equal -nocase [lindex $words 1] $section]} {
                set start $lineNumber
            }
            continue
        }
        lassign [Line $file $lineNumber $line] directive words path targetSection
        if {$directive eq ".endl"} {
            set text [join $kept \n]
            dict set sections $key $text
            return $text
        }
        if {$directive eq ".lib" && $path eq ""} {
            error "device models: $file line $lineNumber opens section [lindex $words 1] inside section $section"
        }

        # Paths from the kit root
        if {$path ne ""} {
            set name [expr {$naming eq "link" ? [link $path] : $path}]
            set line [expr {$directive eq ".lib" ? ".lib \"$name\" $targetSection" : ".include \"$name\""}]
        }
        lappend kept $line
    }
    if {$start == 0} {
        error "device models: $file has no section $section"
    }
    error "device models: $file line $start opens section $section, which no .endl closes"
}
