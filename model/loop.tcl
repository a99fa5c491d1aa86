namespace eval loopmodel {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    if {![namespace exists ::bench]} {
        uplevel #0 [list source [file join $root benches lib bench.tcl]]
    }
    if {![namespace exists ::registers]} {
        uplevel #0 [list source [file join $root scripts registers.tcl]]
    }

    # Digital nodes written to the VCD file, in d_cosim order where they
    # belong to the logic.
    variable logic_inputs {ref rst_n div amp_ok addr3 addr2 addr1 addr0
        wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 wr rd}
    variable logic_outputs {rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
        band3 band2 band1 band0 amp3 amp2 amp1 amp0 icp1 icp0
        preset pfd_en det_clk lock lol cal_done cal_err}
    variable control_nodes {rst_n addr3 addr2 addr1 addr0
        wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 wr rd slip_n}
}

# PARAMETERS

proc loopmodel::defaults {} {
    return [dict create \
        table {} \
        fref_hz 50e6 \
        divide 20 \
        first_edge_s 10e-9 \
        ref_steps {} \
        icp_ua {41.3 55.4 69.5 83.5} \
        pump_up {0.0 0.0 0.15 1.0 1.6 1.0 1.75 0.0} \
        pump_dn {0.05 0.0 0.2 1.0 1.8 1.0} \
        r_ohm 30e3 \
        c1_f 13.6e-12 \
        c2_f 0.70e-12 \
        vmid_v {} \
        preset_ohm 2e3 \
        gate_delay_s 10e-12 \
        pfd_reset_s 200e-12 \
        amp_tau_s 20e-9 \
        reset_release_s 100e-9 \
        events {} \
        tstop_s 30e-6 \
        tmax_s 20e-12 \
        save {} \
        save_step_s 1e-9 \
        ic {}]
}

# Merges changes into the defaults and checks every key and value.
proc loopmodel::parameters {changes} {
    set params [defaults]
    dict for {key value} $changes {
        if {![dict exists $params $key]} {
            error "loopmodel: unknown parameter $key"
        }
        dict set params $key $value
    }
    if {[dict get $params table] eq ""} {
        error "loopmodel: no band table given"
    }
    foreach key {fref_hz r_ohm c1_f c2_f preset_ohm gate_delay_s pfd_reset_s amp_tau_s
                 reset_release_s tstop_s tmax_s save_step_s first_edge_s} {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "loopmodel: parameter $key is '$value', not a positive number"
        }
    }
    if {![string is integer -strict [dict get $params divide]] || [dict get $params divide] < 2} {
        error "loopmodel: divide must be an integer of at least 2"
    }
    if {[llength [dict get $params icp_ua]] != 4} {
        error "loopmodel: icp_ua needs one current for each of the four ICP codes"
    }
    foreach key {pump_up pump_dn} {
        check_curve $key [dict get $params $key]
    }
    if {[dict get $params vmid_v] eq ""} {
        dict set params vmid_v [dict get $params table vmid]
    }
    foreach event [dict get $params events] {
        check_event $event
    }
    return $params
}

proc loopmodel::check_curve {name points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "loopmodel: $name needs pairs of x and y, at least two"
    }
    set last -Inf
    foreach {x y} $points {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "loopmodel: $name has '$x $y' where numbers belong"
        }
        if {$x <= $last} {
            error "loopmodel: $name does not rise in x at $x"
        }
        set last $x
    }
}

proc loopmodel::check_event {event} {
    set kind [lindex $event 0]
    set counts {reset 3 write 4 read 3 shift 3 slip 3}
    if {![dict exists $counts $kind]} {
        error "loopmodel: unknown event '$kind'"
    }
    if {[llength $event] != [dict get $counts $kind]} {
        error "loopmodel: event '$event' has the wrong number of fields"
    }
    if {![string is double -strict [lindex $event 1]] || [lindex $event 1] < 0} {
        error "loopmodel: event '$event' has no time"
    }
}

# BAND TABLES

# A band table is a text file of lines "KEYWORD VALUES", # starting a comment:
#   source TEXT                 the run that made the table
#   corner NAME
#   vmid VOLTS
#   threshold_mv MV             detector threshold, differential peak
#   amp_ref CODE                amplitude code of the freq lines
#   freq BAND V GHZ V GHZ ...   tuning at amp_ref
#   swing BAND CODE MV ...      differential peak amplitude over codes
#   ampfreq BAND CODE RATIO ... frequency at a code over that at amp_ref
# Every band 0 to 15 needs freq and swing. ampfreq is 1 where it is missing.
proc loopmodel::read_table {path} {
    if {![file exists $path]} {
        error "loopmodel: band table $path is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set table [dict create path $path freq {} swing {} ampfreq {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set keyword [lindex $line 0]
        set values [lrange $line 1 end]
        set where "$path line $number"
        switch -- $keyword {
            source {
                dict set table source [string trim [string range $line 6 end]]
            }
            corner {
                dict set table corner $values
            }
            vmid - threshold_mv - amp_ref {
                if {[llength $values] != 1 || ![string is double -strict $values]} {
                    error "loopmodel: $where: $keyword needs one number"
                }
                dict set table $keyword $values
            }
            freq - swing - ampfreq {
                set band [lindex $values 0]
                if {![string is integer -strict $band] || $band < 0 || $band > 15} {
                    error "loopmodel: $where: '$band' is not a band from 0 to 15"
                }
                set points [lrange $values 1 end]
                if {[catch {check_curve "$keyword of band $band" $points} message]} {
                    error "loopmodel: $where: [string range $message 11 end]"
                }
                foreach {x y} $points {
                    if {$y < 0 || ($y == 0 && $keyword ne "swing")} {
                        error "loopmodel: $where: $keyword value $y is not positive"
                    }
                    if {$keyword ne "freq" && ($x < 0 || $x > 15 || $x != int($x))} {
                        error "loopmodel: $where: $x is not an amplitude code"
                    }
                }
                if {[dict exists $table $keyword $band]} {
                    error "loopmodel: $where: $keyword of band $band given twice"
                }
                dict set table $keyword $band $points
            }
            default {
                error "loopmodel: $where: unknown keyword '$keyword'"
            }
        }
    }
    foreach key {source corner vmid threshold_mv amp_ref} {
        if {![dict exists $table $key] || [dict get $table $key] eq ""} {
            error "loopmodel: $path has no $key line"
        }
    }
    for {set band 0} {$band < 16} {incr band} {
        foreach key {freq swing} {
            if {![dict exists $table $key $band]} {
                error "loopmodel: $path has no $key line for band $band"
            }
        }
    }
    return $table
}

proc loopmodel::interpolate {points x} {
    set first_x [lindex $points 0]
    if {$x <= $first_x} {
        return [lindex $points 1]
    }
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $points end]
}

# Oscillator frequency in Hz and amplitude in V (differential peak) that the
# table gives, as the deck's sources evaluate them.
proc loopmodel::table_frequency {table band amp vctrl} {
    set ghz [interpolate [dict get $table freq $band] $vctrl]
    if {[dict exists $table ampfreq $band]} {
        set ghz [expr {$ghz * [interpolate [dict get $table ampfreq $band] $amp]}]
    }
    return [expr {$ghz * 1e9}]
}

proc loopmodel::table_swing {table band amp} {
    return [expr {[interpolate [dict get $table swing $band] $amp] / 1e3}]
}

# STIMULUS

proc loopmodel::reference_edges {params} {
    set period [expr {1.0 / [dict get $params fref_hz]}]
    set first [dict get $params first_edge_s]
    set tstop [dict get $params tstop_s]
    set steps [lsort -real -index 0 [dict get $params ref_steps]]
    set edges {}
    for {set k 0} {1} {incr k} {
        set time [expr {$first + $k * $period}]
        if {$time > $tstop} break
        set shift 0.0
        foreach step $steps {
            lassign $step at delay
            if {$time >= $at} {
                set shift [expr {$shift + $delay}]
            }
        }
        lappend edges [expr {$time + $shift}]
    }
    return $edges
}

proc loopmodel::write_reference {path params} {
    set period [expr {1.0 / [dict get $params fref_hz]}]
    set handle [open $path w]
    puts $handle [format "%.12e 0s" 0.0]
    foreach edge [reference_edges $params] {
        puts $handle [format "%.12e 1s" $edge]
        puts $handle [format "%.12e 0s" [expr {$edge + $period / 2}]]
    }
    close $handle
}

proc loopmodel::add_change {name time args} {
    upvar $name changes
    dict lappend changes [format %.12e $time] {*}$args
}

# Control lines change at the falling reference edge before the rising edge
# that samples them, and hold for one cycle.
proc loopmodel::write_control {path params registers} {
    variable control_nodes
    set period [expr {1.0 / [dict get $params fref_hz]}]
    set first [dict get $params first_edge_s]
    set divide [dict get $params divide]
    set changes [dict create]
    add_change changes 0.0 rst_n 0
    add_change changes [dict get $params reset_release_s] rst_n 1

    foreach event [dict get $params events] {
        set kind [lindex $event 0]
        set time [lindex $event 1]
        switch -- $kind {
            reset {
                add_change changes $time rst_n 0
                add_change changes [lindex $event 2] rst_n 1
            }
            write - read {
                set register [registers::find $registers [lindex $event 2]]
                set address [dict get $register address]
                set cycles [expr {ceil(($time - $first - $period / 2) / $period - 1e-6)}]
                set start [expr {$first + $period / 2 + max(0, $cycles) * $period}]
                set bus {}
                for {set bit 3} {$bit >= 0} {incr bit -1} {
                    lappend bus addr$bit [expr {($address >> $bit) & 1}]
                }
                if {$kind eq "write"} {
                    set value [lindex $event 3]
                    if {![string is integer -strict $value] || $value < 0 || $value > 255} {
                        error "loopmodel: write of '$value' to [lindex $event 2] is not a byte"
                    }
                    for {set bit 7} {$bit >= 0} {incr bit -1} {
                        lappend bus wdata$bit [expr {($value >> $bit) & 1}]
                    }
                    lappend bus wr 1
                    add_change changes [expr {$start + $period}] wr 0
                } else {
                    lappend bus rd 1
                    add_change changes [expr {$start + $period}] rd 0
                }
                add_change changes $start {*}$bus
            }
            slip {
                # The gate opens and shuts half an oscillator cycle after a
                # reference edge, where no oscillator edge lies in lock, so
                # exactly CYCLES times N oscillator edges are lost.
                set cycles [lindex $event 2]
                set edge [expr {$first + max(0, ceil(($time - $first) / $period - 1e-6)) * $period}]
                set start [expr {$edge + $period / $divide / 2}]
                add_change changes $start slip_n 0
                add_change changes [expr {$start + $cycles * $period}] slip_n 1
            }
        }
    }

    set state [dict create]
    foreach node $control_nodes {
        dict set state $node 0
    }
    dict set state slip_n 1
    set handle [open $path w]
    foreach time [lsort -real [dict keys $changes]] {
        foreach {node value} [dict get $changes $time] {
            dict set state $node $value
        }
        set line [format "%.12e" $time]
        foreach node $control_nodes {
            append line " [dict get $state $node]s"
        }
        puts $handle $line
    }
    close $handle
}

# DECK

proc loopmodel::pwl_text {input points} {
    return "pwl($input, [join $points {, }])"
}

# Writes a table2d file: x along a row, one row for each band.
proc loopmodel::write_grid {path x_values rows} {
    set lines [list "* x: [llength $x_values] points, y: band 0 to 15" [llength $x_values] 16]
    lappend lines [join $x_values " "]
    lappend lines [join {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} " "]
    foreach row $rows {
        set values {}
        foreach value $row {
            lappend values [format %.6g $value]
        }
        lappend lines [join $values " "]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# The oscillator's tables on grids common to all bands. Each band's own
# points are on the grid, so interpolation along a row gives its own curve.
proc loopmodel::write_tables {dir name table} {
    set voltages {0.0 2.0}
    for {set band 0} {$band < 16} {incr band} {
        foreach {v f} [dict get $table freq $band] {
            lappend voltages $v
        }
    }
    set voltages [lsort -real -unique $voltages]
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    set frequency {}
    set swing {}
    set ratio {}
    for {set band 0} {$band < 16} {incr band} {
        set row {}
        foreach v $voltages {
            lappend row [interpolate [dict get $table freq $band] $v]
        }
        lappend frequency $row
        set swing_row {}
        set ratio_row {}
        foreach code $codes {
            lappend swing_row [table_swing $table $band $code]
            if {[dict exists $table ampfreq $band]} {
                lappend ratio_row [interpolate [dict get $table ampfreq $band] $code]
            } else {
                lappend ratio_row 1.0
            }
        }
        lappend swing $swing_row
        lappend ratio $ratio_row
    }
    write_grid [file join $dir $name.freq] $voltages $frequency
    write_grid [file join $dir $name.swing] $codes $swing
    write_grid [file join $dir $name.ratio] $codes $ratio
}

proc loopmodel::write {dir name changes} {
    variable root
    variable logic_inputs
    variable logic_outputs
    variable control_nodes
    set params [parameters $changes]
    set table [dict get $params table]
    set registers [registers::read [file join $root rtl registers.tcl]]
    file mkdir $dir

    write_tables $dir $name $table
    write_reference [file join $dir $name.ref] $params
    write_control [file join $dir $name.control] $params $registers

    # Shift events step the oscillator frequency with a 1 ns ramp.
    set shift {0 0}
    foreach event [lsort -real -index 1 [dict get $params events]] {
        if {[lindex $event 0] eq "shift"} {
            set time [lindex $event 1]
            lappend shift $time [lindex $shift end] [expr {$time + 1e-9}] [lindex $event 2]
        }
    }

    set delay [dict get $params gate_delay_s]
    set icp [dict get $params icp_ua]
    set lines [list "* arbgyr behavioural loop: $name" ".options method=trap"]

    lappend lines "" "* REFERENCE AND CONTROL"
    lappend lines "Aref \[ref\] reference_source"
    lappend lines ".model reference_source d_source(input_file=\"$name.ref\")"
    lappend lines "Acontrol \[[join $control_nodes { }]\] control_source"
    lappend lines ".model control_source d_source(input_file=\"$name.control\")"

    lappend lines "" "* LOGIC"
    lappend lines "Alogic \[[join $logic_inputs { }]\] \[[join $logic_outputs { }]\] logic_cosim"
    lappend lines ".model logic_cosim d_cosim(simulation=\"./pll_ctrl.so\" delay=$delay)"

    lappend lines "" "* CODES"
    lappend lines "Acodes \[band3 band2 band1 band0 amp3 amp2 amp1 amp0 icp1 icp0 preset\]"
    lappend lines "+ \[vband3 vband2 vband1 vband0 vamp3 vamp2 vamp1 vamp0 vicp1 vicp0 vpreset\] code_bridge"
    lappend lines ".model code_bridge dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)"
    lappend lines "Bband band_v 0 V = 8 * v(vband3) + 4 * v(vband2) + 2 * v(vband1) + v(vband0)"
    lappend lines "Bamp amp_v 0 V = 8 * v(vamp3) + 4 * v(vamp2) + 2 * v(vamp1) + v(vamp0)"
    lappend lines "Bicp icp_v 0 V = 2 * v(vicp1) + v(vicp0)"

    lappend lines "" "* OSCILLATOR"
    lappend lines "Vshift shift 0 PWL([join $shift { }])"
    lappend lines "Afreq vctrl band_v %v(freq_ghz) frequency_table"
    lappend lines ".model frequency_table table2d(offset=0 gain=1 order=2 file=\"$name.freq\")"
    lappend lines "Aratio amp_v band_v %v(ratio) ratio_table"
    lappend lines ".model ratio_table table2d(offset=0 gain=1 order=2 file=\"$name.ratio\")"
    lappend lines "Aswing amp_v band_v %v(atarget) swing_table"
    lappend lines ".model swing_table table2d(offset=0 gain=1 order=2 file=\"$name.swing\")"
    lappend lines "Bftune ftune 0 V = (1 + v(shift)) * v(freq_ghz) * v(ratio)"
    lappend lines "Nosc ftune atarget outp outn envelope osc_fai"
    lappend lines ".model osc_fai osc_fai(fscale=1e9 tau=[dict get $params amp_tau_s] step=[dict get $params tmax_s])"
    lappend lines "Aedge \[%vd(outp outn)\] \[vco_clk\] edge_bridge"
    lappend lines ".model edge_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)"

    lappend lines "" "* DETECTOR"
    lappend lines "Vthreshold threshold 0 [expr {[dict get $table threshold_mv] / 1e3}]"
    lappend lines "Acompare \[%vd(envelope threshold)\] \[above\] edge_bridge"
    lappend lines "Alatch above det_clk NULL NULL amp_ok NULL detector_latch"
    lappend lines ".model detector_latch d_dff(clk_delay=$delay set_delay=$delay reset_delay=$delay rise_delay=$delay fall_delay=$delay)"

    lappend lines "" "* DIVIDER"
    lappend lines "Aslip \[vco_clk slip_n\] div_in gate_and"
    lappend lines "Adiv2a div_in div_2 divide_by_2"
    lappend lines "Adiv2b div_2 div_4 divide_by_2"
    set last [expr {[dict get $params divide] / 4}]
    if {[dict get $params divide] % 4 == 0 && $last > 1} {
        lappend lines "Adiv5 div_4 div divide_last"
        lappend lines ".model divide_last d_fdiv(div_factor=$last high_cycles=[expr {$last / 2}] i_count=0 rise_delay=$delay fall_delay=$delay)"
    } else {
        error "loopmodel: divide [dict get $params divide] is not 2 x 2 x M"
    }
    lappend lines ".model divide_by_2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=$delay fall_delay=$delay)"

    lappend lines "" "* PFD"
    lappend lines "Aone one pull_high"
    lappend lines ".model pull_high d_pullup"
    lappend lines "Aup one ref NULL pfd_reset up NULL pfd_flop"
    lappend lines "Adn one div NULL pfd_reset dn NULL pfd_flop"
    lappend lines ".model pfd_flop d_dff(clk_delay=$delay set_delay=$delay reset_delay=$delay rise_delay=$delay fall_delay=$delay)"
    lappend lines "Aboth \[up dn\] both reset_and"
    lappend lines ".model reset_and d_and(rise_delay=[dict get $params pfd_reset_s] fall_delay=$delay)"
    lappend lines "Aoff pfd_en pfd_off gate_inverter"
    lappend lines "Areset \[both pfd_off\] pfd_reset gate_or"
    lappend lines ".model gate_and d_and(rise_delay=$delay fall_delay=$delay)"
    lappend lines ".model gate_or d_or(rise_delay=$delay fall_delay=$delay)"
    lappend lines ".model gate_inverter d_inverter(rise_delay=$delay fall_delay=$delay)"

    lappend lines "" "* PUMP"
    lappend lines "Apump \[up dn\] \[vup vdn\] pump_bridge"
    lappend lines ".model pump_bridge dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)"
    set currents {}
    foreach code {0 1 2 3} value $icp {
        lappend currents $code [expr {$value * 1e-6}]
    }
    lappend lines "Bpump 0 vctrl I = [pwl_text {v(icp_v)} $currents]"
    lappend lines "+ * (v(vup) * [pwl_text {v(vctrl)} [dict get $params pump_up]]"
    lappend lines "+ - v(vdn) * [pwl_text {v(vctrl)} [dict get $params pump_dn]])"

    lappend lines "" "* FILTER"
    lappend lines "Rfilter vctrl c1 [dict get $params r_ohm]"
    lappend lines "C1 c1 0 [dict get $params c1_f]"
    lappend lines "C2 vctrl 0 [dict get $params c2_f]"
    lappend lines "Vmid vmid 0 [dict get $params vmid_v]"
    lappend lines "Spreset_vctrl vctrl vmid vpreset 0 preset_switch"
    lappend lines "Spreset_c1 c1 vmid vpreset 0 preset_switch"
    lappend lines ".model preset_switch sw(vt=0.5 vh=0.1 ron=[dict get $params preset_ohm] roff=1e12)"

    set ic [dict merge [dict create vctrl [dict get $params vmid_v] c1 [dict get $params vmid_v]] [dict get $params ic]]
    set conditions {}
    dict for {node value} $ic {
        lappend conditions "v($node)=$value"
    }
    lappend lines ".ic [join $conditions { }]"

    # Only the saved nodes are kept, so that a 30 us run stays small.
    set saves [lsort -unique [concat vctrl [dict get $params save]]]
    set vectors {}
    foreach node $saves {
        lappend vectors "v($node)"
    }
    lappend lines ".save [join $vectors { }]"

    lappend lines "" ".control"
    lappend lines "pre_osdi osc_fai.osdi"
    lappend lines "tran [dict get $params save_step_s] [dict get $params tstop_s] 0 [dict get $params tmax_s]"
    lappend lines "eprvcd ref div up dn slip_n [join $logic_outputs { }] amp_ok rst_n wr rd > $name.vcd"
    if {[llength [dict get $params save]]} {
        lappend lines "linearize [join $vectors { }]"
        lappend lines "wrdata $name.data [join $vectors { }]"
    }
    lappend lines "echo \"@fig finished 1\""
    lappend lines ".endc" ".end"

    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# BUILD

# Compiles the logic (Verilator, pll_ctrl.so) and the oscillator into a run
# folder. Both come from the project as it stands, so a patched copy is
# simulated as patched.
proc loopmodel::build {dir} {
    variable root
    file mkdir $dir
    set sources [list [file join $root rtl pll_regs_pkg.sv] [file join $root rtl pll_ctrl.sv] \
        [file join $root model pll_ctrl_cosim.sv]]
    build_verilator $dir $sources
    if {[catch {exec openvaf [file join $root model osc_fai.va] -o [file join $dir osc_fai.osdi] 2>@1} message]} {
        error "loopmodel: openvaf failed: $message"
    }
    if {![file exists [file join $dir osc_fai.osdi]]} {
        error "loopmodel: openvaf wrote no osc_fai.osdi"
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set numdgt=15"
    close $handle
}

# Compiles the oscillator alone into a run folder, for a deck of transistors
# that holds the Verilog-A oscillator without the logic.
proc loopmodel::build_oscillator {dir} {
    variable root
    file mkdir $dir
    if {[catch {exec openvaf [file join $root model osc_fai.va] -o [file join $dir osc_fai.osdi] 2>@1} message]} {
        error "loopmodel: openvaf failed: $message"
    }
    if {![file exists [file join $dir osc_fai.osdi]]} {
        error "loopmodel: openvaf wrote no osc_fai.osdi"
    }
}

# The steps of ngspice's vlnggen script, which here stops before it links the
# shared library.
proc loopmodel::build_verilator {dir sources} {
    set shim [file normalize [file join [file dirname [auto_execok ngspice]] .. share ngspice scripts src]]
    foreach file {verilator_shim.cpp verilator_main.cpp ngspice/cmtypes.h} {
        if {![file exists [file join $shim $file]]} {
            error "loopmodel: ngspice's Verilator shim $file is not under $shim"
        }
    }
    set objects [file join $dir verilator]
    file delete -force $objects
    set common [list --Mdir $objects --prefix Vlng --top-module pll_ctrl_cosim -Wno-TIMESCALEMOD --CFLAGS -fpic]
    if {[catch {exec verilator {*}$common --cc {*}$sources 2>@1} message]} {
        error "loopmodel: verilator failed: $message"
    }

    # Port lists for the shim, from the ports that Verilator declared
    set handle [open [file join $objects Vlng.h]]
    set header [::read $handle]
    close $handle
    foreach {kind file} {IN inputs OUT outputs INOUT inouts} {
        set lines [list "/* Generated by loopmodel::build_verilator. */"]
        foreach {-> size name msb lsb} [regexp -all -inline "VL_${kind}(\\d*)\\(&(\\w+),(\\d+),(\\d+)\\)" $header] {
            lappend lines "VL_DATA($size,$name,$msb,$lsb)"
        }
        set handle [open [file join $objects $file.h] w]
        puts $handle [join $lines \n]
        close $handle
    }

    if {[catch {exec verilator {*}$common --CFLAGS -I$shim --cc --build --exe \
            [file join $shim verilator_main.cpp] [file join $shim verilator_shim.cpp] {*}$sources 2>@1} message]} {
        error "loopmodel: verilator build failed: $message"
    }
    set objs {}
    foreach name {verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a} {
        lappend objs [file join $objects $name]
    }
    if {[catch {exec g++ --shared {*}$objs -pthread -lpthread -o [file join $dir pll_ctrl.so] 2>@1} message]} {
        error "loopmodel: linking pll_ctrl.so failed: $message"
    }
}

# RUN

# Writes and runs one deck in dir, which must hold the built logic and
# oscillator. Returns a dict: digital (signal to a list of time and value),
# analog (time and each saved node, when save is set), deck, log.
proc loopmodel::run {dir name changes} {
    set params [parameters $changes]
    set deck [write $dir $name $changes]
    set text [open $deck]
    set body [::read $text]
    close $text

    set previous $bench::dir
    set bench::dir $dir
    set status [catch {bench::ngspice $name $body} output]
    set bench::dir $previous
    if {$status} {
        error $output
    }
    bench::figure [bench::figures $output] finished

    set result [dict create deck $deck log [file join $dir $name.log] \
        digital [read_vcd [file join $dir $name.vcd]]]
    set last [last_time [dict get $result digital]]
    if {$last < [dict get $params tstop_s] - 1.0 / [dict get $params fref_hz]} {
        error "loopmodel: the run of $name stopped at $last s, before [dict get $params tstop_s] s"
    }
    if {[llength [dict get $params save]]} {
        set names [lsort -unique [concat vctrl [dict get $params save]]]
        dict set result analog [bench::read_wrdata [file join $dir $name.data] $names]
    }
    return $result
}

proc loopmodel::last_time {digital} {
    set last 0.0
    dict for {signal changes} $digital {
        if {[llength $changes]} {
            set last [expr {max($last, [lindex $changes end-1])}]
        }
    }
    return $last
}

# WAVEFORMS

# Reads a VCD file of single-bit nodes into a dict of signal to a flat list
# of time (seconds) and value (0, 1 or x).
proc loopmodel::read_vcd {path} {
    if {![file exists $path]} {
        error "loopmodel: VCD file $path is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set scale ""
    if {[regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> count unit]} {
        set scale [expr {$count * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    }
    if {$scale eq ""} {
        error "loopmodel: $path has no readable \$timescale"
    }
    set codes [dict create]
    foreach {-> code name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)(?:\s+\S+)?\s+\$end} $text] {
        dict set codes $code $name
    }
    if {[dict size $codes] == 0} {
        error "loopmodel: $path declares no signal"
    }
    set start [string first "\$enddefinitions" $text]
    if {$start < 0} {
        error "loopmodel: $path has no \$enddefinitions"
    }

    set result [dict create]
    dict for {code name} $codes {
        dict set result $name {}
    }
    set time ""
    foreach token [regexp -all -inline {\S+} [string range $text [expr {$start + 15}] end]] {
        if {[string index $token 0] eq "#"} {
            set ticks [string range $token 1 end]
            if {![string is wideinteger -strict $ticks]} {
                error "loopmodel: $path has a garbled time '$token'"
            }
            set time [expr {$ticks * $scale}]
            continue
        }
        if {$token in {$end $dumpvars $dumpall $dumpon $dumpoff $comment}} {
            continue
        }
        set value [string tolower [string index $token 0]]
        set code [string range $token 1 end]
        if {$value ni {0 1 x z u} || ![dict exists $codes $code]} {
            error "loopmodel: $path has a garbled value change '$token'"
        }
        if {$time eq ""} {
            set time 0.0
        }
        if {$value in {z u}} {
            set value x
        }
        dict lappend result [dict get $codes $code] $time $value
    }
    return $result
}

proc loopmodel::changes {result signal} {
    set digital [dict get $result digital]
    if {![dict exists $digital $signal]} {
        error "loopmodel: no signal $signal in the run"
    }
    return [dict get $digital $signal]
}

# Value of a signal just after time (x before its first change).
proc loopmodel::value_at {result signal time} {
    set value x
    foreach {at level} [changes $result $signal] {
        if {$at > $time} break
        set value $level
    }
    return $value
}

# Value of a bus given most significant bit first, or x.
proc loopmodel::bus_at {result signals time} {
    set value 0
    foreach signal $signals {
        set bit [value_at $result $signal $time]
        if {$bit eq "x"} {
            return x
        }
        set value [expr {2 * $value + $bit}]
    }
    return $value
}

# Times at which a signal takes a value (rises for 1, falls for 0).
proc loopmodel::edges {result signal level} {
    set times {}
    set previous ""
    foreach {at value} [changes $result $signal] {
        if {$value eq $level && $previous ne $level} {
            lappend times $at
        }
        set previous $value
    }
    return $times
}

proc loopmodel::first_edge {result signal level {after -1}} {
    foreach time [edges $result $signal $level] {
        if {$time > $after} {
            return $time
        }
    }
    return ""
}
