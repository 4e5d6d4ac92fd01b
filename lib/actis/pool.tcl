# Worker pool of ngspice batch runs, one run folder a worker

namespace eval ::actis::pool {
    namespace export run ngspice_version cores
    variable state {}
    variable simulator ngspice
    variable cpuSeconds 0.0
    variable runs 0
    variable peakKb 0
}

proc ::actis::pool::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc ::actis::pool::ngspice_version {} {
    variable simulator
    if {[auto_execok $simulator] eq ""} {
        error "ngspice: '$simulator' is not on PATH"
    }
    if {[catch {exec $simulator --version 2>@1} text]} {
        error "ngspice: '$simulator --version' failed: $text"
    }
    if {![regexp {ngspice-([0-9]+)} $text version]} {
        error "ngspice: no version in '$text'"
    }
    return $version
}

# jobs: list of {id deckText}; returns dict id -> {exit CODE stdout TEXT stderr TEXT seconds S}.
# onDone, when given, is called with the id and result of each job as it ends. links
# {NAME TARGET ...} are made in every run folder, for decks that name a folder by a fixed name.
proc ::actis::pool::run {jobs workers folder {onDone ""} {links {}}} {
    variable state
    variable simulator
    foreach tool [list $simulator time] {
        if {[auto_execok $tool] eq ""} {
            error "pool: '$tool' is not on PATH"
        }
    }
    set owned [Lock $folder]
    try {
        return [Run $jobs $workers $folder $onDone $links]
    } finally {
        if {$owned} {
            file delete [file join $folder owner.pid]
        }
    }
}

# A run folder serves one process at a time, because its worker folders hold decks and outputs
# of fixed names, and a second actis in the same checkout would read the first one's outputs.
# Returns 1 when this call took the folder, 0 when this process holds it already.
proc ::actis::pool::Lock {folder} {
    file mkdir $folder
    set path [file join $folder owner.pid]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {open $path {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            return 1
        }
        set owner [string trim [Slurp $path]]
        if {![string is integer -strict $owner] || $owner <= 0} {
            error "pool: $path holds '$owner', not a process id; remove it if no actis command is running"
        }
        if {$owner == [pid]} {
            return 0
        }
        if {[Alive $owner]} {
            error "pool: run folder $folder is in use by process $owner; run one actis command at a time in a checkout"
        }

        # The owner has ended without removing its file
        file delete $path
    }
    error "pool: could not take run folder $folder"
}

# A process that has exited and waits to be reaped counts as ended
proc ::actis::pool::Alive {process} {
    if {[catch {open /proc/$process/stat r} channel]} {
        return 0
    }
    set text [read $channel]
    close $channel
    set state [lindex [string range $text [expr {[string last ")" $text] + 2}] end] 0]
    return [expr {$state ne "Z"}]
}

proc ::actis::pool::Run {jobs workers folder onDone links} {
    variable state
    set state [dict create queue $jobs busy {} results {} free {} on_done $onDone]
    for {set worker 0} {$worker < $workers} {incr worker} {
        set workerFolder [file normalize [file join $folder worker-$worker]]
        file mkdir $workerFolder
        dict for {name target} $links {
            set path [file join $workerFolder $name]
            if {![catch {file lstat $path linkFacts}]} {
                file delete $path
            }
            file link -symbolic $path $target
        }
        dict lappend state free $workerFolder
    }

    Fill
    while {[dict size [dict get $state busy]] > 0} {
        vwait ::actis::pool::state
    }
    if {[dict exists $state error]} {
        error "pool: handling job [dict get $state error]"
    }
    return [dict get $state results]
}

proc ::actis::pool::Fill {} {
    variable state
    variable simulator
    while {[llength [dict get $state queue]] > 0 && [llength [dict get $state free]] > 0} {
        set job [lindex [dict get $state queue] 0]
        dict set state queue [lrange [dict get $state queue] 1 end]
        set workerFolder [lindex [dict get $state free] 0]
        dict set state free [lrange [dict get $state free] 1 end]

        lassign $job id text
        foreach name {deck.sp stdout.txt stderr.txt usage.txt} {
            file delete [file join $workerFolder $name]
        }
        set channel [open [file join $workerFolder deck.sp] w]
        puts -nonewline $channel $text
        close $channel

        set command [list sh -c {cd "$1" && exec time -f "%U %S %M" -o usage.txt "$2" -b deck.sp >stdout.txt 2>stderr.txt} sh $workerFolder $simulator]
        set pipe [open |$command r]
        fconfigure $pipe -blocking 0
        dict set state busy $pipe [list $id $workerFolder [clock milliseconds]]
        fileevent $pipe readable [list ::actis::pool::Done $pipe]
    }
}

proc ::actis::pool::Done {pipe} {
    variable state
    variable cpuSeconds
    variable runs
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set exitCode 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set exitCode [lindex [dict get $options -errorcode] 2]
        } elseif {$code eq "CHILDKILLED"} {
            set exitCode "killed [lindex [dict get $options -errorcode] 2]"
        }
    }
    lassign [dict get $state busy $pipe] id workerFolder started
    dict unset state busy $pipe
    dict lappend state free $workerFolder

    set result [dict create exit $exitCode \
        stdout [Slurp [file join $workerFolder stdout.txt]] \
        stderr [Slurp [file join $workerFolder stderr.txt]] \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    set usage [Slurp [file join $workerFolder usage.txt]]
    if {[regexp {([0-9.]+) ([0-9.]+) ([0-9]+)\s*$} $usage -> user system peak]} {
        set cpuSeconds [expr {$cpuSeconds + $user + $system}]
        dict set result cpu [expr {$user + $system}]
        dict set result peak_kb $peak
        variable peakKb
        set peakKb [expr {max($peakKb, $peak)}]
    } else {
        dict set result cpu {}
        dict set result peak_kb {}
        if {![dict exists $state error]} {
            dict set state error "$id: no usage line from time in [file join $workerFolder usage.txt] ('[string trim $usage]')"
        }
    }
    incr runs
    dict set state results $id $result
    # An error in the handler would only reach bgerror here, so it is kept and raised by run
    if {[dict get $state on_done] ne "" && ![dict exists $state error]
            && [catch {{*}[dict get $state on_done] $id $result} message]} {
        dict set state error "$id: $message"
    }
    Fill
}

proc ::actis::pool::Slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
