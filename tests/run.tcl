#!/usr/bin/env tclsh
# Test runner: every tests/*.test, then one closing line 'N passed, N failed'
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gyre
cd $root

# The runner's counts and the listed misses live in their own namespace, because every case runs in
# the global scope and may set a variable of any name there
namespace eval ::runner {
    variable passed 0
    variable failed 0
    variable misses {}
    variable listed {}
}

# Listed misses
if {[file isfile signoff/pending]} {
    foreach line [split [::gyre::slurp signoff/pending] \n] {
        if {[regexp {^gyre:miss:(\S+)} $line -> name] && $name ne "*"} {
            lappend ::runner::listed $name
        }
    }
}

proc case {name script} {
    namespace upvar ::runner passed passed failed failed misses misses listed listed
    set started [clock milliseconds]
    set code [catch {uplevel #0 $script} message]
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    set miss [expr {$name in $listed}]
    if {$code == 0 && !$miss} {
        incr passed
        puts "pass $name ($seconds s)"
    } elseif {$code == 0} {
        incr failed
        puts "FAIL $name: passes, but signoff/pending lists it as gyre:miss:$name; drop the row"
    } elseif {$miss} {
        lappend misses $name
        puts "miss $name (listed): [lindex [split $message \n] 0]"
    } else {
        incr failed
        puts "FAIL $name: $message"
    }
}

# An error whose message matches the pattern, or a failure
proc refused {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, but one matching '$pattern' was expected"
    }
    if {![regexp -- $pattern $message]} {
        error "the error '$message' does not match '$pattern'"
    }
    return $message
}

proc near {name value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$name is $value, expected $expected within $tolerance"
    }
}

# The schematic, netlist and decks of a sizes file, built by make as a user would
proc make_design {sizes} {
    if {[catch {exec make -s design SIZES=$sizes 2>@1} output]} {
        error "make design SIZES=$sizes failed: $output"
    }
}

# The figures that 'signoff sim' prints on the schematic, as bench -> name -> value; more options
# (-D design=NAME) may follow the corner
proc signoff_sim {benches corner args} {
    set code [catch {exec signoff sim signoff/miller_sky130.toml {*}$benches --corner $corner --schematic --samples 0 {*}$args 2>@1} text]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp "^(\\w+) $corner: (.*)\$" $line -> bench values]} {
            foreach pair [split $values ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures $bench $name $value
                }
            }
        }
    }
    if {![dict size $figures]} {
        error "signoff sim printed no figures:\n$text"
    }
    return $figures
}

set only [lindex $argv 0]
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    if {$only ne "" && ![string match *$only* [file tail $file]]} {
        continue
    }
    puts "# [file tail $file]"
    if {[catch {source $file} message]} {
        incr ::runner::failed
        puts "FAIL [file tail $file]: $message"
    }
}

if {[llength $::runner::misses]} {
    puts "[llength $::runner::misses] listed misses: [join $::runner::misses {, }]"
}
puts "$::runner::passed passed, $::runner::failed failed"
exit [expr {$::runner::failed > 0}]
