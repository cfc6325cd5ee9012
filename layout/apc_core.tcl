# Comparator core layout
#
# Draws apc_core with the kit's Magic device generators and wires every
# device by hand: devices sit in two rows, each terminal rises on a metal3
# stub to a metal2 track of its net in the channel above or below the row.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/apc_core.tcl
# Writes $APC_LAYOUT_DIR (default build/layout): apc_core.gds, the device
# cells' .mag files and source_drop.txt, the mirror's source drop.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(APC_LAYOUT_DIR)]} {
    set outdir [file normalize $env(APC_LAYOUT_DIR)]
} else {
    set outdir [file join $root build layout]
}
file mkdir [file join $outdir mag]
cd [file join $outdir mag]
drc off
snap internal
puts "layout: drawing apc_core into $outdir"

### Units and painting
# Magic's internal grid is 5 nm.
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc um {v} { return [expr {$v / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Via stacks, centred on a point
proc via1 {x y} {
    rect m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

### Device cells
# Each device is a cell made by the kit's generator, gate contacts on the
# bottom side only, so that source and drain strips are free above. The
# cell's own shapes are read back from its .mag file to find its strips,
# gate pads and guard ring.
set cellcache [dict create]
proc devicecell {type params} {
    global cellcache
    set p [sky130::${type}_defaults]
    if {[string match *fet* $type]} {
        set p [dict merge $p [dict create topc 0 botc 1 guard 1 viagt 100 viagb 0 viagl 0 viagr 0]]
    }
    set p [dict merge $p $params]
    set key "$type $p"
    if {[dict exists $cellcache $key]} { return [dict get $cellcache $key] }
    set g [magic::gencell_makecell sky130::$type {*}$p]
    writeall force $g
    dict set cellcache $key $g
    return $g
}

proc magrects {file} {
    set shapes [dict create]
    set layer ""
    set fh [open $file]
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [um $a] [um $b] [um $c] [um $d]]
        }
    }
    close $fh
    return $shapes
}

# Outer extent of a cell's shapes, all layers but Magic's checkpaint
proc outerbox {shapes} {
    set all {}
    dict for {layer rects} $shapes { if {$layer ne "checkpaint"} { set all [concat $all $rects] } }
    return [union $all]
}

proc union {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Place a device with its origin at (x, y) and record its geometry:
# diff (diffusion box), strips (x of each source/drain strip, left to
# right), pads (x span of each gate pad), pady (gate pad centre), ring
# (metal1 top side of the guard ring) and box (outer extent).
set devices [dict create]
proc device {name type x y params {orient 0}} {
    global devices
    set g [devicecell $type $params]
    box values 0 0 0 0
    getcell $g $orient child 0 0 parent [u $x] [u $y]
    set s [magrects $g.mag]
    set gates {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $s $layer]} { set gates [concat $gates [dict get $s $layer]] }
    }
    set diff [union $gates]
    lassign $diff dx1 dy1 dx2 dy2
    # Fingers from the gate shapes; strip centres lie 0.145 um outside them
    set fingers {}
    foreach r [lsort -real -index 0 $gates] {
        lassign $r a b c d
        if {[llength $fingers] && $a <= [lindex $fingers end 1] + 0.001} {
            lset fingers end 1 [expr {max($c, [lindex $fingers end 1])}]
        } else {
            lappend fingers [list $a $c]
        }
    }
    set strips [list [expr {[lindex $fingers 0 0] - 0.145}]]
    foreach f $fingers { lappend strips [expr {[lindex $f 1] + 0.145}] }
    set pads {}
    set ring {}
    foreach r [dict get $s metal1] {
        lassign $r a b c d
        if {$b >= $dy2} {
            lappend ring $r
        } elseif {$d <= $dy1} {
            lappend pads $r
        }
    }
    set outer [outerbox $s]
    set padbox [union $pads]
    set rec [dict create x $x y $y \
        diff [list [expr {$x+$dx1}] [expr {$y+$dy1}] [expr {$x+$dx2}] [expr {$y+$dy2}]] \
        strips [lmap v $strips {expr {$x + $v}}] \
        pady [expr {$y + ([lindex $padbox 1] + [lindex $padbox 3]) / 2.0}] \
        padx [list [expr {$x + [lindex $padbox 0]}] [expr {$x + [lindex $padbox 2]}]] \
        box [list [expr {$x+[lindex $outer 0]}] [expr {$y+[lindex $outer 1]}] \
                  [expr {$x+[lindex $outer 2]}] [expr {$y+[lindex $outer 3]}]]]
    if {[llength $ring]} {
        set rb [union $ring]
        dict set rec ring [list [expr {$x+[lindex $rb 0]}] [expr {$y+[lindex $rb 1]}] \
                                [expr {$x+[lindex $rb 2]}] [expr {$y+[lindex $rb 3]}]]
    }
    dict set devices $name $rec
    return $rec
}
proc dev {name key} { global devices; return [dict get $devices $name $key] }

# Width of a device's outer extent, from a trial cell
proc devicewidth {type params} {
    set g [devicecell $type $params]
    lassign [outerbox [magrects $g.mag]] x1 y1 x2 y2
    return [list $x1 $x2]
}

### Local straps
# Gate bar: joins the gate pads on metal1 and reaches down far enough for
# a via.
proc gatebar {name} {
    lassign [dev $name padx] x1 x2
    set y [dev $name pady]
    rect m1 [expr {min($x1, [dev $name x] - 0.25)}] [expr {$y - 0.45}] \
            [expr {max($x2, [dev $name x] + 0.25)}] [expr {$y + 0.115}]
}

### Tracks and stubs
# A track is a metal2 line of one net in a channel; stubs are metal3
# risers from a terminal to it. Each track's extent grows with its stubs.
set tracks [dict create]
proc track {net y width} {
    global tracks
    dict set tracks $net [dict create y $y w $width x1 1e9 x2 -1e9]
}
proc reach {net x} {
    global tracks
    set t [dict get $tracks $net]
    dict set t x1 [expr {min([dict get $t x1], $x - 0.3)}]
    dict set t x2 [expr {max([dict get $t x2], $x + 0.3)}]
    dict set tracks $net $t
}
proc tracky {net} { global tracks; return [dict get $tracks $net y] }

proc drawtracks {} {
    global tracks
    dict for {net t} $tracks {
        if {[dict get $t x1] > [dict get $t x2]} { continue }
        set y [dict get $t y]
        set hw [expr {[dict get $t w] / 2.0}]
        rect m2 [dict get $t x1] [expr {$y-$hw}] [dict get $t x2] [expr {$y+$hw}]
    }
}

### Stubs
# A stub rises on metal3 from a metal2 terminal at (x, y) to the track of
# its net. Every riser is recorded; two risers of different nets that come
# closer than the metal3 rule stop the script.
set risers {}
# Two risers closer than the metal3 rule, y1 <= y2 and ry1 <= ry2
proc near {x y1 y2 rx ry1 ry2} {
    return [expr {abs($rx - $x) < 0.81 && $y1 < $ry2 + 0.31 && $ry1 < $y2 + 0.31}]
}
proc riser {net x y1 y2} {
    global risers
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    foreach r $risers {
        lassign $r n rx ry1 ry2
        if {[near $x $y1 $y2 $rx $ry1 $ry2]} {
            if {$n ne $net} {
                error "layout: riser of $net at $x crosses the riser of $n at $rx"
            }
            # Risers of one net that meet at their track merge there
            set ya [expr {max($y1, $ry1)}]
            set yb [expr {min($y2, $ry2)}]
            if {$yb < $ya} { lassign [list $yb $ya] ya yb }
            rect m3 [expr {min($x, $rx) - 0.25}] [expr {$ya - 0.25}] \
                    [expr {max($x, $rx) + 0.25}] [expr {$yb + 0.25}]
        }
    }
    lappend risers [list $net $x $y1 $y2]
}
# Whether a riser of net fits at x without coming near another net's
proc riserfree {net x y1 y2} {
    global risers
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    foreach r $risers {
        lassign $r n rx ry1 ry2
        if {$n ne $net && [near $x $y1 $y2 $rx $ry1 $ry2]} { return 0 }
    }
    return 1
}
proc stub {net x y} {
    global risers
    set ty [tracky $net]
    via2 $x $y
    rect m3 [expr {$x-0.25}] $y [expr {$x+0.25}] $ty
    # One via to the track where another riser of the net lands beside
    set landed 0
    foreach r $risers {
        lassign $r n rx ry1 ry2
        if {$n eq $net && abs($rx - $x) < 0.81 && ($ry1 == $ty || $ry2 == $ty)} { set landed 1 }
    }
    if {!$landed} { via2 $x $ty }
    riser $net $x $y $ty
    reach $net $x
}

### Terminals of a row device
# Columns: c is the device's centre, sN its strip N, rN and lN the Nth
# column in the gap to its right or left (0.85 um apart), xD the column D
# um right of the axis.
proc column {name col} {
    lassign [dev $name box] bx1 by1 bx2 by2
    switch -regexp -matchvar m -- $col {
        {^c$} { return [dev $name x] }
        {^x(-?[0-9.]+)$} { global axis; return [expr {$axis + [lindex $m 1]}] }
        {^s(\d+)$} { return [lindex [dev $name strips] [lindex $m 1]] }
        {^r(\d+)$} { return [expr {$bx2 + 0.85 * [lindex $m 1] - 0.15}] }
        {^l(\d+)$} { return [expr {$bx1 - 0.85 * [lindex $m 1] + 0.15}] }
    }
    error "layout: unknown column $col"
}

# Straps the even (E) and odd (O) strips, joins the gate pads and wires
# each terminal to its track: terms is a list of {terminal net column}
# with terminal E, O, G or R (guard ring).
proc wire {name terms} {
    lassign [dev $name diff] dx1 dy1 dx2 dy2
    set w [expr {$dy2 - $dy1}]
    set strips [dev $name strips]
    if {[llength $strips] == 2 && [expr {[lindex $strips 1] - [lindex $strips 0]}] > 2} {
        set bars [dict create E [list $dy1 $dy2] O [list $dy1 $dy2]]
    } elseif {$w >= 4} {
        # Narrow bars near the diffusion's ends, so that little metal lies
        # over the gates: a bar over a gate couples the gate's line to it
        set bars [dict create E [list [expr {$dy2-1.3}] [expr {$dy2-0.3}]] \
                              O [list [expr {$dy1+0.3}] [expr {$dy1+1.3}]]]
    } else {
        set bars [dict create E [list [expr {$dy2-0.4}] $dy2] O [list $dy1 [expr {$dy1+0.4}]]]
    }
    foreach {term first} {E 0 O 1} {
        lassign [dict get $bars $term] y1 y2
        set xs {}
        for {set i $first} {$i < [llength $strips]} {incr i 2} {
            set sx [lindex $strips $i]
            lappend xs $sx
            rect m1 [expr {$sx-0.16}] $y1 [expr {$sx+0.16}] $y2
            rect via1 [expr {$sx-0.13}] [expr {$y1+0.06}] [expr {$sx+0.13}] [expr {$y2-0.06}]
        }
        dict set bars $term [list $y1 $y2 [lindex $xs 0] [lindex $xs end]]
    }
    gatebar $name
    set gy [expr {[dev $name pady] - 0.2}]
    foreach term $terms {
        lassign $term t net col
        set x [column $name $col]
        set ty [tracky $net]
        switch $t {
            E - O {
                lassign [dict get $bars $t] y1 y2 xa xb
                set xa [expr {min($xa, $x) - 0.2}]
                set xb [expr {max($xb, $x) + 0.2}]
                rect m2 $xa $y1 $xb $y2
                set y [expr {$ty > $y2 ? $y2 - 0.25 : $y1 + 0.25}]
                stub $net $x $y
            }
            G {
                lassign [dev $name padx] px1 px2
                rect m1 [expr {min($px1, $x - 0.25)}] [expr {$gy - 0.25}] \
                        [expr {max($px2, $x + 0.25)}] [expr {[dev $name pady] + 0.115}]
                via1 $x $gy
                stub $net $x $gy
            }
            R {
                lassign [dev $name ring] rx1 ry1 rx2 ry2
                set ry [expr {($ry1 + $ry2) / 2.0}]
                rect m1 [expr {min($rx1, $x - 0.25)}] [expr {$ry - 0.2}] \
                        [expr {max($rx2, $x + 0.25)}] [expr {$ry + 0.2}]
                via1 $x $ry
                stub $net $x $ry
            }
        }
    }
}

# Row placement: devices left to right with a gap before each
set cursor 0.0
proc place {name type params gap {y 0}} {
    global cursor
    lassign [devicewidth $type $params] x1 x2
    set x [expr {$cursor + $gap - $x1}]
    device $name $type $x $y $params
    set cursor [expr {$x + $x2}]
}

### Tap rings drawn by hand
# A tap ring of diffusion type diff and contact type cont centred on the
# rectangle x1 y1 x2 y2, with local interconnect and a metal1 ring.
proc tapring {diff cont x1 y1 x2 y2} {
    foreach {layer hw} [list $diff 0.205 $cont 0.085 li 0.165 mcon 0.085 m1 0.175] {
        rect $layer [expr {$x1-$hw}] [expr {$y1-$hw}] [expr {$x2+$hw}] [expr {$y1+$hw}]
        rect $layer [expr {$x1-$hw}] [expr {$y2-$hw}] [expr {$x2+$hw}] [expr {$y2+$hw}]
        rect $layer [expr {$x1-$hw}] [expr {$y1-$hw}] [expr {$x1+$hw}] [expr {$y2+$hw}]
        rect $layer [expr {$x2-$hw}] [expr {$y1-$hw}] [expr {$x2+$hw}] [expr {$y2+$hw}]
    }
}

### Switch row
cellname rename (UNNAMED) apc_core
load apc_core
puts "layout: switch row"

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt

# Follower in an isolated p-well: deep n-well with an n-well ring on vdda.
# The n-well ring overlaps the deep n-well's edge by 1.2 um inside and
# 0.6 um outside; the deep n-well keeps 4.5 um from every other n-well.
set cursor 4.5
place MCF $nlvt {w 10 l 0.35 nf 24} 0
lassign [dev MCF box] fx1 fy1 fx2 fy2
set dnw [list [expr {$fx1-2.6}] [expr {$fy1-2.6}] [expr {$fx2+2.6}] [expr {$fy2+2.6}]]
lassign $dnw nx1 ny1 nx2 ny2
rect dnwell $nx1 $ny1 $nx2 $ny2
foreach {a b c d} [list $nx1 $ny1 $nx2 [expr {$ny1+1.2}] $nx1 [expr {$ny2-1.2}] $nx2 $ny2 \
                      $nx1 $ny1 [expr {$nx1+1.2}] $ny2 [expr {$nx2-1.2}] $ny1 $nx2 $ny2] {
    rect nwell [expr {$a - ($a == $nx1 ? 0.6 : 0)}] [expr {$b - ($b == $ny1 ? 0.6 : 0)}] \
               [expr {$c + ($c == $nx2 ? 0.6 : 0)}] [expr {$d + ($d == $ny2 ? 0.6 : 0)}]
}
set welltap [list [expr {$nx1+0.3}] [expr {$ny1+0.3}] [expr {$nx2-0.3}] [expr {$ny2-0.3}]]
tapring nsd nsc {*}$welltap
set cursor [expr {$nx2 + 0.6 + 2.5}]

place MKN $nlvt {w 0.42 l 20 nf 1} 0
# Follower load between the keeper and the compensation driver. Its 1 um
# fingers need L = 0.35: at 0.15 and 0.25 the generator puts every other gate
# contact above the fingers, where the guard ring's strap shorts it to vssa.
place MLU $nfet {w 1 l 0.35 nf 15} 4.6
place MLY $nfet {w 5 l 0.15 nf 1} 4.6
place MGCN $nfet {w 6 l 0.15 nf 1} 3.4
place MGCP $pfet {w 12 l 0.15 nf 1} 3.4
place MCP $plvt {w 10 l 0.35 nf 4} 4.2
place MCN $nlvt {w 10 l 0.35 nf 2} 3.0
# A lies on the axis between the two switches. D and DB rise there as a
# pair to the switches' gates, as far from X and Y as from each other.
set axis [expr {$cursor + 2.0}]
place MSN $nlvt {w 10 l 0.35 nf 2} 4.0
place MSP $plvt {w 10 l 0.35 nf 4} 3.0
place MGSP $pfet {w 12 l 0.15 nf 1} 4.2
place MGSN $nfet {w 6 l 0.15 nf 1} 3.4
place MRN $nlvt {w 10 l 0.35 nf 3} 3.4
place MRP $plvt {w 10 l 0.35 nf 6} 3.0
place MTN $nlvt {w 8 l 0.35 nf 1} 3.0
place MTP $plvt {w 8 l 0.35 nf 2} 3.4
place MCL $nlvt {w 10 l 0.35 nf 4} 3.4
place MCU $pfet {w 30 l 0.35 nf 4} 3.0
place MI1P $pfet {w 2 l 0.15 nf 1} 3.0
place MI1N $nfet {w 1 l 0.15 nf 1} 4.2
place MI2P $pfet {w 2 l 0.15 nf 1} 3.0
place MI2N $nfet {w 1 l 0.15 nf 1} 4.2
set rowright [expr {$cursor + 3.0}]

# Row extent
set rowtop -1e9
set rowbottom 1e9
dict for {name rec} $devices {
    set rowtop [expr {max($rowtop, [lindex [dict get $rec box] 3])}]
    set rowbottom [expr {min($rowbottom, [lindex [dict get $rec box] 1])}]
}
set rowtop [expr {max($rowtop, $ny2 + 0.6)}]
set rowbottom [expr {min($rowbottom, $ny1 - 0.6)}]

### Channel above the switch row
# D and DB run next to the row, as a pair split by a vssa shield, so that
# their risers to the switches are short and every X or Y riser crosses
# both. Supplies, X and Y are wide.
set ytrack [expr {$rowtop + 2.0}]
foreach {net w} {d 0.8 shield 0.6 db 0.8 vssa 2.0 vdda 2.0 y 1.5 x 2.0 r 0.8 vkeep 0.6
                 vcb 0.6 vcl 0.6 vcu 0.6 rst_int 0.6 rstb 0.6 smp 0.6 smpb 0.6
                 comp_gate_p 0.6 s1_gate_p 0.6 vload 0.6} {
    track $net [expr {$ytrack + $w / 2.0}] $w
    set ytrack [expr {$ytrack + $w + 0.6}]
}
set channeltop $ytrack
# Top edge, above the capacitors
set pintop [expr {$channeltop + 56.0}]

### Channel below the switch row
set ytrack [expr {$rowbottom - 2.0}]
foreach {net w} {load 1.0 vssa_low 1.0 a 2.0} {
    track $net [expr {$ytrack - $w / 2.0}] $w
    set ytrack [expr {$ytrack - $w - 0.6}]
}
set lowchannel $ytrack

### Switch row wiring
wire MCF {{E y s2} {E y s12} {E y s22} {O vdda s5} {O vdda s15} {G vcb s8} {R y s18}}
lassign $welltap tx1 ty1 tx2 ty2
via1 [expr {$tx1 + 0.6}] $ty2
stub vdda [expr {$tx1 + 0.6}] $ty2
wire MKN {{E y s0} {O vkeep s1} {G vdda c} {R vssa r1}}
wire MLU {{E y l1} {E y l2} {O load r1} {O load r2} {G vload r3} {R vssa c}}
wire MLY {{E load l1} {O vssa_low r1} {O vssa_low r2} {G comp_gate_p r3} {R vssa c}}
wire MGCN {{E comp_gate_p r1} {O vssa r2} {G db r3} {R vssa c}}
wire MGCP {{E comp_gate_p r1} {O vdda r2} {G db r3} {R vdda c}}
wire MCP {{E y s4} {O a s1} {O a s3} {G comp_gate_p l1} {R y s2}}
wire MCN {{E y s0} {O a s1} {G db x-0.85} {R vssa l1}}
wire MSN {{E x s2} {O a s1} {G d x0.85} {R vssa r1}}
wire MSP {{E x s0} {O a s1} {O a s3} {G s1_gate_p r1} {R x s2}}
# Shields on vssa beside and between the D and DB risers, from the gates
# up to the vssa track, tied to the shield track between D's and DB's own
# tracks on the way: neither line sees X or Y beside it, and each sees the
# other only through a shield
foreach side {-1 0 1} {
    set sx [expr {$axis + $side * 1.7}]
    set sy1 [expr {[dev MSN pady] - 0.5}]
    set sy2 [tracky vssa]
    # The middle one goes on to the top edge between the pair's pin risers
    if {$side == 0} { set sy2 $pintop }
    rect m3 [expr {$sx-0.25}] $sy1 [expr {$sx+0.25}] $sy2
    via2 $sx [tracky vssa]
    via2 $sx [tracky shield]
    riser vssa $sx $sy1 $sy2
    reach vssa $sx
    reach shield $sx
}
wire MGSP {{E s1_gate_p l1} {O vdda l2} {G d l3} {R vdda c}}
wire MGSN {{E s1_gate_p l1} {O vssa l2} {G d l3} {R vssa c}}
wire MRN {{E x s0} {O y s3} {G rst_int r1} {R vssa r2}}
wire MRP {{E x s0} {O y s5} {G rstb r1} {R vdda c}}
wire MTN {{E x r1} {O r r2} {G smp r3} {R vssa c}}
wire MTP {{E x s0} {O r r1} {G smpb r2} {R vdda r3}}
wire MCL {{E x s0} {O vdda s3} {G vcl r1} {R vssa r2}}
wire MCU {{E x s0} {O vssa s3} {O vssa r3} {G vcu r1} {R x r2}}
wire MI1P {{E rstb r1} {O vdda r2} {G rst_int r3} {R vdda c}}
wire MI1N {{E rstb l1} {O vssa r1} {G rst_int r2} {R vssa c}}
wire MI2P {{E smpb r1} {O vdda r2} {G smp r3} {R vdda c}}
wire MI2N {{E smpb l1} {O vssa r1} {G smp r2} {R vssa c}}

### Mirror array
# One array under the axis: the input (M1) and output (M2) legs of the
# unit row alternate finger by finger as ABBA, fifteen times, so both
# centroids lie on the axis. Each drain strip of the unit row is shared by
# two fingers of one device and carries that pair's cascode island right
# above it, joined by a metal1 bridge. The end fingers are dummies with gate
# and both strips on the neighbouring drain, so they short out.
puts "layout: mirror array"
set upitch 1.29
set ustrips 63
set arrayleft [expr {$axis - ($ustrips - 1) / 2.0 * $upitch}]
proc ustrip {j} { global arrayleft upitch; return [expr {$arrayleft + $j * $upitch}] }
# Strip nets: even strips are sources, odd strips drains of A or B
proc ustripnet {j} {
    if {$j == 0 || $j == 62} { return m1mid }
    if {$j % 2 == 0} { return vssa }
    return [expr {$j % 4 == 1 ? "m1mid" : "m2mid"}]
}
# Finger k (1 to 60) lies between strips k and k+1... and belongs to A or B
proc ufinger {k} {
    if {$k == 0 || $k == 61} { return dummy }
    return [lindex {A B B A} [expr {($k - 1) % 4}]]
}

# Lower channel gets iref
foreach {net w} {iref 1.0} {
    track $net [expr {$ytrack - $w / 2.0}] $w
    set ytrack [expr {$ytrack - $w - 0.6}]
}
set lowchannel $ytrack

# Cascode islands, gate contacts on top
set cy [expr {$lowchannel - 6.5}]
set uy [expr {$cy - 11.0}]
set islands {}
for {set j -1} {$j <= 63} {incr j 2} {
    set x [ustrip $j]
    if {$j == -1 || $j == 63} {
        set kind dummy; set nf 2
    } elseif {$j == 1 || $j == 61} {
        set kind [ustripnet $j]; set nf 1
    } else {
        set kind [ustripnet $j]; set nf 2
    }
    device C$j $nfet $x $cy [list w 5 l 0.5 nf $nf topc 1 botc 0 guard 0]
    lappend islands [list $j $kind $nf]
}
# Unit row, gate contacts below
device U $nfet $axis $uy {w 5 l 1 nf 62 guard 0}

lassign [dev U diff] ux1 udy1 ux2 udy2
lassign [dev C3 diff] cx1 cdy1 cx2 cdy2
set upady [dev U pady]
set jumpy [expr {$cdy1 - 0.7}]
set bus1y [expr {$udy2 + 1.3}]
set bus2y [expr {$udy2 + 2.8}]
set padband [dev C3 ring]
set cpady [expr {([lindex $padband 1] + [lindex $padband 3]) / 2.0}]

# Mid-node buses: m1mid below m2mid
rect m2 [expr {[ustrip 0]-0.5}] [expr {$bus1y-0.5}] [expr {[ustrip 62]+0.5}] [expr {$bus1y+0.5}]
rect m2 [expr {[ustrip 0]-0.5}] [expr {$bus2y-0.5}] [expr {[ustrip 62]+0.5}] [expr {$bus2y+0.5}]

# Unit drains rise to their bus and to the bridge under their island
for {set j 0} {$j <= 62} {incr j} {
    set net [ustripnet $j]
    set x [ustrip $j]
    if {$net eq "vssa"} { continue }
    rect m1 [expr {$x-0.115}] $udy2 [expr {$x+0.115}] $jumpy
    set by [expr {$net eq "m1mid" ? $bus1y : $bus2y}]
    rect m1 [expr {$x-0.16}] [expr {$by-0.4}] [expr {$x+0.16}] [expr {$by+0.4}]
    rect via1 [expr {$x-0.13}] [expr {$by-0.34}] [expr {$x+0.13}] [expr {$by+0.34}]
}

# Unit sources drop on metal2 to the source bus below the array
set busy [expr {$upady - 4.0}]
for {set j 2} {$j <= 60} {incr j 2} {
    set x [ustrip $j]
    set y1 [expr {$udy1 + 0.3}]
    set y2 [expr {$udy1 + 1.6}]
    rect m1 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
    rect via1 [expr {$x-0.13}] [expr {$y1+0.06}] [expr {$x+0.13}] [expr {$y2-0.06}]
    rect m2 [expr {$x-0.2}] [expr {$busy}] [expr {$x+0.2}] [expr {$y2+0.1}]
}

# Unit gates: one bar over the real fingers, lanes out past the dummies
set f1 [expr {[ustrip 1] + $upitch / 2.0}]
set f60 [expr {[ustrip 60] + $upitch / 2.0}]
set irefleft [expr {[ustrip -1] - 3.0}]
set irefright [expr {[ustrip 63] + 3.0}]
rect m1 [expr {$f1-0.48}] [expr {$upady-0.9}] [expr {$f60+0.48}] [expr {$upady+0.115}]
rect m1 $irefleft [expr {$upady-0.9}] [expr {$f1}] [expr {$upady-0.55}]
rect m1 $f60 [expr {$upady-0.9}] $irefright [expr {$upady-0.55}]
# Dummy gates onto their outer strip, so each dummy shorts out on m1mid
foreach {k j} {0 0 61 62} {
    set x [expr {[ustrip $k] + $upitch / 2.0}]
    set sx [ustrip $j]
    rect m1 [expr {min($sx, $x) - 0.48}] [expr {$upady-0.115}] [expr {max($sx, $x) + 0.48}] [expr {$upady+0.115}]
    rect m1 [expr {$sx-0.115}] [expr {$upady-0.115}] [expr {$sx+0.115}] $udy1
}

# Islands: sources down to the bridge, drains up to their track
foreach isl $islands {
    lassign $isl j kind nf
    set s [dev C$j strips]
    lassign [dev C$j diff] ix1 iy1 ix2 iy2
    if {$kind eq "dummy"} {
        # Dummy island: strips and gate tied together and to the ring
        rect m1 [expr {[lindex $s 0]-0.115}] [expr {$iy2-0.5}] [expr {[lindex $s end]+0.115}] [expr {$cpady+0.3}]
        continue
    }
    if {$nf == 2} {
        set sources [list [lindex $s 0] [lindex $s 2]]
        set drain [lindex $s 1]
    } elseif {$j == 1} {
        set sources [list [lindex $s 0]]
        set drain [lindex $s 1]
    } else {
        set sources [list [lindex $s 1]]
        set drain [lindex $s 0]
    }
    foreach sx $sources {
        rect m1 [expr {$sx-0.115}] [expr {$jumpy-0.2}] [expr {$sx+0.115}] $iy1
    }
    set bx1 [expr {min([lindex $sources 0], [ustrip $j]) - 0.115}]
    set bx2 [expr {max([lindex $sources end], [ustrip $j]) + 0.115}]
    if {$j == 1} { set bx1 [expr {[ustrip 0] - 0.115}] }
    if {$j == 61} { set bx2 [expr {[ustrip 62] + 0.115}] }
    rect m1 $bx1 [expr {$jumpy-0.2}] $bx2 [expr {$jumpy+0.2}]
    set net [expr {$kind eq "m1mid" ? "iref" : "a"}]
    set dy [expr {$iy2 - 1.0}]
    rect m1 [expr {$drain-0.16}] [expr {$dy-0.6}] [expr {$drain+0.16}] [expr {$dy+0.6}]
    rect via1 [expr {$drain-0.13}] [expr {$dy-0.54}] [expr {$drain+0.13}] [expr {$dy+0.54}]
    rect m2 [expr {$drain-0.2}] [expr {$dy-0.62}] [expr {$drain+0.2}] [expr {$dy+0.62}]
    stub $net $drain $dy
}

# Cascode gates: one bar over the real islands, which is all of ncas in the
# cell but its pin riser
set g1 [expr {[lindex [dev C1 strips] 0] - 0.2}]
set g2 [expr {[lindex [dev C61 strips] end] + 0.2}]
rect m1 $g1 [expr {$cpady-0.115}] $g2 [expr {$cpady+0.4}]

# Unit gates rise outside the array to iref
foreach x [list [expr {$irefleft+0.3}] [expr {$irefright-0.3}]] {
    via1 $x [expr {$upady-0.72}]
    stub iref $x [expr {$upady-0.72}]
}

# Tap ring around the array, tied to the source bus along its bottom side
set ringx1 [expr {$irefleft - 1.0}]
set ringx2 [expr {$irefright + 1.0}]
set ringy1 [expr {$upady - 2.0}]
set ringy2 [expr {$cpady + 1.3}]
tapring psd psc $ringx1 $ringy1 $ringx2 $ringy2
foreach j {-1 63} {
    set s [dev C$j strips]
    rect m1 [expr {[lindex $s 0]-0.115}] $cpady [expr {[lindex $s end]+0.115}] $ringy2
}
rect m2 [expr {$ringx1-0.2}] [expr {$busy-2.0}] [expr {$ringx2+0.2}] [expr {$ringy1+0.2}]
rect via1 [expr {$ringx1+0.3}] [expr {$ringy1-0.13}] [expr {$ringx2-0.3}] [expr {$ringy1+0.13}]
set busbottom [expr {$busy - 2.0}]

### Returns
# The array's source bus is fed at its centroid alone, by a short metal3
# feed down to the vssa pin. The other returns come to the pin along a
# metal3 trunk from the channel's vssa track, so none of their current
# flows in the array's bus or feed.
set trunky [expr {$busbottom - 3.0}]
set pinx -2.0
rect m3 [expr {$axis-1.5}] [expr {$trunky-1.5}] [expr {$axis+1.5}] [expr {$busy}]
for {set k -2} {$k <= 2} {incr k} {
    foreach yy [list [expr {$busy-0.5}] [expr {$busy-1.2}]] {
        rect via2 [expr {$axis+0.5*$k-0.16}] [expr {$yy-0.16}] [expr {$axis+0.5*$k+0.16}] [expr {$yy+0.16}]
    }
}
rect m3 [expr {$pinx-1.5}] [expr {$trunky-1.5}] [expr {$axis+1.5}] [expr {$trunky+1.5}]
set vssay [tracky vssa]
rect m3 [expr {$pinx-1.5}] [expr {$trunky-1.5}] [expr {$pinx+1.5}] [expr {$vssay+1.0}]
riser vssa $pinx $trunky $vssay
reach vssa [expr {$pinx-1.2}]
for {set k -1} {$k <= 1} {incr k} { via2 [expr {$pinx+$k}] $vssay }
# The follower load switches 540 uA at every edge; its return reaches the pin
# on a track of its own, so that its steps stay off the vssa track that the
# capacitors' bottom plates and the switches' bodies share
set lowx 1.0
rect m3 [expr {$lowx-0.25}] [tracky vssa_low] [expr {$lowx+0.25}] $vssay
via2 $lowx [tracky vssa_low]
via2 $lowx $vssay
riser vssa $lowx [tracky vssa_low] $vssay
reach vssa_low $lowx
reach vssa $lowx

### Capacitors above the channel
# Top plates (metal4) reach down past the bottom plate's edge to a via3
# and a metal3 riser; bottom plates (metal3) run straight down to vssa.
puts "layout: capacitors"
proc capacitor {name w l x y} {
    global devices
    set p [dict create w $w l $l bconnect 0 tconnect 0]
    set g [devicecell sky130_fd_pr__cap_mim_m3_1 $p]
    box values 0 0 0 0
    getcell $g child 0 0 parent [u $x] [u $y]
    set s [magrects $g.mag]
    lassign [union [dict get $s mimcap]] a b c d
    lassign [union [dict get $s metal3]] e f g2 h
    lassign [union [dict get $s metal4]] i j k m
    dict set devices $name [dict create \
        cap [list [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]] \
        bottom [list [expr {$x+$e}] [expr {$y+$f}] [expr {$x+$g2}] [expr {$y+$h}]] \
        top [list [expr {$x+$i}] [expr {$y+$j}] [expr {$x+$k}] [expr {$y+$m}]]]
}
proc capwire {name topnet count} {
    lassign [dev $name bottom] bx1 by1 bx2 by2
    lassign [dev $name top] tx1 ty1 tx2 ty2
    set viay [expr {$by1 - 1.8}]
    set done 0
    for {set x [expr {$tx1 + 1.0}]} {$x < $tx2 - 1.0 && $done < $count} {set x [expr {$x + 0.1}]} {
        if {![riserfree $topnet $x $viay [tracky $topnet]]} { continue }
        rect m4 [expr {$x-0.5}] [expr {$viay-0.3}] [expr {$x+0.5}] [expr {$ty1+1.0}]
        via3 $x $viay
        via2 $x [tracky $topnet]
        rect m3 [expr {$x-0.25}] [tracky $topnet] [expr {$x+0.25}] [expr {$viay+0.3}]
        riser $topnet $x [tracky $topnet] $viay
        reach $topnet $x
        incr done
        set x [expr {$x + 5.0}]
    }
    if {$done < $count} { error "layout: no room for the top plate risers of $name" }
    set done 0
    for {set x [expr {$bx2 - 1.0}]} {$x > $bx1 + 1.0 && $done < $count} {set x [expr {$x - 0.1}]} {
        if {![riserfree vssa $x $by1 [tracky vssa]]} { continue }
        rect m3 [expr {$x-0.25}] [tracky vssa] [expr {$x+0.25}] [expr {$by1+0.5}]
        via2 $x [tracky vssa]
        riser vssa $x [tracky vssa] $by1
        reach vssa $x
        incr done
        set x [expr {$x - 5.0}]
    }
    if {$done < $count} { error "layout: no room for the bottom plate risers of $name" }
}
# Y's capacitor sits left of the axis, so that D and DB leave the cell's
# top edge right above the switches they drive
set capy [expr {$channeltop + 29.0}]
capacitor CY 80 50 [expr {$axis - 46.0}] $capy
capacitor CR 32 32 [expr {$rowright - 20.0}] [expr {$capy - 4.0}]
# The follower load's line capacitor sits between Y's and R's
capacitor CL 8 8 [expr {$axis + 40.0}] [expr {$capy + 20.0}]
capwire CY y 3
capwire CR r 2
capwire CL vload 1

### Pins
# Every pin is a metal2 track end on the right side, but vcb, vkeep and
# vload, on the left, D and DB, which leave at the top edge above the axis,
# iref and ncas, at the bottom edge, and vssa, whose pin is the foot of the
# array's feed, where the trunk of the other returns ends.
puts "layout: pins"
set pinright [expr {$rowright + 4.0}]
set index 0
foreach net {x r rst_int smp vcl vcu vdda} {
    reach $net $pinright
}
# The follower's gate, the keeper's level and the follower load's gate leave
# at the left edge, beside the follower, the keeper and the load
set pinleft -6.0
foreach net {vcb vkeep vload} {
    reach $net $pinleft
}
# iref and ncas leave at the bottom edge beside the array's feed, so that
# neither runs a track across the cell
set pinbottom [expr {$trunky - 3.0}]
set ncasx [ustrip 34]
via1 $ncasx [expr {$cpady+0.15}]
via2 $ncasx [expr {$cpady+0.15}]
rect m3 [expr {$ncasx-0.25}] $pinbottom [expr {$ncasx+0.25}] [expr {$cpady+0.15}]
riser ncas $ncasx $pinbottom [expr {$cpady+0.15}]
set irefx [expr {$irefright - 0.3}]
rect m3 [expr {$irefx-0.25}] $pinbottom [expr {$irefx+0.25}] [expr {$upady-0.72}]
riser iref $irefx $pinbottom [expr {$upady-0.72}]
# D and DB rise on metal3 from their tracks to the top edge, in line with
# their risers from the switches' gates
foreach {net dx} {d 0.85 db -0.85} {
    set px [expr {$axis + $dx}]
    via2 $px [tracky $net]
    rect m3 [expr {$px-0.25}] [tracky $net] [expr {$px+0.25}] $pintop
    riser $net $px [tracky $net] $pintop
    reach $net $px
}
# The shield runs the whole length of the pair
foreach net {d db} {
    reach shield [dict get $tracks $net x1]
    reach shield [dict get $tracks $net x2]
}
proc pin {net layer x1 y1 x2 y2} {
    global index
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $net c $layer
    port make [incr index]
}
drawtracks
foreach {net dx} {d 0.85 db -0.85} {
    set px [expr {$axis + $dx}]
    pin $net metal3 [expr {$px - 0.2}] [expr {$pintop - 0.8}] [expr {$px + 0.2}] [expr {$pintop - 0.1}]
}
foreach {net x} [list ncas $ncasx iref $irefx] {
    pin $net metal3 [expr {$x - 0.2}] [expr {$pinbottom + 0.1}] [expr {$x + 0.2}] [expr {$pinbottom + 0.8}]
}
foreach net {x r rst_int smp vcl vcu vdda} {
    set t [dict get $tracks $net]
    set hw [expr {[dict get $t w] / 2.0 - 0.05}]
    set y [dict get $t y]
    pin $net metal2 [expr {$pinright - 0.5}] [expr {$y - $hw}] [expr {$pinright - 0.1}] [expr {$y + $hw}]
}
foreach net {vcb vkeep vload} {
    set t [dict get $tracks $net]
    set hw [expr {[dict get $t w] / 2.0 - 0.05}]
    set y [dict get $t y]
    pin $net metal2 [expr {$pinleft + 0.1}] [expr {$y - $hw}] [expr {$pinleft + 0.5}] [expr {$y + $hw}]
}
pin vssa metal3 [expr {$axis - 1.0}] [expr {$trunky - 1.0}] [expr {$axis + 1.0}] [expr {$trunky + 1.0}]

# Inner nets are labelled too, so that the benches can read them
foreach net {a y load s1_gate_p comp_gate_p rstb smpb} {
    set t [dict get $tracks $net]
    set x [expr {([dict get $t x1] + [dict get $t x2]) / 2.0}]
    set y [dict get $t y]
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c metal2
}
foreach {net y} [list m1mid $bus1y m2mid $bus2y] {
    box values [u [expr {$axis - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$axis + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c metal2
}

### Mirror source drop
# Sheet resistance of metal2, typical (the kit's 0.125 ohm/sq), and the
# reference current of 540 uA in each of M1 and M2, 18 uA a finger. Every
# source strip is shared by one finger of M1 and one of M2, so the bus and
# the strip's own drop are common to both devices; what M1 and M2 do not
# share is the difference of their fingers' mean source voltage.
set sheet 0.125
set finger 18e-6
set buswidth [expr {($ringy1 + 0.2) - ($busy - 2.0)}]
set sources {}
for {set j 2} {$j <= 60} {incr j 2} { lappend sources $j }
# Voltage of each strip's foot on the bus, from the feed at the axis
proc busdrop {j} {
    global sources sheet finger buswidth axis
    set x [ustrip $j]
    set v 0.0
    # Walk from the feed out to the strip; each stretch carries the
    # current of every strip beyond it on that side
    foreach k $sources {
        set xk [ustrip $k]
        if {($xk - $axis) * ($x - $axis) <= 0} { continue }
        set near [expr {min(abs($xk - $axis), abs($x - $axis))}]
        set v [expr {$v + 2 * $finger * $sheet * $near / $buswidth}]
    }
    return $v
}
set suma 0.0; set sumb 0.0; set worst 0.0
for {set k 1} {$k <= 60} {incr k} {
    # Finger k's source strip is the even one of strips k and k+1
    set j [expr {$k % 2 == 0 ? $k : $k + 1}]
    set v [busdrop $j]
    set worst [expr {max($worst, $v)}]
    if {[ufinger $k] eq "A"} { set suma [expr {$suma + $v}] } else { set sumb [expr {$sumb + $v}] }
}
set unshared [expr {($suma - $sumb) / 30.0}]
# Feed from the bus down to the pin: 3 um of metal3 (the kit's 0.047
# ohm/sq, typical), carrying both devices' current
set feed [expr {60 * $finger * 0.047 * ($busy - $trunky) / 3.0}]
set fh [open [file join $outdir source_drop.txt] w]
puts $fh "# Mirror source drop, computed by layout/apc_core.tcl from the drawn bus"
puts $fh "bus_width_um = [format %.2f $buswidth]"
puts $fh "largest_shared_drop_mv = [format %.4f [expr {($worst + $feed) * 1e3}]]"
puts $fh "unshared_drop_mv = [format %.4f [expr {$unshared * 1e3}]]"
close $fh
puts "layout: mirror source bus [format %.2f $buswidth] um wide; largest drop from the pin [format %.4f [expr {($worst + $feed)*1e3}]] mV, shared by M1 and M2; unshared [format %.4f [expr {$unshared*1e3}]] mV"

### Output
save apc_core
gds write [file join $outdir apc_core.gds]
puts "layout: wrote [file join $outdir apc_core.gds]"
quit -noprompt
