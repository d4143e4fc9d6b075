# Designs keyed by name: schematics, netlists, decks and layouts of any sizes file, each fed its own
# reference current

set cases tests/cases/sizes
file mkdir runs/tests/designs

# Names and the paths built from them
case design_names {
    foreach {path name} {designs/miller_opamp/sky130.sizes sky130  designs/miller_opamp/ihp.sizes ihp
            designs/miller_opamp/sky130.migrated.sizes sky130.migrated  tests/cases/sizes/ibias_0u6.sizes ibias_0u6} {
        if {[::gyre::design::name $path] ne $name} { error "$path is named [::gyre::design::name $path], not $name" }
        if {[::gyre::design::netlist $path] ne [file join $::gyre::home build netlist $name miller_opamp.spice]} { error "netlist of $path" }
        if {[::gyre::design::deck $path ac] ne [file join $::gyre::home build benches $name ac.spice]} { error "deck of $path" }
        if {[::gyre::design::layout $path] ne [file join $::gyre::home build layout $name]} { error "layout of $path" }
    }
    if {[::gyre::design::schematic designs/miller_opamp/sky130.sizes] ne [file join $::gyre::home designs miller_opamp sky130 miller_opamp.sch]} {
        error "the block's schematic is not its committed one"
    }
    if {[::gyre::design::schematic designs/miller_opamp/ihp.sizes] ne [file join $::gyre::home designs miller_opamp ihp-sg13g2 miller_opamp.sch]} {
        error "the IHP source's schematic is not its committed one"
    }
    foreach path {designs/miller_opamp/sky130.migrated.sizes tests/cases/sizes/ibias_0u6.sizes} {
        set name [::gyre::design::name $path]
        if {[::gyre::design::schematic $path] ne [file join $::gyre::home build schematic $name miller_opamp.sch]} {
            error "the schematic of $path is not under build/schematic/$name"
        }
    }
    refused {the design name 'sky130' belongs to designs/miller_opamp/sky130.sizes} { ::gyre::design::name $::cases/clash/sky130.sizes }
    refused {'my amp' can't name a design} { ::gyre::design::name {runs/my amp.sizes} }
}

# Review U5: another SKY130 design's schematic goes under build/, never over the block's committed one,
# and a file that takes the block's name is refused by gyre and by make alike
case schematic_other_design_under_build {
    set block designs/miller_opamp/sky130/miller_opamp.sch
    set before [list [file mtime $block] [::gyre::slurp $block]]
    set out build/schematic/ibias_0u6/miller_opamp.sch
    file delete -force $out
    exec tclsh bin/gyre schematic sky130 $::cases/ibias_0u6.sizes
    if {![file isfile $out]} { error "no $out" }
    if {[list [file mtime $block] [::gyre::slurp $block]] ne $before} { error "$block was written" }

    set code [catch {exec tclsh bin/gyre schematic sky130 $::cases/clash/sky130.sizes 2>@1} output]
    if {!$code || ![string match "*belongs to designs/miller_opamp/sky130.sizes*" $output]} { error "gyre schematic: $output" }
    set code [catch {exec make -s design SIZES=$::cases/clash/sky130.sizes 2>@1} output]
    if {!$code || ![string match "*the design name 'sky130' belongs to a sizes file under designs/*" $output]} { error "make: $output" }
    if {[list [file mtime $block] [::gyre::slurp $block]] ne $before} { error "$block was written" }
}

# No bench keeps a reference current of its own
case benches_ibias_from_design {
    foreach bench [glob benches/*.sch] {
        set values [regexp -all -inline {name=Ibias value=(\S+)\}} [::gyre::slurp $bench]]
        if {[llength $values] != 2} { error "$bench has [expr {[llength $values] / 2}] Ibias sources" }
        if {[lindex $values 1] ne "\\{ibias\\}"} { error "$bench feeds Ibias [lindex $values 1], not the design's \{ibias\}" }
    }
}

# The sizes file that a netlist was built from: the netlist names its schematic, and the schematic the
# command and sizes file that wrote it
proc netlist_sizes {netlist} {
    if {![regexp -line {^\*\* sch_path: (\S+)$} [::gyre::slurp $netlist] -> schematic]} { error "$netlist names no schematic" }
    if {![regexp {Written by bin/gyre schematic \S+ (\S+), do not edit} [::gyre::slurp $schematic] -> sizes]} {
        error "$schematic names no sizes file"
    }
    return $sizes
}

# Every deck's Ibias against the ibias of the sizes file its netlist was built from
proc decks_match_netlist {decks netlist} {
    set wanted [dict get [::gyre::sizes::read [netlist_sizes $netlist]] ibias]
    foreach deck $decks {
        set fed [::gyre::deck_ibias [::gyre::slurp $deck] $deck]
        if {abs($fed - $wanted) > 1e-9 * $wanted} {
            error "$deck feeds [format %.4g $fed] A, and $netlist was built from sizes of [format %.4g $wanted] A"
        }
    }
}

# A signoff configuration's design, netlist and decks, with [vars] taken as written or as -D gives them
proc config_files {config {design {}}} {
    set text [::gyre::slurp $config]
    if {$design eq {} && ![regexp -line {^design\s*=\s*"([^"]+)"} $text -> design]} { error "$config has no design in \[vars\]" }
    if {![regexp -line {^schematic\s*=\s*"([^"]+)"} $text -> netlist]} { error "$config names no schematic netlist" }
    set decks [lmap {match deck} [regexp -all -inline -line {^deck\s*=\s*"([^"]+)"} $text] {set deck}]
    if {![llength $decks]} { error "$config names no deck" }
    set map [list {$design} $design {{cell}} miller_opamp]
    return [list [string map $map $netlist] [lmap deck $decks {string map $map $deck}]]
}

# Probe P2 and review U5: every deck that signoff reads feeds the reference current of the sizes file
# its netlist was built from, for every configuration as written and for the migrated design given by -D
case signoff_decks_feed_their_design {
    set configs [lsearch -all -inline -not [glob signoff/*.toml] *.limits.toml]
    if {[llength $configs] < 2} { error "found [llength $configs] configurations" }
    foreach config $configs {
        lassign [config_files $config] netlist decks
        decks_match_netlist $decks $netlist
    }
    lassign [config_files signoff/miller_sky130.toml sky130.migrated] netlist decks
    decks_match_netlist $decks $netlist

    # The check can fail: the 0.6 uA design's decks against the block's netlist
    make_design $::cases/ibias_0u6.sizes
    refused {feeds 6e-07 A, and build/netlist/sky130/miller_opamp.spice was built from sizes of 5e-07 A} {
        decks_match_netlist [glob build/benches/ibias_0u6/*.spice] build/netlist/sky130/miller_opamp.spice
    }
}

# Probe P2: a sizes file at 0.6 uA gets decks at 0.6 uA from make, and gyre figures on it agrees with
# signoff's own run of those decks within 0.1 %. By the mirror ratios the quiescent current is 11 times
# the reference, so it must rise by 0.6/0.5 over the block's.
case design_decks_own_ibias {
    set sizes $::cases/ibias_0u6.sizes
    make_design $sizes
    set decks [glob build/benches/ibias_0u6/*.spice]
    set names [lsort [lmap deck $decks {file rootname [file tail $deck]}]]
    if {$names ne [lsort [dict keys $::gyre::benches]]} { error "decks of [join $names {, }], and gyre knows [join [dict keys $::gyre::benches] {, }]" }
    foreach deck $decks {
        near "Ibias of $deck" [::gyre::deck_ibias [::gyre::slurp $deck] $deck] 0.6e-6 1e-15
    }

    set ours [::gyre::figures sky130 tt_27 $sizes]
    set theirs [signoff_sim {op ac} tt_27 -D design=ibias_0u6]
    foreach figure {op.iq_ua ac.gain_db ac.ugb_khz ac.pm_deg} {
        lassign [split $figure .] bench name
        if {![dict get $ours $bench ok]} { error "$bench: [dict get $ours $bench reason]" }
        if {![dict exists $theirs $bench $name]} { error "signoff sim printed no $figure: $theirs" }
        set mine [dict get $ours $bench figures $name]
        set other [dict get $theirs $bench $name]
        if {abs($mine - $other) > 0.001 * abs($other)} { error "$figure: gyre figures $mine, signoff $other" }
    }

    set block [::gyre::figures sky130 tt_27]
    near "Iq over the block's" [expr {[dict get $ours op figures iq_ua] / [dict get $block op figures iq_ua]}] 1.2 0.01
}

# A stale deck, whose Ibias is not the sizes file's, is refused by gyre figures; a garbled or doubled
# Ibias line is refused when read
case figures_refuse_stale_deck {
    set folder runs/tests/designs/stale
    file delete -force $folder
    file mkdir $folder
    set sizes $folder/stale_deck.sizes
    ::gyre::runner::write $sizes [string map {"ibias 0.6u" "ibias 0.7u"} [::gyre::slurp $::cases/ibias_0u6.sizes]]
    file delete -force build/benches/stale_deck build/netlist/stale_deck
    file mkdir build/benches/stale_deck build/netlist/stale_deck
    file copy -force build/netlist/ibias_0u6/miller_opamp.spice build/netlist/stale_deck/miller_opamp.spice
    file copy -force build/benches/ibias_0u6/op.spice build/benches/stale_deck/op.spice
    refused {build/benches/stale_deck/op.spice feeds Ibias 0.6 uA, and .*stale_deck.sizes gives 0.7 uA: run make design SIZES=.* first} {
        ::gyre::bench_deck sky130 op $sizes tt_27
    }
    file delete build/benches/stale_deck/op.spice
    refused {no bench deck build/benches/stale_deck/op.spice: run make design} { ::gyre::bench_deck sky130 op $sizes tt_27 }
    refused {has 0 Ibias lines, not one} { ::gyre::deck_ibias "* deck\nV1 a 0 1\n" made-up }
    refused {has 2 Ibias lines, not one} { ::gyre::deck_ibias "* deck\nIbias ibias GND 0.5u\nIbias x GND 0.5u\n" made-up }
    refused {feeds Ibias '\{ibias\}', which is not a number} { ::gyre::deck_ibias "* deck\nIbias ibias GND {ibias}\n" made-up }
    file delete -force build/benches/stale_deck build/netlist/stale_deck
}

# gyre deck refuses a bench it does not know, and a netlisted bench that feeds Ibias no {ibias} or twice
case deck_refusals {
    refused {no bench 'dc': the benches are op, ac, offset, psrr, noise, slew, cmrr, swing} {
        ::gyre::write_deck designs/miller_opamp/sky130.sizes dc runs/tests/designs/dc.spice
    }
    if {[::gyre::feed_ibias "* bench\nIbias ibias GND {ibias}\n" 0.5888e-6 made-up] ne "* bench\nIbias ibias GND 0.5888u\n"} {
        error "the placeholder was not replaced"
    }
    refused {made-up must feed its Ibias source exactly once from \{ibias\}, and its netlist has 0} {
        ::gyre::feed_ibias "* bench\nIbias ibias GND 0.5u\n" 0.6e-6 made-up
    }
    refused {and its netlist has 2 such lines} { ::gyre::feed_ibias "* bench\nIbias a GND {ibias}\nIbias b GND {ibias}\n" 0.6e-6 made-up }
}

# A reference current finer than 1 pA reaches the deck whole, so that the deck is never refused as stale
# for a rounding of its own (0.5888123 uA once became 0.588812 uA and was refused)
case deck_ibias_full_precision {
    foreach ibias {0.5888123e-6 0.5e-6 1.23456789e-7} {
        set deck [::gyre::feed_ibias "* bench\nIbias ibias GND {ibias}\n" $ibias case]
        set fed [::gyre::deck_ibias $deck case]
        if {abs($fed / $ibias - 1) > 1e-12} { error "$ibias A fed as $fed A" }
    }
}
