namespace eval tank {}

# Frequency from the rising zero crossings of a tank voltage inside a window,
# or zero with fewer than least crossings there
proc tank::window_frequency {times values from to {least 10}} {
    measure::check_numbers window [list $from $to]
    if {!($from < $to)} {
        error "tank: window from $from to $to is empty"
    }
    set edges {}
    foreach t [measure::crossings $times $values 0.0 rise] {
        if {$t >= $from && $t < $to} {
            lappend edges $t
        }
    }
    if {[llength $edges] < max(2, $least)} {
        return 0.0
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Frequencies of the two windows that end at the end of the wave, earlier
# first
proc tank::last_windows {times values window {least 10}} {
    measure::check_numbers window [list $window]
    if {$window <= 0} {
        error "tank: window must be positive, got $window"
    }
    set end [lindex $times end]
    set middle [expr {$end - $window}]
    set start [expr {$end - 2 * $window}]
    if {$start < [lindex $times 0]} {
        error "tank: the wave does not hold two windows of $window s"
    }
    return [list [window_frequency $times $values $start $middle $least] \
        [window_frequency $times $values $middle [expr {$end * (1 + 1e-12)}] $least]]
}

proc tank::agree {earlier later tolerance} {
    measure::check_numbers "window frequencies" [list $earlier $later $tolerance]
    if {$earlier <= 0 || $later <= 0} {
        return 0
    }
    return [expr {abs($later - $earlier) <= $tolerance * $later}]
}

# Band nearer a target in ratio, of two measured at the same control voltage,
# or an empty string when their distances differ by less than margin, which
# must cover the error of the runs that measured them. A tie goes to the
# first.
proc tank::nearer {band_a f_a band_b f_b target margin} {
    measure::check_integer "first band" $band_a
    measure::check_integer "second band" $band_b
    measure::check_numbers "frequencies and margin" [list $f_a $f_b $target $margin]
    if {$f_a <= 0 || $f_b <= 0 || $target <= 0} {
        error "tank: nearer needs positive frequencies, got $f_a, $f_b and $target"
    }
    set distance_a [expr {abs(log($f_a / $target))}]
    set distance_b [expr {abs(log($f_b / $target))}]
    if {abs($distance_a - $distance_b) < $margin} {
        return ""
    }
    return [expr {$distance_a <= $distance_b ? $band_a : $band_b}]
}

# Frequency that a trapezoidal run at step to_step would read, from one at
# step from_step. The rule advances a tank's phase by 2 atan(wh/2) a step in
# place of wh, so a run reads atan(pi f h) / (pi h) for a tank at f.
proc tank::trap_frequency {frequency from_step to_step} {
    measure::check_numbers "frequency and steps" [list $frequency $from_step $to_step]
    if {$frequency <= 0 || $from_step <= 0 || $to_step <= 0} {
        error "tank: trap_frequency needs a positive frequency and steps, got $frequency, $from_step and $to_step"
    }
    set pi [expr {acos(-1)}]
    if {$pi * $frequency * $from_step >= $pi / 2} {
        error "tank: a step of $from_step s cannot resolve $frequency Hz"
    }
    set tank [expr {tan($pi * $frequency * $from_step) / ($pi * $from_step)}]
    return [expr {atan($pi * $tank * $to_step) / ($pi * $to_step)}]
}

# CARRIED STATE
# A point may start from the node voltages that an earlier run of the same
# ngspice session held, as initial conditions. The codes, vctrl and their
# drivers are left to the operating point at the new settings, so that a
# point starts as the logic leaves the block when it changes a code on a
# running tank.

# Nodes that match any of the glob patterns, in their given order
proc tank::carried {nodes patterns} {
    set kept {}
    foreach node $nodes {
        foreach pattern $patterns {
            if {[string match $pattern $node]} {
                lappend kept $node
                break
            }
        }
    }
    if {[llength $kept] == 0} {
        error "tank: no node matches [join $patterns {, }]"
    }
    return $kept
}

# Node names from ngspice's display of a plot
proc tank::voltage_nodes {display} {
    set nodes {}
    foreach line [split $display \n] {
        if {[regexp {^\s+(\S+)\s+:\s+voltage,} $line -> node]} {
            lappend nodes $node
        }
    }
    if {[llength $nodes] == 0} {
        error "tank: the display lists no node voltage"
    }
    return $nodes
}

# The deck with one parameter and one initial condition for each node,
# placed before its last .end
proc tank::ic_deck {deck nodes} {
    set end [string last "\n.end" $deck]
    if {$end < 0 || [string trim [string range $deck [expr {$end + 5}] end]] ne ""} {
        error "tank: the deck does not finish with .end"
    }
    if {[llength $nodes] == 0} {
        error "tank: no node to start from a state"
    }
    set lines {}
    set index 0
    foreach node $nodes {
        lappend lines ".param tank_ic_$index=0" ".ic v($node)={tank_ic_$index}"
        incr index
    }
    return "[string range $deck 0 $end][join $lines \n]\n.end"
}

# Last multiple of period at or before end. The state is taken there so that
# the strobe of the next run meets it in the same phase.
proc tank::aligned {end period} {
    measure::check_numbers "end and period" [list $end $period]
    if {$period <= 0} {
        error "tank: period must be positive, got $period"
    }
    set count [expr {floor($end / $period * (1 + 1e-9))}]
    if {$count < 1} {
        error "tank: a run ending at $end s holds no whole period of $period s"
    }
    return [expr {$count * $period}]
}

# Values of the expressions, in order, from ngspice's print of them
proc tank::printed {output expressions} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set values {}
    foreach expression $expressions {
        if {![dict exists $found $expression]} {
            error "tank: ngspice printed no value for $expression"
        }
        set value [dict get $found $expression]
        measure::check_numbers $expression [list $value]
        lappend values $value
    }
    return $values
}

# Node voltages of the current plot at its last sample at or before time
proc tank::state {nodes time} {
    session::command "wrdata tank_time.txt time"
    set path [file join $bench::dir tank_time.txt]
    set times [dict get [bench::read_wrdata $path {copy}] time]
    file delete $path
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        error "tank: the plot starts after $time s"
    }
    set values {}
    for {set first 0} {$first < [llength $nodes]} {incr first 25} {
        set expressions [lmap node [lrange $nodes $first [expr {$first + 24}]] {
            format {v(%s)[%d]} $node $index
        }]
        lappend values {*}[printed [session::command "print [join $expressions { }]"] $expressions]
    }
    return $values
}

# Sets the initial conditions of a deck made by ic_deck
proc tank::carry {values} {
    set index 0
    foreach value $values {
        session::command "alterparam tank_ic_$index = $value"
        incr index
    }
}
