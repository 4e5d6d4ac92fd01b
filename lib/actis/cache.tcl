# Per-point result cache under build/cache, keyed by SHA-256

package require sha256

namespace eval ::actis::cache {
    namespace export lookup store store_short path digests
    variable root build/cache
    variable corrupt {}
}

proc ::actis::cache::path {key} {
    variable root
    if {![regexp {^[0-9a-f]{64}$} $key]} {
        error "cache key '$key' is not a SHA-256 digest"
    }
    return [file join $root [string range $key 0 1] $key.txt]
}

# Entry text: a line per key, then the digest of those lines
proc ::actis::cache::Encode {values} {
    set lines {}
    foreach key [lsort [dict keys $values]] {
        lappend lines "$key [dict get $values $key]"
    }
    set body [join $lines \n]
    return "$body\nsha256 [sha2::sha256 -hex -- $body]\n"
}

# SHA-256 of many texts at once. tcllib's sha256 takes about 4 ms for a point's
# deck text in plain Tcl, which came to minutes over a plan, so the texts are
# written to files and hashed by coreutils' sha256sum in chunks.
proc ::actis::cache::digests {texts} {
    variable root
    if {[llength $texts] == 0} {
        return {}
    }
    if {[auto_execok sha256sum] eq ""} {
        error "cache: sha256sum is not on PATH"
    }
    set folder [file join $root hashing-[pid]]
    file delete -force $folder
    file mkdir $folder
    set names {}
    set index 0
    foreach text $texts {
        set name [format %07d $index]
        incr index
        set channel [open [file join $folder $name] w]
        fconfigure $channel -translation binary
        puts -nonewline $channel [encoding convertto utf-8 $text]
        close $channel
        lappend names $name
    }
    set byName {}
    for {set first 0} {$first < [llength $names]} {incr first 1000} {
        set chunk [lrange $names $first [expr {$first + 999}]]
        if {[catch {exec sha256sum -- {*}[lmap name $chunk {file join $folder $name}]} output]} {
            file delete -force $folder
            error "cache: sha256sum failed: $output"
        }
        foreach line [split $output \n] {
            if {![regexp {^([0-9a-f]{64})  (.*)$} $line -> digest path]} {
                file delete -force $folder
                error "cache: unparsed sha256sum line '$line'"
            }
            dict set byName [file tail $path] $digest
        }
    }
    file delete -force $folder
    set result {}
    foreach name $names {
        if {![dict exists $byName $name]} {
            error "cache: sha256sum gave no digest for text $name"
        }
        lappend result [dict get $byName $name]
    }
    return $result
}

proc ::actis::cache::store {key values} {
    dict for {name value} $values {
        if {![::actis::tsv::is_number $value]} {
            error "cache: $name = '$value' is not a number, so point $key is not stored"
        }
    }
    set target [path $key]
    file mkdir [file dirname $target]
    set temporary $target.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel [Encode $values]
    close $channel
    file rename -force $temporary $target
}

# A window that was too short is recorded as such, so that a rerun goes straight to the
# longer window. The record holds no value and never stands for one.
proc ::actis::cache::store_short {key} {
    store $key {window_short 1}
}

# Returns {} on a miss, {window_short 1} for a window that was too short, and the values
# otherwise; a corrupt entry is reported, removed and counted as a miss
proc ::actis::cache::lookup {key} {
    variable corrupt
    set target [path $key]
    if {![file exists $target]} {
        return {}
    }
    set channel [open $target r]
    set text [read $channel]
    close $channel

    set problem [Check $text]
    if {$problem ne ""} {
        puts stderr "actis: cache entry $target is corrupt ($problem), simulating it again"
        lappend corrupt $target
        file delete $target
        return {}
    }
    set values {}
    foreach line [lrange [split [string trimright $text \n] \n] 0 end-1] {
        dict set values [lindex $line 0] [lindex $line 1]
    }
    return $values
}

proc ::actis::cache::Check {text} {
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2} {
        return "too short"
    }
    set last [lindex $lines end]
    if {![regexp {^sha256 ([0-9a-f]{64})$} $last -> digest]} {
        return "no digest line"
    }
    set body [join [lrange $lines 0 end-1] \n]
    if {[sha2::sha256 -hex -- $body] ne $digest} {
        return "digest does not match"
    }
    foreach line [lrange $lines 0 end-1] {
        if {[llength $line] != 2 || ![::actis::tsv::is_number [lindex $line 1]]} {
            return "unparsed line '$line'"
        }
    }
    if {[lsearch -glob [lrange $lines 0 end-1] "window_short *"] >= 0 && [llength $lines] != 2} {
        return "a short-window record with values"
    }
    return ""
}
