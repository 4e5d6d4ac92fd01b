# Per-point result cache under build/cache, keyed by SHA-256

package require sha256

namespace eval ::actis::cache {
    namespace export lookup store path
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

# Returns {} on a miss; a corrupt entry is reported, removed and counted as a miss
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
    return ""
}
