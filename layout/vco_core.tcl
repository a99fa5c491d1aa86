# DEVICE TABLE
# MOS: name model W(total) L nf parts {d g s b} [cover]; each part draws
# nf/parts fingers of W/nf, with diffusion contacts over cover % of each
# finger (100 unless given). Resistors: name model W L segments {a b}, body on the
# substrate, a the lower end. MIM: name model W L {top bottom}.
set devices {
    {MLOADPA  pfet 200   0.3  20 1 {n3pa pb vdd vdd} 50}
    {MCASPA   nfet 20    0.15 2  1 {n3pa vcas n2pa vss} 50}
    {MGMPA    nfet 64    0.15 8  1 {n2pa outp vss vss}}
    {MFBPA    nfet 80    0.15 8  1 {vdd n3pa outp vss} 50}
    {MLOADPB  pfet 100   0.3  10 1 {n3pb pb vdd vdd} 50}
    {MCASPB   nfet 10    0.15 1  1 {n3pb vcas n2pb vss} 50}
    {MGMPB    nfet 32    0.15 4  1 {n2pb vcenp vss vss}}
    {MFBPB    nfet 40    0.15 4  1 {vdd n3pb vcenp vss}}
    {MSINKP   nfet 65    0.3  4  1 {vcenp vcenp vss vss}}
    {MNRPA    nfet 16    0.15 2  2 {n3pa n3pb tpa vss} 50}
    {MNRPB    nfet 8     0.15 1  1 {n3pb n3pa tpb vss} 50}
    {MTAILPA  nfet 4     0.3  2  2 {tpa vamp vss vss}}
    {MTAILPB  nfet 2     0.3  1  1 {tpb vamp vss vss}}
    {MLOADNA  pfet 200   0.3  20 1 {n3na pb vdd vdd} 50}
    {MCASNA   nfet 20    0.15 2  1 {n3na vcas n2na vss} 50}
    {MGMNA    nfet 64    0.15 8  1 {n2na outn vss vss}}
    {MFBNA    nfet 80    0.15 8  1 {vdd n3na outn vss} 50}
    {MLOADNB  pfet 100   0.3  10 1 {n3nb pb vdd vdd} 50}
    {MCASNB   nfet 10    0.15 1  1 {n3nb vcas n2nb vss} 50}
    {MGMNB    nfet 32    0.15 4  1 {n2nb vcenn vss vss}}
    {MFBNB    nfet 40    0.15 4  1 {vdd n3nb vcenn vss}}
    {MSINKN   nfet 65    0.3  4  1 {vcenn vcenn vss vss}}
    {MNRNA    nfet 16    0.15 2  2 {n3na n3nb tna vss} 50}
    {MNRNB    nfet 8     0.15 1  1 {n3nb n3na tnb vss} 50}
    {MTAILNA  nfet 4     0.3  2  2 {tna vamp vss vss}}
    {MTAILNB  nfet 2     0.3  1  1 {tnb vamp vss vss}}
    {MXP      nfet 130   0.3  8  2 {outp outn vss vss}}
    {MXN      nfet 130   0.3  8  2 {outn outp vss vss}}
    {MV0P     pfet 9     0.5  1  1 {vctrl g0p vctrl vctrl}}
    {MV1P     pfet 9     0.5  1  1 {vctrl g1p vctrl vctrl}}
    {MV2P     pfet 9     0.5  1  1 {vctrl g2p vctrl vctrl}}
    {MV3P     pfet 9     0.5  1  1 {vctrl g3p vctrl vctrl}}
    {MV0N     pfet 9     0.5  1  1 {vctrl g0n vctrl vctrl}}
    {MV1N     pfet 9     0.5  1  1 {vctrl g1n vctrl vctrl}}
    {MV2N     pfet 9     0.5  1  1 {vctrl g2n vctrl vctrl}}
    {MV3N     pfet 9     0.5  1  1 {vctrl g3n vctrl vctrl}}
    {MRBAND   nfet 1.8   0.5  1  1 {replica_bias vband vss vss}}
    {MRDIODE  pfet 20    0.3  2  1 {replica_bias replica_bias vdd vdd}}
    {MRLOAD   pfet 16    0.3  2  1 {replica_gyrator replica_bias vdd vdd}}
    {MRCAS    nfet 2     0.15 1  1 {replica_gyrator vdd replica_drain vss}}
    {MRGM     nfet 6.4   0.15 1  1 {replica_drain replica_tank vss vss}}
    {MRFB     nfet 8     0.15 1  1 {vdd replica_gyrator replica_tank vss}}
    {MRPAIR   nfet 13    0.3  1  1 {replica_tank replica_tank vss vss}}
    {MRSENSE  nfet 19    0.3  1  1 {replica_excess replica_tank vss vss}}
    {MRGMCOPY pfet 16    0.3  2  1 {replica_excess replica_bias vdd vdd}}
    {MREXCESS nfet 2     1    1  1 {replica_excess replica_excess vss vss}}
    {MRPULL   nfet 2     1    1  1 {vcas replica_excess vss vss}}
    {MPB      pfet 50    0.3  5  1 {pb pb vdd vdd}}
    {MBB      nfet 3.6   0.5  2  1 {pb vband vss vss}}
    {MBA      nfet 3.6   0.3  2  1 {pb vamp vss vss}}
    {MTREF    pfet 180   0.5  20 1 {tref tref vdd vdd}}
    {MTMIR    pfet 360   0.5  40 2 {tap3 tref vdd vdd}}
    {RB0P     res0p35 0.35 20    1 {g0p tap0}}
    {RB1P     res0p35 0.35 20    1 {g1p tap1}}
    {RB2P     res0p35 0.35 20    1 {g2p tap2}}
    {RB3P     res0p35 0.35 20    1 {g3p tap3}}
    {RB0N     res0p35 0.35 20    1 {g0n tap0}}
    {RB1N     res0p35 0.35 20    1 {g1n tap1}}
    {RB2N     res0p35 0.35 20    1 {g2n tap2}}
    {RB3N     res0p35 0.35 20    1 {g3n tap3}}
    {RCAS     res0p35 0.35 55    1 {vcas vdd}}
    {RTREF    res1p41 1.41 84.32 4 {vss tref}}
    {RS3      res1p41 1.41 9.93  1 {tap2 tap3}}
    {RS2      res1p41 1.41 9.93  1 {tap1 tap2}}
    {RS1      res1p41 1.41 4.57  1 {tap0 tap1}}
    {RS0      res1p41 1.41 41.98 2 {vss tap0}}
    {CDEGP    mim 15  15  {tpa tpb}}
    {CDEGN    mim 15  15  {tna tnb}}
    {CC0P     mim 4.5 4.5 {n3pa g0p}}
    {CC1P     mim 4.5 4.5 {n3pa g1p}}
    {CC2P     mim 4.5 4.5 {n3pa g2p}}
    {CC3P     mim 4.5 4.5 {n3pa g3p}}
    {CC0N     mim 4.5 4.5 {n3na g0n}}
    {CC1N     mim 4.5 4.5 {n3na g1n}}
    {CC2N     mim 4.5 4.5 {n3na g2n}}
    {CC3N     mim 4.5 4.5 {n3na g3n}}
    {CCAS     mim 20  20  {vcas vss}}
    {CD0      mim 21  21  {tap0 vss}}
    {CD1      mim 21  21  {tap1 vss}}
    {CD2      mim 21  21  {tap2 vss}}
    {CD3      mim 21  21  {tap3 vss}}
}

# FLOORPLAN
# Rows from the top; an empty row only opens a channel below it. A name with .k is part k of a split device, /r turns a
# resistor flat, /m flips a capacitor left to right; DUMMY.n draws a shorted dummy of that device's finger; a
# number is a gap in um.
# The two halves mirror about x = 0, the P side on the left.
set rows {
    {top    {}}
    {ladder {CD0 1 RS0 0 RS1 0 RS2 0 RS3 0 RTREF 0 MTREF 0 MTMIR.1 0 MTMIR.2 2 CD3}}
    {slices {CD1 1 MV3P 1 RB3P 2.38 MV2P 1 RB2P 2.38 MV1P 1 RB1P 2.38 MV0P 1 RB0P 7.3
             RB0N 1 MV0N 2.38 RB1N 1 MV1N 2.38 RB2N 1 MV2N 2.38 RB3N 1 MV3N 1 CD2/m}}
    {loads  {MLOADPB 1.5 MLOADPA 1.5 CC3P 1.5 CC2P 1.5 CC1P 1.5 CC0P 3 MPB 3
             CC0N/m 1.5 CC1N/m 1.5 CC2N/m 1.5 CC3N/m 1.5 MLOADNA 1.5 MLOADNB}}
    {gyro   {MCASPB 2 MFBPB 2 DUMMY.MNRPB 1 MNRPA.1 2 MNRPB 2 MNRPA.2 1 DUMMY.MNRPB 2
             MCASPA 1 MFBPA 1 MGMPA 2
             DUMMY.MXP 1 MXP.1 1 MXN.1 1 MXN.2 1 MXP.2 1 DUMMY.MXP 2
             MGMNA 1 MFBNA 1 MCASNA 2
             DUMMY.MNRNB 1 MNRNA.2 2 MNRNB 2 MNRNA.1 1 DUMMY.MNRNB 2 MFBNB 2 MCASNB}}
    {bias   {MGMPB 1 MSINKP 1 DUMMY.MTAILPB 1 MTAILPA.1 2 MTAILPB 2 MTAILPA.2 1 DUMMY.MTAILPB 2
             MBB 2 MBA 2 MRBAND 2 MRCAS 2 MRGM 2 MRFB 2 MRPAIR 2 MRSENSE 2 MREXCESS 2 MRPULL 2
             MRDIODE 1.4 MRLOAD 1.4 MRGMCOPY 2
             DUMMY.MTAILNB 1 MTAILNA.2 2 MTAILNB 2 MTAILNA.1 1 DUMMY.MTAILNB 1 MSINKN 1 MGMNB}}
    {bottom {CDEGP 2 CCAS 2 RCAS/r 2 CDEGN/m}}
}

# Nets of the P side and their N-side images, given the same tracks
set mirrored {n3pa n3na n3pb n3nb n2pa n2na n2pb n2nb outp outn vcenp vcenn
    tpa tna tpb tnb g0p g0n g1p g1n g2p g2n g3p g3n}

# Ports in the schematic's order
set ports {vdd vss vctrl outp outn vband vamp}

# RULES
set grid 0.005
set bar_h 0.42        ;# m2 bar over a device
set track_h 0.48      ;# m2 track in a channel
set track_pitch 0.68
set stub_w 0.39       ;# m3 stub and riser, as wide as a via2 pad
set stub_pitch 0.7
set stub_grid 1.4     ;# stubs of a row sit on its grid, the next row's
                      ;# grid halfway between, so no two stubs meet
set channel_margin 0.45
set ring_margin 1.5

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out

# HELPERS
proc twin {net} {
    set k [lsearch -exact $::mirrored $net]
    if {$k < 0} {return ""}
    return [lindex $::mirrored [expr {$k ^ 1}]]
}

proc ongrid {v} {
    return [expr {round($v / $::grid) * $::grid}]
}

proc boxum {x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
}

proc record {layer x1 y1 x2 y2 net} {
    lappend ::shapes [list $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}] $net]
}

proc rect {layer x1 y1 x2 y2 net} {
    boxum [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
    if {$layer in {metal2 metal3 metal4}} {
        record $layer $x1 $y1 $x2 $y2 $net
    }
}

# Straight wire of width w from (x1,y1) to (x2,y2); one of the two must agree
proc wire {layer w x1 y1 x2 y2 net} {
    set h [expr {$w / 2.0}]
    if {abs($x1 - $x2) < 1e-6} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2 $net
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}] $net
    }
}

proc via {level x y net} {
    set size [dict get {1 0.27 2 0.29 3 0.33} $level]
    set h [expr {$size / 2.0}]
    boxum [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$level == 3} {
        paint via3
    } else {
        kit_draw sky130::via${level}_draw
    }
    switch $level {
        1 {record metal2 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}] $net}
        2 {
            record metal2 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}] $net
            record metal3 [expr {$x - $h - 0.05}] [expr {$y - $h - 0.025}] [expr {$x + $h + 0.05}] [expr {$y + $h + 0.025}] $net
        }
        3 {record metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $net}
    }
}

# The kit's drawing procedures read the box in internal units
proc kit_draw {args} {
    units internal
    {*}$args
    units microns
}

proc mcon_strip {x1 y1 x2 y2} {
    set xc [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    set hx [expr {max(0.09, ($x2 - $x1) / 2)}]
    set hy [expr {max(0.09, ($y2 - $y1) / 2)}]
    boxum [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]
    kit_draw sky130::mcon_draw vert
}

# Rectangles of a generated cell, by layer, in um of the cell's own frame;
# the kit's .mag files count in 5 nm units (magscale 1 2)
proc read_cell {def} {
    set layers [dict create]
    set layer ""
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $file
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {name rects} $layers {
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    dict set layers bbox [list $x1 $y1 $x2 $y2]
    return $layers
}

proc rects {cell layers} {
    set list {}
    foreach layer $layers {
        if {[dict exists $cell $layer]} {
            lappend list {*}[dict get $cell $layer]
        }
    }
    return $list
}

# A snaked resistor extracts shorter than the sum of its segments, by a fixed
# amount at each bend; each segment is lengthened to make up for it.
proc segment_length {kind width length segments} {
    if {$segments == 1} {return $length}
    set cmd [dict get {res0p35 sky130_fd_pr__res_high_po_0p35 res1p41 sky130_fd_pr__res_high_po_1p41} $kind]
    set segment [expr {double($length) / $segments}]
    for {set pass 0} {$pass < 3} {incr pass} {
        load calibrate_${kind}_$pass -silent
        box values 0 0 0 0
        magic::gencell sky130::$cmd trial w $width l $segment nx $segments snake 1 guard 1
        extract all
        ext2spice lvs
        ext2spice -o calibrate.spice
        set file [open calibrate.spice]
        set text [read $file]
        close $file
        if {![regexp {\sl=([0-9.]+)} $text -> drawn]} {error "calibration of $kind found no length"}
        if {abs($drawn - $length) < 0.0005 * $length} break
        set segment [ongrid [expr {$segment + ($length - $drawn) / $segments}]]
    }
    return $segment
}

# DEVICES
units microns
snap internal
set lengths [dict create]
foreach device $devices {
    lassign $device name model width length segments
    if {$model in {res0p35 res1p41}} {
        dict set lengths $name [segment_length $model $width $length $segments]
    }
}
load vco_core -silent
tech unlock *
set shapes {}
set parked 0

# One kit cell, parked clear of the core until it is placed; the
# generator's w is the width of one finger
proc generate {name kind args} {
    set park [expr {500 + 150 * [incr ::parked]}]
    box values ${park}um 0 ${park}um 0
    set cmd [dict get {
        nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8
        res0p35 sky130_fd_pr__res_high_po_0p35 res1p41 sky130_fd_pr__res_high_po_1p41
        mim sky130_fd_pr__cap_mim_m3_1} $kind]
    magic::gencell sky130::$cmd $name {*}$args
    select cell $name
    set def [instance list celldef]
    set bbox [box values]
    select clear
    if {![info exists ::cells($def)]} {
        writeall force $def
        set ::cells($def) [read_cell $def]
    }
    lassign $bbox x1 y1 x2 y2
    return [dict create name $name kind $kind def $def \
        width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
}

set instances [dict create]
foreach device $devices {
    set name [lindex $device 0]
    set model [lindex $device 1]
    switch $model {
        nfet - pfet {
            lassign $device name model width length fingers parts nets cover
            if {$cover eq ""} {set cover 100}
            set finger [expr {double($width) / $fingers}]
            set per_part [expr {$fingers / $parts}]
            if {$per_part * $parts != $fingers} {
                error "$name: $fingers fingers do not split into $parts parts"
            }
            for {set k 1} {$k <= $parts} {incr k} {
                set inst [expr {$parts > 1 ? "$name.$k" : $name}]
                set cell [generate [string map {. _} $inst] $model \
                    w $finger l $length nf $per_part topc 1 botc 0 guard 1 viadrn 100 viasrc 0 diffcov $cover]
                dict set cell nets $nets
                dict set instances $inst $cell
            }
            dict set mos $name [list $model $finger $length $nets $cover]
        }
        res0p35 - res1p41 {
            lassign $device name model width length segments nets
            set args [list w $width l [dict get $lengths $name] nx $segments guard 1]
            if {$segments > 1} {lappend args snake 1}
            set cell [generate $name $model {*}$args]
            dict set cell nets $nets
            dict set instances $name $cell
        }
        mim {
            lassign $device name model width length nets
            set cell [generate $name mim w $width l $length]
            dict set cell nets $nets
            dict set instances $name $cell
        }
    }
}

# Shorted dummy of a device's finger, all terminals on its body net
proc dummy {device} {
    lassign [dict get $::mos $device] model finger length nets cover
    set name ${device}_dummy[incr ::dummy_count]
    set cell [generate $name $model w $finger l $length nf 1 topc 1 botc 0 guard 1 viadrn 100 viasrc 0 diffcov $cover]
    dict set cell nets [lrepeat 4 [lindex $nets 3]]
    dict set ::instances $name $cell
    return $name
}
set dummy_count 0

# PINS
# Bars of a transistor, each {net y vias} in um from the cell's lower left,
# with vias as {stripe|li|ring|gate x}
proc mos_pins {inst} {
    set cell [dict get $::instances $inst]
    set geometry $::cells([dict get $cell def])
    lassign [dict get $geometry bbox] ox oy
    lassign [dict get $cell nets] d g s b
    set stripes {}
    foreach r [rects $geometry {ndiffc pdiffc}] {
        lassign $r x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2 - $ox}] [expr {$y1 - $oy}] [expr {$y2 - $oy}]]
    }
    set stripes [lsort -real -index 0 $stripes]
    lassign [lindex $stripes 0] - sy1 sy2
    set pads {}
    foreach r [rects $geometry polycont] {
        lassign $r x1 y1 x2 y2
        lappend pads [list [expr {($x1 + $x2) / 2 - $ox}] [expr {$y1 - $oy}] [expr {$y2 - $oy}]]
    }
    set sides {}
    foreach r [rects $geometry {psubdiffcont nsubdiffcont}] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 3 * ($x2 - $x1)} {
            lappend sides [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]]
        }
    }
    set sides [lsort -real -index 0 $sides]
    set sides [list [lindex $sides 0] [lindex $sides end]]

    # Source and drain bars across the stripes, the body on the source's.
    # Only the source stripes carry m1 (the kit's drain side, every other
    # stripe from the left); a drain stripe is bare li with one mcon under
    # its bar, which takes the m1 beside m1 off the drain node.
    set metal {}
    foreach r [rects $geometry viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 0.5} {lappend metal [expr {($x1 + $x2) / 2 - $ox}]}
    }
    set bars [dict create]
    set k 0
    foreach stripe $stripes {
        set x [lindex $stripe 0]
        set covered 0
        foreach m $metal {
            if {abs($m - $x) < 0.05} {set covered 1}
        }
        if {$covered != ($k % 2 == 0)} {error "$inst: stripe $k has the wrong metal"}
        dict lappend bars [expr {$k % 2 ? "d" : "s"}] [list [expr {$covered ? "stripe" : "li"}] $x]
        incr k
    }
    if {$b in [list $s $d]} {
        foreach side $sides {
            lassign $side x1 - x2
            dict lappend bars [expr {$b eq $s ? "s" : "d"}] [list ring [expr {($x1 + $x2) / 2}]]
        }
        dict set ::ties $inst $sides
    }
    if {($sy2 - $sy1) / 2 - 0.25 < $::bar_h + 0.15} {
        error "$inst: fingers too short for two bars"
    }
    set bar_list [list \
        [list $s [expr {$sy1 + 0.25}] [dict get $bars s]] \
        [list $d [expr {($sy1 + $sy2) / 2}] [dict get $bars d]]]

    # Gate bars through vias on the top and bottom contact rows
    set top {}
    set bottom {}
    set mid [expr {($sy1 + $sy2) / 2}]
    foreach pad $pads {
        lassign $pad x y1 y2
        if {$y1 > $mid} {
            lappend top [list gate $x]
            set ytop [expr {$y1 + 0.10}]
        } else {
            lappend bottom [list gate $x]
            set ybottom [expr {$y2 - 0.10}]
        }
    }
    if {[llength $top]} {lappend bar_list [list $g $ytop $top]}
    if {[llength $bottom]} {lappend bar_list [list $g $ybottom $bottom]}
    return $bar_list
}

proc res_pins {inst} {
    set cell [dict get $::instances $inst]
    set geometry $::cells([dict get $cell def])
    lassign [dict get $geometry bbox] ox oy right top
    set middle [expr {($oy + $top) / 2}]
    set ends {}
    foreach r [rects $geometry xpolycontact] {
        lassign $r x1 y1 x2 y2
        lappend ends [list [expr {($x1 + $x2) / 2 - $ox}] [expr {($y1 + $y2) / 2 - $oy}]]
    }
    set ends [lsort -real -index 1 [lsort -real -index 0 $ends]]
    set pins {}
    foreach end $ends net [dict get $cell nets] {
        lassign $end x y
        if {[dict exists $cell turned]} {
            lappend pins [list $net $y [expr {$right - $ox - $x}] any]
        } else {
            set side [expr {$y > $middle - $oy ? "up" : "down"}]
            lappend pins [list $net $x $y $side]
        }
    }
    return $pins
}

# A quarter turn clockwise; only resistors, whose two ends then lie level
proc turn {inst} {
    set cell [dict get $::instances $inst]
    select cell [dict get $cell name]
    clockwise 90
    set box [box values]
    select clear
    lassign $box x1 y1 x2 y2
    dict set cell width [expr {$x2 - $x1}]
    dict set cell height [expr {$y2 - $y1}]
    dict set cell turned 1
    dict set ::instances $inst $cell
}

proc mim_geometry {inst} {
    set cell [dict get $::instances $inst]
    set geometry $::cells([dict get $cell def])
    lassign [dict get $geometry bbox] ox oy
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r [rects $geometry {metal3 via3 mimcap mimcapcontact}] {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    lassign [lindex [rects $geometry mimcapcontact] 0] c1 c2 c3 c4
    set plates [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}] \
        [expr {$c1 - $ox}] [expr {$c2 - $oy}] [expr {$c3 - $ox}] [expr {$c4 - $oy}]]
    if {[dict exists $cell flipped]} {
        lassign $plates m1 m2 m3 m4 c1 c2 c3 c4
        set w [dict get $cell width]
        set plates [list [expr {$w - $m3}] $m2 [expr {$w - $m1}] $m4 [expr {$w - $c3}] $c2 [expr {$w - $c1}] $c4]
    }
    return $plates
}

# A MIM capacitor flipped left to right, for the N side of a mirrored row
proc flip {inst} {
    set cell [dict get $::instances $inst]
    select cell [dict get $cell name]
    sideways
    select clear
    dict set cell flipped 1
    dict set ::instances $inst $cell
}

# Stub places of a row between lo and hi
proc grid_points {row lo hi} {
    set offset [expr {($row % 2) * $::stub_grid / 2}]
    set n [expr {int(ceil(($lo - $offset) / $::stub_grid))}]
    set points {}
    while {[set x [expr {$offset + $n * $::stub_grid}]] <= $hi + 1e-6} {
        lappend points $x
        incr n
    }
    return $points
}

proc nearest_point {row x lo hi} {
    set best ""
    foreach point [grid_points $row $lo $hi] {
        if {$best eq "" || abs($point - $x) < abs($best - $x)} {set best $point}
    }
    if {$best eq ""} {error "row $row: no stub place between $lo and $hi"}
    return $best
}

# A row whose items mirror in width about its middle is drawn as a mirror
# image: the left half keeps its places, moved left by whole stub places if
# it reaches past the middle, and the right half is its reflection.
proc item_width {item} {
    if {[string is double -strict $item]} {return $item}
    return [dict get $::instances $item width]
}

proc symmetric {resolved} {
    set count [llength $resolved]
    for {set k 0} {$k < $count / 2} {incr k} {
        set a [lindex $resolved $k]
        set b [lindex $resolved [expr {$count - 1 - $k}]]
        if {[string is double -strict $a] != [string is double -strict $b]} {return 0}
        if {abs([item_width $a] - [item_width $b]) > 0.01} {return 0}
    }
    return [expr {$count > 1}]
}

proc mirror_row {resolved} {
    set count [llength $resolved]
    set half [expr {$count / 2}]
    if {$count % 2} {
        set middle [lindex $resolved $half]
        set reach [expr {[item_width $middle] / 2}]
        if {![string is double -strict $middle]} {
            set before [lindex $resolved [expr {$half - 1}]]
            set reach [expr {$reach + ([string is double -strict $before] ? $before / 2.0 : 0)}]
        }
    } else {
        set reach 0.0
    }
    set edge -1e9
    for {set k 0} {$k < $half} {incr k} {
        set item [lindex $resolved $k]
        if {[string is double -strict $item]} continue
        set edge [expr {max($edge, [lindex [dict get $::instances $item slot] 1])}]
    }
    set move [expr {$edge > -$reach + 1e-6 ? ceil(($edge + $reach) / $::stub_grid - 1e-9) * $::stub_grid : 0.0}]
    for {set k 0} {$k < $half} {incr k} {
        set item [lindex $resolved $k]
        if {[string is double -strict $item]} continue
        set x [ongrid [expr {[dict get $::instances $item x] - $move}]]
        lassign [dict get $::instances $item slot] s0 s1
        dict set ::instances $item x $x
        dict set ::instances $item slot [list [expr {$s0 - $move}] [expr {$s1 - $move}]]
        set twin [lindex $resolved [expr {$count - 1 - $k}]]
        set width [dict get $::instances $twin width]
        dict set ::instances $twin x [ongrid [expr {-$x - $width}]]
        dict set ::instances $twin slot [list [expr {$move - $s1}] [expr {$move - $s0}]]
    }
    if {$count % 2 && ![string is double -strict $middle]} {
        set width [dict get $::instances $middle width]
        dict set ::instances $middle x [ongrid [expr {-$width / 2}]]
        dict set ::instances $middle slot [list [expr {-$reach}] $reach]
    }
}

# PLACEMENT ACROSS
# Each placed instance gets its row, x of its lower left and its slot
set placed {}
set row_index 0
foreach row $rows {
    lassign $row row_name items
    set resolved {}
    foreach item $items {
        if {[string is double -strict $item]} {
            lappend resolved $item
        } elseif {[string match DUMMY.* $item]} {
            lappend resolved [dummy [string range $item 6 end]]
        } elseif {[string match */m $item]} {
            set item [string range $item 0 end-2]
            if {![dict exists $instances $item]} {error "row $row_name: no device $item"}
            flip $item
            lappend resolved $item
        } elseif {[string match */r $item]} {
            set item [string range $item 0 end-2]
            if {![dict exists $instances $item]} {error "row $row_name: no device $item"}
            turn $item
            lappend resolved $item
        } else {
            if {![dict exists $instances $item]} {error "row $row_name: no device $item"}
            lappend resolved $item
        }
    }
    if {![llength $resolved]} {
        incr row_index
        continue
    }
    set total 0.0
    foreach item $resolved {
        if {[string is double -strict $item]} {
            set total [expr {$total + $item}]
        } else {
            set total [expr {$total + [dict get $instances $item width]}]
        }
    }
    set x [ongrid [expr {-$total / 2}]]
    set count [llength $resolved]
    for {set k 0} {$k < $count} {incr k} {
        set item [lindex $resolved $k]
        if {[string is double -strict $item]} {
            set x [expr {$x + $item}]
            continue
        }
        set width [dict get $instances $item width]
        set before [lindex $resolved [expr {$k - 1}]]
        set after [lindex $resolved [expr {$k + 1}]]
        set left [expr {$k > 0 && [string is double -strict $before] ? $before / 2.0 : 1.5}]
        set right [expr {[string is double -strict $after] ? $after / 2.0 : 1.5}]
        if {$k > 0 && ![string is double -strict $before]} {set left 0}
        if {$k < $count - 1 && ![string is double -strict $after]} {set right 0}
        if {[dict get $instances $item kind] in {nfet pfet}} {
            lassign [dict get $instances $item nets] d g s
            set needed [llength [lsort -unique [list $d $g $s]]]
            set shift 0
            while {[llength [grid_points $row_index [expr {$x - $left + 0.3}] \
                    [expr {$x + $width + $right - 0.3}]]] < $needed} {
                set x [ongrid [expr {$x + 0.05}]]
                if {[incr shift] > 40} {error "$item: no stub places"}
            }
        }
        dict set instances $item row $row_index
        dict set instances $item x $x
        dict set instances $item slot [list [expr {$x - $left}] [expr {$x + $width + $right}]]
        lappend placed $item
        set x [expr {$x + $width}]
    }

    # Centre the row by a whole number of stub places
    set first [lindex $resolved 0]
    set start [dict get $instances $first x]
    set centre [expr {round(-($start + $x) / 2 / $stub_grid) * $stub_grid}]
    foreach item $resolved {
        if {[string is double -strict $item]} continue
        dict set instances $item x [ongrid [expr {[dict get $instances $item x] + $centre}]]
        lassign [dict get $instances $item slot] s0 s1
        dict set instances $item slot [list [expr {$s0 + $centre}] [expr {$s1 + $centre}]]
    }
    if {[symmetric $resolved]} {mirror_row $resolved}
    incr row_index
}
set row_count [llength $rows]

proc closer {target a b} {
    return [expr {abs($a - $target) < abs($b - $target) ? -1 : (abs($a - $target) > abs($b - $target) ? 1 : 0)}]
}

# PIN LIST
# kind mos: stub with via2 on its bars; res: pad with mcon, via1 and via2;
# top: MIM top plate through m4 and via3; bottom: m3 from the plate's edge.
set pins {}
set bars {}
foreach inst $placed {
    set cell [dict get $instances $inst]
    set x0 [dict get $cell x]
    lassign [dict get $cell slot] s0 s1
    set row [dict get $cell row]
    switch [dict get $cell kind] {
        nfet - pfet {
            set bar_list [mos_pins $inst]
            set nets {}
            foreach bar $bar_list {
                lappend bars [list $inst {*}$bar]
                if {[lindex $bar 0] ni $nets} {lappend nets [lindex $bar 0]}
            }
            set count [llength $nets]
            set points [grid_points $row [expr {$s0 + 0.3}] [expr {$s1 - 0.3}]]
            set m [llength $points]
            if {$m < $count} {
                error "$inst: no room for $count stubs in [dict get $cell slot]"
            }
            set k 0
            foreach net $nets {
                set index [expr {$count == 1 ? $m / 2 : round($k * ($m - 1) / double($count - 1))}]
                set x [lindex $points $index]
                set ys {}
                foreach bar $bar_list {
                    if {[lindex $bar 0] eq $net} {lappend ys [lindex $bar 1]}
                }
                set vias {}
                foreach y $ys {lappend vias [list 2 $y]}
                lappend pins [dict create inst $inst row $row net $net kind mos x $x \
                    low [tcl::mathfunc::min {*}$ys] high [tcl::mathfunc::max {*}$ys] vias $vias side any]
                incr k
            }
        }
        res0p35 - res1p41 {
            set taken {}
            foreach pin [res_pins $inst] {
                lassign $pin net x y side
                set pad [expr {$x0 + $x}]
                set used [expr {[info exists taken] ? $taken : {}}]
                set stub [nearest_point $row $pad [expr {$s0 + 0.45}] [expr {$s1 - 0.45}]]
                if {$stub in $used} {
                    set stub [nearest_point $row [expr {2 * $pad - $stub}] [expr {$s0 + 0.45}] [expr {$s1 - 0.45}]]
                }
                lappend taken $stub
                lappend pins [dict create inst $inst row $row net $net kind res \
                    x $stub pad $pad low $y high $y vias [list [list 2 $y]] side $side]
            }
        }
        mim {
            lassign [mim_geometry $inst] m1 m2 m3 m4 c1 c2 c3 c4
            lassign [dict get $cell nets] top bottom
            set yc [expr {($m2 + $m4) / 2}]
            set xt [nearest_point $row [expr {$x0 + ($c1 + $c3) / 2}] [expr {$x0 + $c1 + 0.3}] [expr {$x0 + $c3 - 0.3}]]
            set xb ""
            foreach point [lsort -command [list closer [expr {$x0 + ($m1 + $m3) / 2}]] \
                    [grid_points $row [expr {$x0 + $m1 + 0.3}] [expr {$x0 + $m3 - 0.3}]]] {
                if {$xb eq "" && abs($point - $xt) > 1.0} {set xb $point}
            }
            lappend pins [dict create inst $inst row $row net $top kind top \
                x $xt low $c2 high $c4 vias {} side any]
            lappend pins [dict create inst $inst row $row net $bottom kind bottom \
                x $xb low $m2 high $m4 vias {} side any]
            dict set instances $inst plates [list $m1 $m2 $m3 $m4 $c1 $c2 $c3 $c4]
        }
    }
}

# CHANNELS
# Channel c lies between rows c and c + 1. A net spans the channels between
# its highest and lowest pins; a row it crosses without a pin gets a riser.
set nets {}
foreach pin $pins {
    dict lappend nets [dict get $pin net] $pin
}
set spans [dict create]
dict for {net list} $nets {
    set forced {}
    set free {}
    foreach pin $list {
        set row [dict get $pin row]
        switch [dict get $pin side] {
            up {lappend forced [expr {$row - 1}]}
            down {lappend forced $row}
            default {lappend free $row}
        }
    }
    if {[llength $forced]} {
        set low [tcl::mathfunc::min {*}$forced]
        set high [tcl::mathfunc::max {*}$forced]
        foreach row $free {
            if {$row < $low} {set low $row}
            if {$row - 1 > $high} {set high [expr {$row - 1}]}
        }
    } else {
        set top [tcl::mathfunc::min {*}$free]
        set bottom [tcl::mathfunc::max {*}$free]
        if {$top == $bottom} {
            set low [expr {$top < $row_count - 1 ? $top : $top - 1}]
            set high $low
        } else {
            set low $top
            set high [expr {$bottom - 1}]
        }
    }
    if {$low < 0 || $high > $row_count - 2} {error "$net: leaves the rows"}
    dict set spans $net [list $low $high]
}

# Entries: {net x from} for each channel; from is top, bottom or none
for {set c 0} {$c < $row_count - 1} {incr c} {set entries($c) {}}
set stubs {}
foreach pin $pins {
    set net [dict get $pin net]
    set row [dict get $pin row]
    lassign [dict get $spans $net] low high
    set channels {}
    switch [dict get $pin side] {
        up {set channels [list [expr {$row - 1}]]}
        down {set channels [list $row]}
        default {
            foreach c [list [expr {$row - 1}] $row] {
                if {$c >= $low && $c <= $high} {lappend channels $c}
            }
        }
    }
    dict set pin channels $channels
    foreach c $channels {
        lappend entries($c) [list $net [dict get $pin x] [expr {$c == $row ? "top" : "bottom"}]]
    }
    lappend stubs $pin
}
set pins $stubs

# Occupied m3 in each row, for risers
proc row_blocked {row x} {
    foreach pin $::pins {
        if {[dict get $pin row] == $row && abs([dict get $pin x] - $x) < 0.75} {return 1}
    }
    foreach inst $::placed {
        set cell [dict get $::instances $inst]
        if {[dict get $cell row] == $row && [dict exists $cell plates]} {
            lassign [dict get $cell plates] m1 - m3
            set x0 [dict get $cell x]
            if {$x > $x0 + $m1 - 1.8 && $x < $x0 + $m3 + 1.8} {return 1}
        }
    }
    foreach riser $::risers {
        lassign $riser - rr rx
        if {$rr == $row && abs($rx - $x) < 0.75} {return 1}
    }
    return 0
}

# Outer ring x, and the vss track that reaches it
set left 1e9; set right -1e9
foreach inst $placed {
    lassign [dict get $instances $inst slot] s0 s1
    set left [expr {min($left, $s0)}]; set right [expr {max($right, $s1)}]
}
foreach pin $pins {
    set left [expr {min($left, [dict get $pin x] - 0.5)}]
    set right [expr {max($right, [dict get $pin x] + 0.5)}]
}
set ring_left [expr {$left - $ring_margin}]
set ring_right [expr {$right + $ring_margin}]
set ring_channel [lindex [dict get $spans vss] 0]
lappend entries($ring_channel) [list vss $ring_left none]


set risers {}
dict for {net span} $spans {
    lassign $span low high
    for {set row [expr {$low + 1}]} {$row <= $high} {incr row} {
        set found 0
        foreach pin [dict get $nets $net] {
            if {[dict get $pin row] == $row && [dict get $pin side] eq "any"} {set found 1}
        }
        if {$found} continue
        set xs {}
        foreach c [list [expr {$row - 1}] $row] {
            foreach entry $entries($c) {
                if {[lindex $entry 0] eq $net} {lappend xs [lindex $entry 1]}
            }
        }
        set target [expr {[llength $xs] && [twin $net] ne "" ? [tcl::mathop::+ {*}$xs] / [llength $xs] : 0.0}]
        set x ""
        set candidates [grid_points $row [expr {$ring_left + 1}] [expr {$ring_right - 1}]]
        foreach try [lsort -command [list closer $target] $candidates] {
            if {![row_blocked $row $try]} {
                set x $try
                break
            }
        }
        if {$x eq ""} {error "$net: no riser through row $row"}
        lappend risers [list $net $row $x]
        lappend entries([expr {$row - 1}]) [list $net $x bottom]
        lappend entries($row) [list $net $x top]
    }
}

# TRACKS

# Left-edge packing, top track first; a stub entering from the top must end
# above any other net's stub that enters from the bottom at the same x.
proc assign_tracks {channel} {
    set intervals [dict create]
    foreach entry $::entries($channel) {
        lassign $entry net x
        if {[dict exists $intervals $net]} {
            lassign [dict get $intervals $net] a b
            dict set intervals $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set intervals $net [list $x $x]
        }
    }
    set above [dict create]
    foreach net [dict keys $intervals] {dict set above $net {}}
    foreach a $::entries($channel) {
        lassign $a net_a xa from_a
        if {$from_a ne "top"} continue
        foreach b $::entries($channel) {
            lassign $b net_b xb from_b
            if {$from_b eq "bottom" && $net_b ne $net_a && abs($xa - $xb) < $::stub_pitch - 0.01} {
                dict lappend above $net_b $net_a
            }
        }
    }
    set tracks [dict create]
    set left [dict keys $intervals]
    set track 0
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set ok 1
            foreach upper [dict get $above $net] {
                if {![dict exists $tracks $upper]} {set ok 0}
            }
            if {$ok} {lappend ready [list $net {*}[dict get $intervals $net]]}
        }
        if {![llength $ready]} {error "channel $channel: cyclic constraints among $left"}
        set taken {}
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net
            if {[dict exists $tracks $net]} continue
            set twin [twin $net]
            set group [list $net]
            if {$twin ne "" && [lsearch -exact -index 0 $ready $twin] >= 0 && ![dict exists $tracks $twin]} {
                lappend group $twin
            }
            foreach candidate $group {
                lassign [dict get $intervals $candidate] a b
                set free 1
                foreach span $taken {
                    lassign $span c d
                    if {$a < $d + 1.0 && $c < $b + 1.0} {set free 0}
                }
                if {$free} {
                    dict set tracks $candidate $track
                    lappend taken [list $a $b]
                    set left [lsearch -all -inline -not -exact $left $candidate]
                }
            }
        }
        incr track
    }
    return [list $track $tracks $intervals]
}

for {set c 0} {$c < $row_count - 1} {incr c} {
    lassign [assign_tracks $c] tracks($c) track($c) interval($c)
}

# PLACEMENT DOWN
set y 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set height 0
    foreach inst $placed {
        if {[dict get $instances $inst row] == $r} {
            set pad [expr {[dict get $instances $inst kind] eq "mim" ? 2.0 : 0.0}]
            set height [expr {max($height, [dict get $instances $inst height] + $pad)}]
        }
    }
    set row_center($r) [expr {$y - $height / 2}]
    set y [expr {$y - $height}]
    if {$r < $row_count - 1} {
        set channel_top($r) $y
        set y [expr {$y - 2 * $channel_margin - $tracks($r) * $track_pitch}]
    }
}
set bottom_y $y

proc track_y {channel net} {
    set t [dict get $::track($channel) $net]
    return [expr {$::channel_top($channel) - $::channel_margin - ($t + 0.5) * $::track_pitch}]
}

foreach inst $placed {
    set cell [dict get $instances $inst]
    set y0 [ongrid [expr {$row_center([dict get $cell row]) - [dict get $cell height] / 2}]]
    dict set instances $inst y $y0
    select cell [dict get $cell name]
    move to [ongrid [dict get $cell x]]um [ongrid $y0]um
    select clear
}

# DRAWING
# Bars: m2 across the slot, via1 to each stripe, gate contact or ring tie
foreach bar $bars {
    lassign $bar inst net y vias
    set cell [dict get $instances $inst]
    set x0 [dict get $cell x]
    set y [expr {[dict get $cell y] + $y}]
    lassign [dict get $cell slot] s0 s1
    wire metal2 $bar_h [expr {$s0 + 0.15}] $y [expr {$s1 - 0.15}] $y $net
    foreach v $vias {
        lassign $v kind x
        if {$kind eq "li"} {
            mcon_strip [expr {$x0 + $x - 0.085}] [expr {$y - 0.085}] [expr {$x0 + $x + 0.085}] [expr {$y + 0.085}]
        }
        via 1 [expr {$x0 + $x}] $y $net
    }
}
dict for {inst sides} [expr {[info exists ties] ? $ties : {}}] {
    set cell [dict get $instances $inst]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        mcon_strip [expr {[dict get $cell x] + $x1}] [expr {[dict get $cell y] + $y1 + 0.1}] \
            [expr {[dict get $cell x] + $x2}] [expr {[dict get $cell y] + $y2 - 0.1}]
    }
}

# Stubs from each pin to its channels
foreach pin $pins {
    set net [dict get $pin net]
    set x [dict get $pin x]
    set cell [dict get $instances [dict get $pin inst]]
    set y0 [dict get $cell y]
    set low [expr {$y0 + [dict get $pin low]}]
    set high [expr {$y0 + [dict get $pin high]}]
    set layer metal3
    foreach c [dict get $pin channels] {
        set ty [track_y $c $net]
        set low [expr {min($low, $ty)}]
        set high [expr {max($high, $ty)}]
        via 2 $x $ty $net
    }
    switch [dict get $pin kind] {
        mos {
            foreach v [dict get $pin vias] {via 2 $x [expr {$y0 + [lindex $v 1]}] $net}
        }
        res {
            set y [expr {$y0 + [dict get $pin low]}]
            set pad [dict get $pin pad]
            if {![dict exists $::cells([dict get $cell def]) viali]} {
                mcon_strip [expr {$pad - 0.085}] [expr {$y - 0.085}] [expr {$pad + 0.085}] [expr {$y + 0.085}]
            }
            via 1 $pad $y $net
            wire metal2 $bar_h [expr {min($pad, $x) - 0.2}] $y [expr {max($pad, $x) + 0.2}] $y $net
            via 2 $x $y $net
        }
        top - bottom {
            # A plate is left from its edge towards each channel; no stub
            # crosses the cap.
            lassign [dict get $cell plates] m1 m2 m3 m4 c1 c2 c3 c4
            if {[dict get $pin kind] eq "top"} {
                set layer metal4
                set edges [list [expr {$y0 + $c2}] [expr {$y0 + $c4}]]
            } else {
                set edges [list [expr {$y0 + $m2}] [expr {$y0 + $m4}]]
            }
            foreach c [dict get $pin channels] {
                set ty [track_y $c $net]
                if {$layer eq "metal4"} {
                    via 3 $x $ty $net
                    wire metal3 $stub_w $x [expr {$ty - 0.35}] $x [expr {$ty + 0.35}] $net
                }
                set edge [lindex $edges [expr {$ty > [lindex $edges 1]}]]
                wire $layer $stub_w $x $edge $x $ty $net
            }
            set layer ""
        }
    }
    if {[dict get $pin kind] eq "bottom"} {
            record metal3 [expr {[dict get $cell x] + $m1}] [expr {$y0 + $m2}] \
                [expr {[dict get $cell x] + $m3}] [expr {$y0 + $m4}] $net
            lassign [dict get $::cells([dict get $cell def]) bbox] ox oy
            lassign [lindex [rects $::cells([dict get $cell def]) mimcapcontact] 0] - - contact_right
            foreach r [rects $::cells([dict get $cell def]) metal4] {
                lassign $r a b c d
                if {$a > $contact_right + 0.1} {
                    set a [expr {$a - $ox}]
                    set c [expr {$c - $ox}]
                    if {[dict exists $cell flipped]} {
                        lassign [list [expr {[dict get $cell width] - $c}] [expr {[dict get $cell width] - $a}]] a c
                    }
                    record metal4 [expr {[dict get $cell x] + $a}] [expr {$y0 + $b - $oy}] \
                        [expr {[dict get $cell x] + $c}] [expr {$y0 + $d - $oy}] $net
                }
            }
    }
    if {$layer ne ""} {wire $layer $stub_w $x $low $x $high $net}
}
foreach pin $pins {
    if {[dict get $pin kind] eq "top"} {
        set cell [dict get $instances [dict get $pin inst]]
        lassign [dict get $cell plates] - - - - c1 c2 c3 c4
        record metal4 [expr {[dict get $cell x] + $c1}] [expr {[dict get $cell y] + $c2}] \
            [expr {[dict get $cell x] + $c3}] [expr {[dict get $cell y] + $c4}] [dict get $pin net]
    }
}

# Risers and tracks
foreach riser $risers {
    lassign $riser net row x
    set y1 [track_y [expr {$row - 1}] $net]
    set y2 [track_y $row $net]
    wire metal3 $stub_w $x $y1 $x $y2 $net
    via 2 $x $y1 $net
    via 2 $x $y2 $net
}
for {set c 0} {$c < $row_count - 1} {incr c} {
    dict for {net span} $interval($c) {
        lassign $span a b
        set ty [track_y $c $net]
        wire metal2 $track_h [expr {$a - 0.25}] $ty [expr {$b + 0.25}] $ty $net
    }
}

# GUARD RING
# One p+ ring round the core, strapped in m1 and tied to vss; the only
# ground that taps the substrate.
set ring_top 1.5
set ring_bottom [expr {$bottom_y - 1.5}]
boxum $ring_left $ring_bottom $ring_right $ring_top
kit_draw sky130::subconn_guard_draw
mcon_strip [expr {$ring_left - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$ring_left + 0.085}] [expr {$ring_top - 0.4}]
mcon_strip [expr {$ring_right - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$ring_right + 0.085}] [expr {$ring_top - 0.4}]
mcon_strip [expr {$ring_left + 0.4}] [expr {$ring_top - 0.085}] [expr {$ring_right - 0.4}] [expr {$ring_top + 0.085}]
mcon_strip [expr {$ring_left + 0.4}] [expr {$ring_bottom - 0.085}] [expr {$ring_right - 0.4}] [expr {$ring_bottom + 0.085}]
via 1 $ring_left [track_y $ring_channel vss] vss

# PORTS AND NET NAMES
# Inner nets are labelled too, so that extracted netlists keep the
# schematic's names.
set index 0
foreach net [concat $ports [lsort [dict keys $spans]]] {
    if {$net in $ports && [incr seen($net)] > 1} continue
    if {$net ni $ports && [info exists seen($net)]} continue
    set c [lindex [dict get $spans $net] 0]
    lassign [dict get $interval($c) $net] a
    set ty [track_y $c $net]
    boxum [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$a + 0.2}] [expr {$ty + 0.2}]
    label $net c metal2
    if {$net in $ports} {port make [incr index]}
}

# CHECK
# Different nets on one layer closer than its spacing
set spacing {metal2 0.14 metal3 0.3 metal4 0.3}
set faults 0
set count [llength $shapes]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $shapes $i] layer ax1 ay1 ax2 ay2 net
    set gap [dict get $spacing $layer]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $shapes $j] layer_b bx1 by1 bx2 by2 net_b
        if {$layer_b ne $layer || $net_b eq $net} continue
        if {$bx1 < $ax2 + $gap - 1e-6 && $ax1 < $bx2 + $gap - 1e-6 &&
            $by1 < $ay2 + $gap - 1e-6 && $ay1 < $by2 + $gap - 1e-6} {
            puts "conflict: $layer $net {$ax1 $ay1 $ax2 $ay2} and $net_b {$bx1 $by1 $bx2 $by2}"
            incr faults
        }
    }
}

# PLACEMENT REPORT
set file [open vco_core.placement w]
foreach inst $placed {
    set cell [dict get $instances $inst]
    puts $file [format "%-12s %-8s %8.3f %8.3f %7.3f %7.3f" $inst [dict get $cell kind] \
        [dict get $cell x] [dict get $cell y] [dict get $cell width] [dict get $cell height]]
}
for {set c 0} {$c < $row_count - 1} {incr c} {
    dict for {net t} $track($c) {
        lassign [dict get $interval($c) $net] a b
        puts $file [format "channel %d track %2d %-16s %8.2f %8.2f" $c $t $net $a $b]
    }
}
close $file

# Drawn wire of each net, m2 to m4, in um along each piece
foreach shape $shapes {
    lassign $shape layer x1 y1 x2 y2 net
    set long [expr {max($x2 - $x1, $y2 - $y1)}]
    if {$long < 1.0 || [expr {min($x2 - $x1, $y2 - $y1)}] > 1.0} continue
    set key $net,$layer
    set wire($key) [expr {[info exists wire($key)] ? $wire($key) + $long : $long}]
}
set file [open vco_core.wires w]
foreach net [lsort [dict keys $spans]] {
    set line [format %-16s $net]
    foreach layer {metal2 metal3 metal4} {
        append line [format " %s %7.1f" $layer [expr {[info exists wire($net,$layer)] ? $wire($net,$layer) : 0}]]
    }
    puts $file $line
}
close $file

# OUTPUT
select top cell
box values 0 0 0 0
save vco_core
gds write vco_core.gds
puts "vco_core: [llength $placed] instances, [expr {$ring_right - $ring_left}] x [expr {$ring_top - $ring_bottom}] um, $faults conflicts"
if {$faults} {exit 1}
quit -noprompt
