# ngspice runs in batch, one folder and one thread a job

namespace eval ::gyre::runner {
    # ngspice messages that void a run; a failed measure is caught on its own lines
    variable fatal {
        {^\s*error\M}
        {^\s*fatal\M}
        {simulation\(s\) aborted}
        {simulation interrupted}
        {timestep too small}
        {no such (vector|command)}
        {unknown (subckt|model|parameter)}
        {could not find a valid modelname}
        {unable to open}
        {too (few|many) (parameters|nodes)}
        {\mundefined parameter\M}
    }
    variable running 0
    variable results
}

proc ::gyre::runner::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

# The lines that load a kit at one corner, before a deck's body
proc ::gyre::runner::header {kit corner {seed {}}} {
    set mismatch [expr {$seed ne {}}]
    set lines [::gyre::kit::models $kit $corner $mismatch]
    lappend lines ".option seed=[expr {$mismatch ? $seed : 1}]"
    lappend lines ".temp [::gyre::kit::temperature $kit $corner]"
    lappend lines ".param vdd=[dict get $kit vdd]"
    return $lines
}

# A deck of a title, the header, included netlists and a body; a netlisted deck keeps its own title line
proc ::gyre::runner::compose {kit corner text {seed {}} {includes {}}} {
    set lines [split [string trimright $text] \n]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    if {[string tolower [string trim [lindex $body end]]] ne ".end"} {
        lappend body .end
    }
    set lines [header $kit $corner $seed]
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }
    return [join [list $title {*}$lines {*}$body] \n]\n
}

# Write a job's folder: the deck, the kit's own init file, and any further files the deck reads
proc ::gyre::runner::prepare {folder kit deck {files {}}} {
    file delete -force $folder
    file mkdir $folder
    set init [file join [dict get $kit root] [dict get $kit init]]
    if {![file isfile $init]} {
        error "kit '[dict get $kit name]' has no init file $init"
    }
    set text [::gyre::slurp $init]
    append text "\nset num_threads=1\n"
    write [file join $folder .spiceinit] $text
    write [file join $folder deck.sp] $deck
    dict for {name text} $files {
        write [file join $folder $name] $text
    }
}

proc ::gyre::runner::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run jobs, at most 'jobs' at once. Each job is a dict: name, folder, kit, deck (text), figures (names that must be printed),
# and optionally files (name -> text, written beside the deck).
# Returns name -> {ok 0|1 reason TEXT figures DICT folder PATH status TEXT}, where status is empty unless ngspice exited
# with an error code.
proc ::gyre::runner::run {jobs {parallel 0}} {
    variable results
    variable running
    if {![string is integer -strict $parallel]} {
        error "the job limit must be a whole number, not '$parallel'"
    }
    if {$parallel < 1} {
        set parallel [cores]
    }
    array unset results
    set queue $jobs
    set running 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $parallel} {
            set queue [lassign $queue job]
            start $job
        }
        vwait ::gyre::runner::running
    }
    set out {}
    foreach job $jobs {
        dict set out [dict get $job name] $results([dict get $job name])
    }
    return $out
}

proc ::gyre::runner::start {job} {
    variable running
    set folder [file normalize [dict get $job folder]]
    set files [expr {[dict exists $job files] ? [dict get $job files] : {}}]
    prepare $folder [dict get $job kit] [dict get $job deck] $files
    set pdk [dict get $job kit pdk]

    # Each child gets PDK and a single thread; the parent's environment is left as it was.
    # stdout is line-buffered so that the log keeps ngspice's errors in order with what it prints.
    set command [list env OMP_NUM_THREADS=1 PDK=$pdk SPICE_USERINIT_DIR=$folder stdbuf -oL ngspice -b deck.sp 2>@1]
    set here [pwd]
    cd $folder
    if {[catch {open |$command r} channel]} {
        cd $here
        finish $job {} "ngspice did not start: $channel"
        return
    }
    cd $here
    incr running
    fconfigure $channel -blocking 0
    set log [open [file join $folder run.log] w]
    fileevent $channel readable [list ::gyre::runner::collect $channel $log $job]
}

proc ::gyre::runner::collect {channel log job} {
    variable running
    set text [read $channel]
    puts -nonewline $log $text
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status "ngspice exited with code [lindex [dict get $options -errorcode] 2]"
        }
    }
    close $log
    set text [::gyre::slurp [file join [file normalize [dict get $job folder]] run.log]]
    finish $job $text $status
    incr running -1
}

proc ::gyre::runner::finish {job text status} {
    variable results
    set result [judge $text [expr {[dict exists $job figures] ? [dict get $job figures] : {}}]]
    if {$status ne "" && [dict get $result ok]} {
        dict set result ok 0
        dict set result reason $status
    }
    if {$text eq "" && $status ne ""} {
        dict set result reason $status
    }
    dict set result folder [file normalize [dict get $job folder]]
    dict set result status $status
    set results([dict get $job name]) $result
}

# Read a log: errors, failed measures and every 'name = value' figure
proc ::gyre::runner::judge {text wanted} {
    variable fatal
    set figures {}
    set problems {}
    foreach line [split $text \n] {
        set lower [string tolower $line]
        if {[regexp {^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!\s*$} $lower -> name]
                || [regexp {^\s*error: measure\s+(\w+)} $lower -> name]
                || [regexp {^\s*(\w+)\s*=\s*failed\s*$} $lower -> name]} {
            if {"measure $name failed" ni $problems} {
                lappend problems "measure $name failed"
            }
            continue
        }
        foreach pattern $fatal {
            if {[regexp -- $pattern $lower]} {
                lappend problems "ngspice: [string trim $line]"
                break
            }
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {$name ni $wanted} {
                continue
            }
            if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
                lappend problems "figure $name can't be read: '$value'"
                continue
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            lappend problems "figure $name was not printed"
        }
    }
    if {$text eq ""} {
        lappend problems "ngspice printed nothing"
    }

    # A singular matrix is fatal unless gmin or source stepping then found the operating point
    set lower [string tolower $text]
    set singular [string first "singular matrix" $lower]
    if {$singular >= 0 && ![regexp {(gmin|source) stepping completed} [string range $lower $singular end]]} {
        lappend problems "ngspice: singular matrix, and no stepping found an operating point"
    }
    return [dict create ok [expr {[llength $problems] == 0}] reason [join $problems {; }] figures $figures]
}
