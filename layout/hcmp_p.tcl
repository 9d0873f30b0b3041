# hcmp_p layout

set cell hcmp_p
set out build/layout
load ${cell}_build -force
box values 0 0 0 0

# geometry helpers (layout/draw.tcl), in um on the 5 nm grid
# Each layer runs one way: Metal2 in vertical stubs from the terminals, Metal3 in horizontal
# tracks between the rows, Metal4 in vertical risers, so wires of different nets cross freely.
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# one generated device a size, placed by its gate centre; gate side e turns it a quarter
# clockwise, which puts the left diffusion on top, the right one below and the gate contact east
array set made {}
proc device {name type w l x y gside} {
    global made devs cell
    set key $type/$w/$l/$gside
    if {![info exists made($key)]} {
        set top [expr {$gside ne "s"}]
        set gcell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 m 1 guard 0 \
            doports 0 viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {1 - $top}]]
        load $gcell
        box values -50 -50 50 50
        select clear
        select area hv[string index $type 0]fet
        set gate [select bbox]
        select clear
        select area pc
        set pc [select bbox]
        select clear
        set gx [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
        set gy [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
        set py [expr {([lindex $pc 1] + [lindex $pc 3]) / 2.0 - $gy}]
        set made($key) [list $gcell $gx $gy $py]
        load ${cell}_build
    }
    lassign $made($key) gcell gx gy py
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    set sd [expr {$l / 2.0 + 0.19}]
    if {$gside eq "e"} {
        getcell $gcell 90 child $gx $gy
        set devs($name) [dict create x $x y $y w $w l $l rot 1 xl $x xr $x \
            yl [expr {$y + $sd}] yr [expr {$y - $sd}] xg [expr {$x + $py}] gside $gside]
    } else {
        getcell $gcell child $gx $gy
        set devs($name) [dict create x $x y $y w $w l $l rot 0 xl [expr {$x - $sd}] \
            xr [expr {$x + $sd}] yl $y yr $y xg $x yg [expr {$y + $py}] gside $gside]
    }
}

# room a device takes left and right of its gate centre
proc reach {w l gside} {
    if {$gside eq "e"} { return [list [expr {$w / 2.0 + 0.25}] [expr {$w / 2.0 + 0.47}]] }
    set half [expr {$l / 2.0 + 0.34}]
    return [list $half $half]
}

# Metal2 stub from a terminal (L, R or G) to its net's track, a via2 on the track; a stub
# that lands next to one of its own net shares that via through a Metal2 jog
set stubs {}
proc stub {name term net channel} {
    global devs tracks stubs used
    set d $devs($name)
    set yt [dict get $tracks $channel $net]
    set toward [expr {[dict get $d gside] eq "n" ? 1 : -1}]
    if {[dict get $d rot]} {
        if {$term eq "G"} {
            set x [dict get $d xg]
            set y [expr {[dict get $d y] + [dict get $d l] / 2.0 - 0.3}]
            via1 $x $y v
        } else {
            set x [expr {[dict get $d x] + ($term eq "L" ? 0.45 : -0.45)}]
            set y [dict get $d y[string tolower $term]]
            via1 $x $y h
        }
    } elseif {$term eq "G"} {
        set x [dict get $d x]
        set y [dict get $d yg]
        set half [expr {max(0.145, [dict get $d l] / 2.0 - 0.02)}]
        via1 $x $y h
        rect m1 [expr {$x - $half}] [expr {$y - 0.105}] [expr {$x + $half}] [expr {$y + 0.105}]
        rect m1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.205 * $toward}]
    } else {
        set side [expr {$term eq "L" ? -1 : 1}]
        set x [expr {[dict get $d x[string tolower $term]] + 0.03 * $side}]
        set y [expr {[dict get $d y] - 0.04 * $toward}]
        via1 $x $y v
        rect m1 [expr {$x - 0.105}] [expr {$y + 0.145 * $toward}] [expr {$x + 0.105}] \
            [expr {$y - 0.405 * $toward}]
    }
    vline m2 $x $y $yt
    set near {}
    if {[info exists used($channel/$net)]} {
        foreach xo $used($channel/$net) {
            if {abs($xo - $x) < 0.45} { set near $xo }
        }
    }
    if {$near eq ""} {
        via2 $x $yt
        lappend used($channel/$net) $x
    } else {
        rect m2 [expr {min($x, $near) - 0.1}] [expr {$yt - 0.145}] [expr {max($x, $near) + 0.1}] \
            [expr {$yt + 0.145}]
    }
    lappend stubs [list $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $net $name]
}

# Metal1 from a source or drain strip to the rail at yr
proc tie {name term yr} {
    global devs
    set d $devs($name)
    set x [dict get $d x[string tolower $term]]
    rect m1 [expr {$x - 0.13}] [expr {min([dict get $d y], $yr)}] [expr {$x + 0.13}] \
        [expr {max([dict get $d y], $yr)}]
}

# a dummy: gate contact on the rail side (or east), one Metal1 block over gate and diffusions
proc dummy_tie {name yr} {
    global devs
    set d $devs($name)
    if {[dict get $d rot]} {
        set x1 [expr {[dict get $d x] - [dict get $d w] / 2.0 + 0.07}]
        set x2 [expr {[dict get $d xg] + 0.08}]
        set y2 [expr {[dict get $d yl] + 0.13}]
    } else {
        set x1 [expr {[dict get $d xl] - 0.13}]
        set x2 [expr {[dict get $d xr] + 0.13}]
        set y2 [dict get $d y]
    }
    rect m1 $x1 [expr {min($y2, $yr)}] $x2 [expr {max($y2, $yr)}]
}

# rows: type, gate side, rail side, supply, first x; devices: name w l, nets left gate right.
# The input pair stands turned (gate side e), so that d1 and d2 span a short row; its four
# devices share one orientation, drains below. The small PMOS (P2S) and NMOS (NL) stand in
# columns, one pair a column on one pitch, with the nets of each pair placed so that stubs
# which meet in C2 carry the same net or stop short of each other.
set rows {
    P1 {pmos e s voutc 0 {
        XD1  2 7.5 voutc voutc voutc
        XM1a 2 7.5 tail vinp d1
        XM2a 2 7.5 tail vinn d2
        XM2b 2 7.5 tail vinn d2
        XM1b 2 7.5 tail vinp d1
        XD2  2 7.5 voutc voutc voutc}}
    P2 {pmos s n voutc 0 {
        XMt   0.7 4   tail ib voutc
        XMb   1   4   voutc ib ib
        XMlim 0.5 4   ls ib voutc}}
    P2S {pmos s n voutc 18.525 {
        XMla  0.5 0.4 o1 o2 ls
        XMlb  0.5 0.4 ls o1 o2
        XMbpd 0.5 0.4 ib pdb voutc
        XMo2  0.5 0.4 voutc o2 o2b
        XMi2  0.5 0.4 pdb pd voutc
        XMp1  0.5 0.4 voutc pd nx
        XMp2  0.5 0.4 nx o2b out}}
    N {nmos n s gnd 0 {
        XD3   2    2    gnd gnd gnd
        XM4   2    2    d2 d2 gnd
        XM3   1.4  1.4  gnd d1 d1
        XM7   1.4  1.4  d2 d1 gnd
        XM6   2.25 2    gnd d2 d1
        XD4   2    2    gnd gnd gnd}}
    NL {nmos n s gnd 18.5 {
        XM8   2    0.45 o2 d1 gnd
        XM9   4    0.45 o1 d2 gnd
        XMopd 0.3  0.45 o2 pd gnd
        XMo1  0.3  0.45 gnd o2 o2b
        XMi1  0.3  0.45 pdb pd gnd
        XMn2  0.3  0.45 gnd pd out
        XMn1  0.3  0.45 gnd o2b out}}
}

# diffusion gap between devices; the small PMOS keep the NMOS pitch
set gaps [dict create P2S 0.65]

# tracks of each channel, top to bottom; C0 lies above P1, C1 between P1 and P2, C2 between P2
# and N. In C2, o1 lies above o2 and pdb above pd for the columns; empty slots and the static pd
# and pdb keep d1, d2, o1 and o2 apart, because they swing against each other and their
# coupling would count twice.
set channel_nets {
    C0 {vinp vinn}
    C1 {d1 - d2 tail ls nx}
    C2 {ib o1 pdb o2 pd out o2b - d2 - d1}
}

# half height of a row's tallest device
proc half {row} {
    global rows
    lassign [dict get $rows $row] type gside
    set h 0
    foreach {name w l nl ng nr} [lindex [dict get $rows $row] 5] {
        set h [expr {max($h, $gside eq "e" ? $l / 2.0 + 0.34 : $w / 2.0)}]
    }
    return $h
}

# lay a channel's tracks down from y, return the last; a dash leaves a slot empty
set pitch 0.6
set tracks [dict create]
proc lay_tracks {channel y} {
    global tracks channel_nets pitch
    foreach net [dict get $channel_nets $channel] {
        if {$net ne "-"} { dict set tracks $channel $net $y }
        set last $y
        set y [expr {$y - $pitch}]
    }
    return $last
}

# plan the rows, rails and channels from the top
set y1 0.0
set well_top [expr {$y1 + [half P1] + 0.95}]
set pstrap [expr {$y1 - [half P1] - 0.9}]
lay_tracks C0 [expr {$well_top + 1.6}]
set last [lay_tracks C1 [expr {$y1 - [half P1] - 0.4}]]
set hp [expr {max([half P2], [half P2S])}]
set y2 [expr {$last - $hp - 0.3}]
set well_bottom [expr {$y2 - $hp - 0.95}]
set last [lay_tracks C2 [expr {$y2 - $hp - 0.7}]]
set hn [expr {max([half N], [half NL])}]
set yn [expr {$last - $hn - 0.8}]
set psub_top [expr {$well_bottom - 1.8}]
set psub_bottom [expr {$yn - $hn - 0.8}]
set rowy [dict create P1 $y1 P2 $y2 P2S $y2 N $yn NL $yn]
set rail [dict create P1 $pstrap P2 $pstrap P2S $pstrap N $psub_bottom NL $psub_bottom]
set chan [dict create P1 {n C0 s C1} P2 {n C1 s C2} P2S {n C1 s C2} N {n C2 s C3} \
    NL {n C2 s C3}]

# place each row from its first x
puts "hcmp_p: placing devices"
foreach {row spec} $rows {
    lassign $spec type gside railside supply x list
    set first $x
    set gap [expr {[dict exists $gaps $row] ? [dict get $gaps $row] : 0.6}]
    foreach {name w l nl ng nr} $list {
        set isdummy [string match XD* $name]
        set side [expr {$isdummy && $gside ne "e" ? $railside : $gside}]
        lassign [reach $w $l $side] left right
        set x [expr {$x + $left}]
        device $name $type $w $l $x [dict get $rowy $row] $side
        set devs($name) [dict merge $devs($name) [dict create row $row supply $supply nl $nl ng $ng \
            nr $nr dummy $isdummy]]
        set x [expr {$x + $right + $gap}]
    }
    set extent($row) [list $first [expr {$x - $gap}]]
}

# wire every terminal: the supply on Metal1 to its rail, the rest by stubs; a source or drain
# takes the channel away from its gate contact where its net has a track there
puts "hcmp_p: wiring terminals"
foreach name [lsort [array names devs]] {
    set d $devs($name)
    set row [dict get $d row]
    set supply [dict get $d supply]
    set yr [dict get $rail $row]
    if {[dict get $d dummy]} {
        dummy_tie $name $yr
        continue
    }
    set gside [dict get $d gside]
    set gch [dict get $chan $row [expr {$gside eq "s" ? "s" : "n"}]]
    set och [dict get $chan $row [expr {$gside eq "s" ? "n" : "s"}]]
    stub $name G [dict get $d ng] $gch
    foreach term {L R} {
        set net [dict get $d n[string tolower $term]]
        if {$net eq $supply} {
            tie $name $term $yr
        } elseif {[dict exists $tracks $och $net]} {
            stub $name $term $net $och
        } else {
            stub $name $term $net $gch
        }
    }
}

# join d1 and d2 of the input pair to the NMOS side
riser d1 [expr {([dict get $devs(XM1a) x] + [dict get $devs(XM2a) x]) / 2.0}] C1 C2
riser d2 [expr {([dict get $devs(XM2a) x] + [dict get $devs(XM2b) x]) / 2.0}] C1 C2

# stop where Metal2 stubs of two nets come closer than the rule
foreach a $stubs {
    foreach b $stubs {
        lassign $a xa loa hia neta
        lassign $b xb lob hib netb
        if {$neta ne $netb && abs($xa - $xb) < 0.41 && $loa < $hib + 0.5 && $lob < $hia + 0.5} {
            error "Metal2 stubs of $neta ([lindex $a 4]) and $netb ([lindex $b 4]) collide at x $xa"
        }
    }
}

# draw the well, its ties and the guard rings
puts "hcmp_p: wells and rings"
set x1 [expr {min([lindex $extent(P1) 0], [lindex $extent(P2) 0], [lindex $extent(N) 0]) - 1.0}]
set x2 [expr {max([lindex $extent(P1) 1], [lindex $extent(P2S) 1], [lindex $extent(NL) 1]) + 1.0}]
ring n $x1 $well_bottom $x2 $well_top
strap n $x1 $x2 $pstrap
ring p $x1 $psub_bottom $x2 $psub_top
set ports(voutc) [list $x1 $well_top $x1 $well_top m1]
set ports(gnd) [list $x1 $psub_bottom $x1 $psub_bottom m1]

# draw the Metal3 tracks over their vias
foreach key [array names used] {
    lassign [split $key /] channel net
    set yt [dict get $tracks $channel $net]
    set xs [lsort -real $used($key)]
    set xa [expr {[lindex $xs 0] - 0.145}]
    set xb [expr {max([lindex $xs end] + 0.145, $xa + 0.75)}]
    rect m3 $xa [expr {$yt - 0.1}] $xb [expr {$yt + 0.1}]
    if {![info exists ports($net)]} {
        set ports($net) [list $xa [expr {$yt - 0.1}] [expr {$xa + 0.04}] [expr {$yt + 0.1}] m3]
    }
}

# flatten, then label the ports in the order of the subcircuit
puts "hcmp_p: flattening and labelling"
flatten $cell
load $cell
set index 0
foreach port {vinp vinn out ib voutc gnd pd} {
    incr index
    lassign $ports($port) x1 y1 x2 y2 layer
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $port c $layer
    select area label
    port make $index
    select clear
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "hcmp_p: %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
gds write $out/$cell.gds
puts "hcmp_p: wrote $out/$cell.gds"
quit -noprompt
