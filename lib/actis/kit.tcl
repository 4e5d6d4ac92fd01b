# Paths into the installed PDK

namespace eval ::actis::kit {
    namespace export root model_file spice_file lef_file nominal_corner relative model_files model_digest link
    # Decks name the kit root by this link in their run folder, so that a host that mounts the
    # kit elsewhere still hits the cache
    variable link actis_kit
    variable digests {}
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

proc ::actis::kit::Reach {file section reachedName} {
    upvar 1 $reachedName reached
    if {![file readable $file]} {
        error "device models: no file at $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file dirname $file]
    set inside [expr {$section eq ""}]
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set words [regexp -all -inline {\S+} [string map {\" " "} $line]]
        set directive [string tolower [lindex $words 0]]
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
        if {!$inside} {
            continue
        }
        set target ""
        set targetSection ""
        if {$directive in {.include .inc} && [llength $words] >= 2} {
            set target [lindex $words 1]
        } elseif {$directive eq ".lib" && [llength $words] >= 3} {
            lassign [lrange $words 1 2] target targetSection
        } else {
            continue
        }
        set path [Lexical [file join $folder $target]]
        if {![file readable $path]} {
            error "device models: $file line $lineNumber reaches $target, which is not there"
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
