#------------------------------------------------------------------------------
# core.tcl  Resonator core drawn with the PDK device generators
#------------------------------------------------------------------------------
# fixed part of each array, as the core netlist sets it
set netlist [open spice/core.spice]
regexp {nfix=([0-9.]+)} [read $netlist] -> nfix
close $netlist

file mkdir build/layout
cd build/layout

#------------------------------------------------------------------------------
# Painting and vias
#------------------------------------------------------------------------------
proc um {value} {
    return "[expr {round($value * 200) / 200.0}]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contact, then each metal as {half width, half height}
set viastack {
    via1 {via1 {0.13 0.13} metal1 {0.13 0.16} metal2 {0.13 0.16}}
    via2 {via2 {0.14 0.14} metal2 {0.14 0.19} metal3 {0.17 0.17}}
    via3 {via3 {0.16 0.16} metal3 {0.16 0.19} metal4 {0.17 0.17}}
    via4 {via4 {0.59 0.59} metal4 {0.59 0.59} metal5 {0.8 0.8}}
}

proc via {name x y} {
    foreach {layer half} [dict get $::viastack $name] {
        lassign $half dx dy
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

#------------------------------------------------------------------------------
# Generated devices
#------------------------------------------------------------------------------
# Each kind and size is generated once. Its metal1 pads are read back from the
# written cell, because the generators move the device inside its box.
proc generate {kind params} {
    set key [list $kind $params]
    if {[info exists ::generated($key)]} {
        return $::generated($key)
    }
    set p [sky130::${kind}_defaults]
    foreach {name value} $params {
        dict set p $name $value
    }
    box 0 0 0 0
    magic::gencell sky130::$kind scratch {*}$p
    set def [instance list celldef scratch]
    select cell scratch
    delete
    writeall force $def

    set scale 0.01
    set layer ""
    set shapes {}
    set file [open $def.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                             [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set bbox [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                           [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    set metal {}
    foreach layer {metal1 viali} {
        if {[dict exists $shapes $layer]} {
            lappend metal {*}[dict get $shapes $layer]
        }
    }
    set ::generated($key) [list $def $bbox [clusters $metal] $shapes]
    return $::generated($key)
}

# touching rectangles merged into bounding boxes
proc clusters {rects} {
    set groups $rects
    set merged 1
    while {$merged} {
        set merged 0
        set result {}
        foreach r $groups {
            set placed 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] a1 b1 a2 b2
                lassign $r x1 y1 x2 y2
                if {$x1 <= $a2 && $x2 >= $a1 && $y1 <= $b2 && $y2 >= $b1} {
                    lset result $i [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                                         [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
                    set placed 1
                    set merged 1
                    break
                }
            }
            if {!$placed} {
                lappend result $r
            }
        }
        set groups $result
    }
    return $groups
}

# instance with its box's lower left at x y; returns the cell origin
proc place {def bbox x y {orient ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $def
    } else {
        getcell $def $orient
    }
    return [list [expr {$x - [lindex $bbox 0]}] [expr {$y - [lindex $bbox 1]}]]
}

proc center {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

#------------------------------------------------------------------------------
# Device rows
#------------------------------------------------------------------------------
# A row is placed from x outward (side -1 leftward, +1 rightward), with every
# device's edge at y and its pads toward the channel (dir +1 above, -1 below).
# Gates leave on the outer side and the guard ring is tied on the inner side.
# Terminals are appended to the list named by terms as {net x y layer}.
proc row {devices x y dir side termsvar} {
    upvar $termsvar terms
    set gap 2.0
    foreach device [split_fingers $devices] {
        lassign $device kind params nets
        set tie [expr {$side < 0 ? "viagr" : "viagl"}]
        set extra [list $tie 100]
        if {[string match *fet* $kind]} {
            lappend extra topc [expr {$dir > 0}] botc [expr {$dir < 0}]
        }
        lassign [generate $kind [concat $params $extra]] def bbox pads
        lassign $bbox bx1 by1 bx2 by2
        set width [expr {$bx2 - $bx1}]
        set llx [expr {$side < 0 ? $x - $width : $x}]
        set lly [expr {$dir > 0 ? $y - ($by2 - $by1) : $y}]
        lassign [place $def $bbox $llx $lly] ox oy
        set x [expr {$side < 0 ? $llx - $gap : $llx + $width + $gap}]

        # tie, columns or resistor heads, gate pads
        set inner [expr {$side < 0 ? $bx2 : $bx1}]
        set cols {}
        set gates {}
        foreach pad $pads {
            lassign $pad x1 y1 x2 y2
            lassign [center $pad] cx cy
            if {abs($cx - $inner) < 0.2} {
                set edge [expr {$dir > 0 ? $y2 - 0.3 : $y1 + 0.3}]
                lappend terms [list [lindex $nets end] [expr {$ox + $cx}] [expr {$oy + $edge}] m1]
            } elseif {$y2 - $y1 > 0.35} {
                lappend cols $pad
            } else {
                lappend gates $pad
            }
        }
        set cols [lsort -real -index 0 $cols]
        set exit [expr {$side < 0 ? $bx1 - 0.5 : $bx2 + 0.5}]
        if {[string match *res* $kind]} {
            resistor $cols $nets $ox $oy $dir $exit terms
        } else {
            mos $cols $gates $nets $ox $oy $dir $exit terms
        }
    }
    return $x
}

# Below 0.26 um the generator alternates the gate contacts between the two
# sides, which the one-sided gate bar can't reach. Such devices are drawn as
# single fingers side by side instead, and LVS merges them back.
proc split_fingers {devices} {
    set result {}
    foreach device $devices {
        lassign $device kind params nets
        if {[string match *fet* $kind] && [dict get $params l] < 0.26 && [dict get $params nf] > 1} {
            set nf [dict get $params nf]
            dict set params nf 1
            for {set i 0} {$i < $nf} {incr i} {
                lappend result [list $kind $params $nets]
            }
        } else {
            lappend result $device
        }
    }
    return $result
}

# alternate columns are source and drain; the gate pads are joined by a bar
proc mos {cols gates nets ox oy dir exit termsvar} {
    upvar $termsvar terms
    lassign $nets drain gate source
    set i 0
    foreach col $cols {
        lassign $col x1 y1 x2 y2
        set edge [expr {$dir > 0 ? $y2 - 0.16 : $y1 + 0.16}]
        set net [expr {$i % 2 ? $drain : $source}]
        lappend terms [list $net [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $edge}] m1]
        incr i
    }
    set gx1 $exit
    set gx2 $exit
    foreach pad $gates {
        lassign $pad x1 y1 x2 y2
        set gx1 [expr {min($gx1, $x1)}]
        set gx2 [expr {max($gx2, $x2)}]
    }
    rect metal1 [expr {$ox + $gx1}] [expr {$oy + $y1}] [expr {$ox + $gx2}] [expr {$oy + $y2}]
    lappend terms [list $gate [expr {$ox + $exit}] [expr {$oy + ($y1 + $y2) / 2}] m1]
}

# one straight segment; the far head is carried out to the side on metal1
proc resistor {heads nets ox oy dir exit termsvar} {
    upvar $termsvar terms
    set heads [lsort -real -index 1 $heads]
    if {$dir > 0} {
        lassign [lreverse $heads] near far
    } else {
        lassign $heads near far
    }
    lassign $near x1 y1 x2 y2
    set edge [expr {$dir > 0 ? $y2 - 0.2 : $y1 + 0.2}]
    lappend terms [list [lindex $nets 0] [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $edge}] m1]
    lassign $far x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    rect metal1 [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y - 0.15}] [expr {$ox + $exit}] [expr {$oy + $y + 0.15}]
    lappend terms [list [lindex $nets 1] [expr {$ox + $exit}] [expr {$oy + $y}] m1]
}

#------------------------------------------------------------------------------
# Channel routing
#------------------------------------------------------------------------------
# One metal3 track a net at the y given in tracks, metal2 drops from every
# terminal. A net in reach is carried out to the given x as well.
proc route {terms tracks {reach {}}} {
    set span {}
    foreach term $terms {
        lassign $term net x y layer
        set track [dict get $tracks $net]
        switch $layer {
            m1 {via via1 $x $y}
            m3 {via via2 $x $y}
        }
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track
        via via2 $x $track
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict for {net ends} $span {
        lassign $ends lo hi
        if {[dict exists $reach $net]} {
            foreach edge [dict get $reach $net] {
                set lo [expr {min($lo, $edge)}]
                set hi [expr {max($hi, $edge)}]
            }
        }
        set track [dict get $tracks $net]
        rect metal3 [expr {$lo - 0.2}] [expr {$track - 0.2}] [expr {$hi + 0.2}] [expr {$track + 0.2}]
    }
}

proc tracks {nets base dir} {
    set tracks {}
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$base + $dir * (0.8 + 0.8 * $k)}]
        incr k
    }
    return $tracks
}

proc netsof {terms} {
    set nets {}
    foreach term $terms {
        if {[lsearch -exact $nets [lindex $term 0]] < 0} {
            lappend nets [lindex $term 0]
        }
    }
    return $nets
}

#------------------------------------------------------------------------------
# Capacitor array, one side
#------------------------------------------------------------------------------
# Drawn for C1p: units on a 9 x 7 grid inside a ring of dummy units, the
# eight fixed plates toward the axis (x = 0), the switches at the outer (top)
# edge and the top-plate bus at the inner (bottom) edge.
load array

set pitchx 6.8
set pitchy 6.4
set columns 11
set rows 9
set plate [expr {round(((3.57 + 0.15) * sqrt($nfix / 8.0) - 0.15) * 100) / 100.0}]
set fixedx [expr {$plate + 2.3}]
set fixedy [expr {$plate + 3.1}]
set slots {-2.0 -1.25 -0.5 0.25 1.0 1.75}

lassign [generate sky130_fd_pr__cap_mim_m3_1 {w 3.57 l 3.57}] unitdef unitbox - unitshapes
lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $plate l $plate]] fixeddef fixedbox - fixedshapes

proc extent {shapes layer} {
    return [lindex [clusters [dict get $shapes $layer]] 0]
}
proc plates {shapes} {
    set m4 [lsort -real -index 0 [clusters [dict get $shapes metal4]]]
    return [list [extent $shapes metal3] [extent $shapes mimcap] {*}$m4]
}
# Magic refuses a via4 on the generated top-plate contact, so the plate is
# taken up on a metal4 tongue into the gap above it.
proc lift {x y plate capx} {
    set top [expr {$y + [lindex $plate 3]}]
    rect metal4 [expr {$x + $capx - 0.3}] [expr {$top - 0.1}] [expr {$x + $capx + 0.3}] [expr {$top + 0.6}]
    via via4 [expr {$x + $capx}] [expr {$top + 1.1}]
}

lassign [plates $unitshapes] unitm3 unitcap unittop unitbottom
lassign [plates $fixedshapes] fixedm3 fixedcap
lassign [center $unitcap] capx capy
lassign [center $fixedcap] fcapx fcapy
lassign $unitm3 m3x1 m3y1 m3x2 m3y2

set x0 [expr {-(($columns - 1) * $pitchx + $m3x2 + 0.6 + [lindex $fixedm3 2] - [lindex $fixedm3 0] + $fixedx + 1.5)}]
proc ux {c} {expr {$::x0 + $c * $::pitchx}}
proc uy {r} {expr {$r * $::pitchy}}

# bit of each unit: bit 0 at the centre, then centro-symmetric pairs by distance
set pairs {}
for {set c 1} {$c < $columns - 1} {incr c} {
    for {set r 1} {$r < $rows - 1} {incr r} {
        set dx [expr {($c - ($columns - 1) / 2.0) * $pitchx}]
        set dy [expr {($r - ($rows - 1) / 2.0) * $pitchy}]
        if {$dx > 0 || ($dx == 0 && $dy > 0)} {
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $c $r]
        }
    }
}
set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]
set bitof([expr {($columns - 1) / 2}],[expr {($rows - 1) / 2}]) 0
set k 0
for {set bit 1} {$bit < 6} {incr bit} {
    for {set n 0} {$n < (1 << ($bit - 1))} {incr n} {
        lassign [lindex $pairs $k] - c r
        set bitof($c,$r) $bit
        set bitof([expr {$columns - 1 - $c}],[expr {$rows - 1 - $r}]) $bit
        incr k
    }
}

# units and dummies
set arrayterms {}
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set x [ux $c]
        set y [uy $r]
        place $unitdef $unitbox [expr {$x + [lindex $unitbox 0]}] [expr {$y + [lindex $unitbox 1]}]
        if {[info exists bitof($c,$r)]} {
            set bit $bitof($c,$r)
            set slot [expr {$x + [lindex $slots $bit]}]
            set tab [expr {$y + $m3y1 - 0.33}]
            rect metal3 [expr {$slot - 0.25}] [expr {$y + $m3y1 - 0.65}] [expr {$slot + 0.25}] [expr {$y + $m3y1 + 0.05}]
            via via2 $slot $tab
            lift $x $y $unittop $capx
            if {![info exists lowest($c,$bit)] || $tab < $lowest($c,$bit)} {
                set lowest($c,$bit) $tab
            }
        } else {
            # dummy: top plate on its own bottom plate, bottom plates in a ring
            rect metal4 [expr {$x + [lindex $unittop 2] - 0.1}] [expr {$y - 0.5}] \
                        [expr {$x + [lindex $unitbottom 0] + 0.1}] [expr {$y + 0.5}]
            if {($r == 0 || $r == $rows - 1) && $c < $columns - 1} {
                rect metal3 [expr {$x + $m3x2 - 0.05}] [expr {$y - 0.5}] [expr {[ux [expr {$c + 1}]] + $m3x1 + 0.05}] [expr {$y + 0.5}]
            }
            if {($c == 0 || $c == $columns - 1) && $r < $rows - 1} {
                rect metal3 [expr {$x - 0.5}] [expr {$y + $m3y2 - 0.05}] [expr {$x + 0.5}] [expr {[uy [expr {$r + 1}]] + $m3y1 + 0.05}]
            }
        }
    }
}
foreach key [array names lowest] {
    lassign [split $key ,] c bit
    lappend arrayterms [list bot$bit [expr {[ux $c] + [lindex $slots $bit]}] $lowest($key) m2]
}
lappend arrayterms [list vss [expr {[ux 0] + 1.6}] [uy [expr {$rows - 1}]] m3]

# fixed plates on one bottom-plate sheet joined to the ring
set bus [expr {$m3y1 - 2.0}]
set fixedleft [expr {[ux [expr {$columns - 1}]] + $m3x2 + 0.6 - [lindex $fixedm3 0]}]
set middle [uy [expr {($rows - 1) / 2.0}]]
for {set j 0} {$j < 2} {incr j} {
    set x [expr {$fixedleft + $j * $fixedx}]
    for {set i 0} {$i < 4} {incr i} {
        set y [expr {$middle + ($i - 1.5) * $fixedy}]
        place $fixeddef $fixedbox [expr {$x + [lindex $fixedbox 0]}] [expr {$y + [lindex $fixedbox 1]}]
        lift $x $y [lindex [plates $fixedshapes] 2] $fcapx
    }
    rect metal5 [expr {$x + $fcapx - 0.8}] $bus [expr {$x + $fcapx + 0.8}] [expr {$y + [lindex [plates $fixedshapes] 2 3] + 1.9}]
}
rect metal3 [ux [expr {$columns - 1}]] [expr {[uy 0] + $m3y1}] \
            [expr {$fixedleft + $fixedx + [lindex $fixedm3 2]}] [expr {[uy [expr {$rows - 1}]] + $m3y2}]

# top-plate straps and bus
for {set c 1} {$c < $columns - 1} {incr c} {
    set x [expr {[ux $c] + $capx}]
    rect metal5 [expr {$x - 0.8}] $bus [expr {$x + 0.8}] [expr {[uy [expr {$rows - 2}]] + [lindex $unittop 3] + 1.9}]
}
set arrayleft [expr {$x0 - 3.5}]
rect metal5 $arrayleft [expr {$bus - 0.8}] -1.0 [expr {$bus + 0.8}]

# Switches between two channels: the bottom-plate tracks below them, where the
# unit straps arrive, and the code and vss tracks above them. With one channel
# the straps and the switch drops to vss crossed in metal2.
set code {b0 b1 b2 b3 b4 b5}
set channel [expr {[uy [expr {$rows - 1}]] + $m3y2 + 1.0}]
set arraytracks [tracks {bot0 bot1 bot2 bot3 bot4 bot5} $channel 1]
set switchrow [expr {$channel + 0.8 * 7 + 1.0}]
set switches {}
foreach bit {0 1 2 3 4 5} size {{0.5 1} {1 1} {2 1} {4 1} {4 2} {4 4}} {
    lassign $size w nf
    lappend switches [list sky130_fd_pr__nfet_01v8 [list w $w l 0.15 nf $nf] [list bot$bit b$bit vss vss]]
}
row $switches [expr {[ux 1] - 2.0}] $switchrow -1 1 arrayterms
select top cell
set switchtop [expr {[lindex [box values] 3] / 200.0 + 0.5}]
set arraytracks [dict merge $arraytracks [tracks [concat vss $code] $switchtop 1]]
set reach {}
foreach net [concat vss $code] {
    dict set reach $net [list $arrayleft 0]
}
route $arrayterms $arraytracks $reach
select top cell
set arraybox {}
foreach value [box values] {
    lappend arraybox [expr {$value / 200.0}]
}

#------------------------------------------------------------------------------
# Transconductor rows on the axis
#------------------------------------------------------------------------------
load core

proc nmos {w l nf nets {flavour ""}} {
    list sky130_fd_pr__nfet_01v8$flavour [list w $w l $l nf $nf] [concat $nets vss]
}
proc pmos {w l nf nets {flavour ""}} {
    list sky130_fd_pr__pfet_01v8$flavour [list w $w l $l nf $nf] [concat $nets vdd]
}
proc hipo {w l nets} {
    set kind [dict get {1.41 sky130_fd_pr__res_high_po_1p41 0.69 sky130_fd_pr__res_high_po_0p69} $w]
    list $kind [list l $l nx 1] [concat $nets vss]
}

# The transconductor and its common-mode loop share one row, p side on the
# left. Each input device is two single fingers in ABBA order. Each
# degeneration half stands as one straight segment, as in the schematic, one
# each side of the axis next to the input fingers, so the tail wiring stays
# short. Drawn in pieces, every extra head would add resistance.
proc gm {name inp inn outp outn} {
    set t $name.
    set left [list \
        [nmos 8 0.5 1 [list ${t}casp $inn ${t}tailn] _lvt] \
        [nmos 8 0.5 1 [list ${t}casn $inp ${t}tailp] _lvt] \
        [hipo 1.41 85.6 [list ${t}tailp ${t}tailn]] \
        [nmos 2.2 0.75 10 [list ${t}tailp vbn vss]] \
        [nmos 5 0.25 2 [list $outn vbnc ${t}casn]] \
        [pmos 15 0.75 2 [list $outn vbpc ${t}loadn] _lvt] \
        [pmos 6 0.5 4 [list ${t}loadn vbp vdd]] \
        [pmos 6 0.5 1 [list ${t}loadn ${t}cmc vdd]] \
        [nmos 8 1 1 [list ${t}sense $outp ${t}sensep] _lvt] \
        [nmos 8 1 1 [list ${t}cmc vcm ${t}refp] _lvt] \
        [nmos 2.2 0.75 2 [list ${t}sensep vbn vss]] \
        [nmos 2.2 0.75 2 [list ${t}refp vbn vss]] \
        [hipo 0.69 75 [list ${t}sensep ${t}refp]] \
        [pmos 6 0.5 1 [list ${t}bleed vbp vdd]] \
        [pmos 6 0.75 1 [list ${t}cmc vbpc ${t}bleed] _lvt] \
    ]
    set right [list \
        [nmos 8 0.5 1 [list ${t}casp $inn ${t}tailn] _lvt] \
        [nmos 8 0.5 1 [list ${t}casn $inp ${t}tailp] _lvt] \
        [hipo 1.41 85.6 [list ${t}tailn ${t}tailp]] \
        [nmos 2.2 0.75 10 [list ${t}tailn vbn vss]] \
        [nmos 5 0.25 2 [list $outp vbnc ${t}casp]] \
        [pmos 15 0.75 2 [list $outp vbpc ${t}loadp] _lvt] \
        [pmos 6 0.5 4 [list ${t}loadp vbp vdd]] \
        [pmos 6 0.5 1 [list ${t}loadp ${t}cmc vdd]] \
        [nmos 8 1 1 [list ${t}sense $outn ${t}sensen] _lvt] \
        [nmos 8 1 1 [list ${t}cmc vcm ${t}refn] _lvt] \
        [nmos 2.2 0.75 2 [list ${t}sensen vbn vss]] \
        [nmos 2.2 0.75 2 [list ${t}refn vbn vss]] \
        [hipo 0.69 75 [list ${t}sensen ${t}refn]] \
        [pmos 6 0.5 1 [list ${t}diode ${t}cmc vdd]] \
        [pmos 6 0.75 1 [list ${t}cmc vbpc ${t}diode] _lvt] \
        [pmos 6 0.5 2 [list ${t}sense ${t}sense vdd] _lvt] \
    ]
    list $left $right
}

# comparator input pair held in reset, drains and tail at vdd
proc dummy {name inp inn} {
    set t $name.
    set left [list \
        [nmos 10 1.5 4 [list vdd $inp ${t}tail]] \
        [nmos 4 0.15 2 [list ${t}tail vss vss]] \
    ]
    set right [list \
        [nmos 10 1.5 4 [list vdd $inn ${t}tail]] \
        [pmos 1 0.15 1 [list ${t}tail vss vdd]] \
    ]
    list $left $right
}

proc height {devices} {
    set tallest 0
    foreach device $devices {
        lassign $device kind params
        lassign [lindex [generate $kind $params] 1] - y1 - y2
        set tallest [expr {max($tallest, $y2 - $y1)}]
    }
    return $tallest
}

# rows bottom to top, each with its channel above
set bandrows [list [dummy d2 n2p n2n] [gm g12 n2p n2n n1n n1p] [gm g21 n1p n1n n2p n2n] [dummy d1 n1p n1n]]
set y 0
set bandleft 0
set bandright 0
set rowterms {}
foreach sides $bandrows {
    lassign $sides left right
    set terms {}
    set top [expr {$y + [height [concat $left $right]] + 1.0}]
    set bandleft [expr {min($bandleft, [row $left -1.0 $top 1 -1 terms])}]
    set bandright [expr {max($bandright, [row $right 1.0 $top 1 1 terms])}]
    set nets [netsof $terms]
    lappend rowterms [list $terms [tracks $nets [expr {$top + 0.6}] 1]]
    set y [expr {$top + 1.4 + 0.8 * [llength $nets] + 2.0}]
}
set bandtop $y

#------------------------------------------------------------------------------
# Arrays in a quad about the axis and the band's middle
#------------------------------------------------------------------------------
lassign $arraybox ax1 ay1 ax2 ay2
set lift [expr {$bandtop + 3.0 - ($bus - 0.8)}]
set middle [expr {$bandtop / 2.0}]
proc upper {y} {expr {$y + $::lift}}
proc lower {y} {expr {2 * $::middle - $y - $::lift}}
place array {0 0} $ax1 [upper $ay1]
place array {0 0} [expr {-$ax2}] [upper $ay1] h
place array {0 0} $ax1 [lower $ay2] v
place array {0 0} [expr {-$ax2}] [lower $ay2] 180

#------------------------------------------------------------------------------
# Spines and ports
#------------------------------------------------------------------------------
# metal4 columns beside the band and the arrays, code and vss outermost
set bias {vcm vbpc vbp vbnc vbn vdd}
set spines {}
set edge [expr {min($bandleft, $ax1) - 2.0}]
foreach net [concat n1p n2p $bias vss $code] {
    dict set spines $net [list [expr {$edge}]]
    set edge [expr {$edge - 1.5}]
}
set edge [expr {max($bandright, -$ax1) + 2.0}]
foreach net [concat n1n n2n $bias vss $code] {
    dict lappend spines $net [expr {$edge}]
    set edge [expr {$edge + 1.5}]
}

foreach item $rowterms {
    lassign $item terms tracks
    route $terms $tracks $spines
    dict for {net track} $tracks {
        if {[dict exists $spines $net]} {
            foreach x [dict get $spines $net] {
                via via3 $x $track
                dict lappend taps $net $track
            }
        }
    }
}

# code lines and vss from the four switch channels
foreach net [concat vss $code] {
    set track [dict get $arraytracks $net]
    foreach y [list [upper $track] [lower $track]] {
        foreach x [dict get $spines $net] sign {-1 1} {
            rect metal3 [expr {$x + 0.3 * $sign}] [expr {$y - 0.2}] [expr {-$sign * ($arrayleft + 0.5)}] [expr {$y + 0.2}]
            via via3 $x $y
        }
        dict lappend taps $net $y
    }
}

# node spines up or down to their array bus
foreach net {n1p n1n n2p n2n} y [list [upper $bus] [upper $bus] [lower $bus] [lower $bus]] {
    set x [dict get $spines $net]
    set sign [expr {$x < 0 ? -1 : 1}]
    rect metal5 [expr {$x + 0.8 * $sign}] [expr {$y - 0.8}] [expr {-$sign * ($arrayleft + 1.0)}] [expr {$y + 0.8}]
    via via4 $x $y
    dict lappend taps $net $y
}

dict for {net xs} $spines {
    set ys [lsort -real [dict get $taps $net]]
    foreach x $xs {
        rect metal4 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
    }
    set x [lindex $xs 0]
    set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
    box [um [expr {$x - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.3}]]
    label $net c metal4
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
select top cell
gds write core.gds
if {[info exists ::env(CORE_DRC)]} {
    drc check
    drc catchup
    puts "drc [drc listall count]"
}
quit -noprompt
