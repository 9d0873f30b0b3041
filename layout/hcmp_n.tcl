# hcmp_n layout

set cell hcmp_n
set out build/layout
load ${cell}_build -force
box values 0 0 0 0

# geometry helpers (layout/draw.tcl), in um on the 5 nm grid
# Each layer runs one way: Metal2 in vertical stubs from the terminals, Metal3 in horizontal
# tracks between the rows, Metal4 in vertical risers, so wires of different nets cross freely.
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# one generated device a size, placed by its gate centre
array set made {}
proc device {name type w l x y gside} {
    global made devs cell
    set key $type/$w/$l/$gside
    if {![info exists made($key)]} {
        set top [expr {$gside eq "n"}]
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
    getcell $gcell child $gx $gy
    set sd [expr {$l / 2.0 + 0.19}]
    set devs($name) [dict create x $x y $y w $w l $l xl [expr {$x - $sd}] xr [expr {$x + $sd}] \
        yg [expr {$y + $py}] gside $gside]
}

# Metal2 stub from a terminal (L, R or G) to its net's track, a via2 on the track; a stub
# that lands next to one of its own net shares that via through a Metal2 jog
set stubs {}
proc stub {name term net channel} {
    global devs tracks stubs used
    set d $devs($name)
    set yt [dict get $tracks $channel $net]
    set toward [expr {[dict get $d gside] eq "n" ? 1 : -1}]
    if {$term eq "G"} {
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

# a dummy: gate contact on the rail side, one Metal1 block over gate and both diffusions
proc dummy_tie {name yr} {
    global devs
    set d $devs($name)
    rect m1 [expr {[dict get $d xl] - 0.13}] [expr {min([dict get $d y], $yr)}] \
        [expr {[dict get $d xr] + 0.13}] [expr {max([dict get $d y], $yr)}]
}

# rows: type, gate side, rail side, supply, first x; devices: name w l, nets left gate right
set activ_gap 0.6
set rows {
    PA {pmos s n vmax 0 {
        XMr1 4    1   vmax r1 r1
        XMr2 4    1   r1 vc vc
        XMc2 1    1   tail vc d2
        XMc1 1    1   d1 vc tail
        XD5  2.5  1   vmax vmax vmax
        XM4  2.5  1   vmax d2 d2
        XM3  2.5  1   d1 d1 vmax
        XM7  3.9  1   vmax d1 d2
        XM6  3.9  1   d1 d2 vmax
        XD6  3.9  1   vmax vmax vmax
        XM8  3.5  0.4 o2 d1 vmax
        XM9  3.5  0.4 vmax d2 o1}}
    PB {pmos s n voutc 34 {
        XMp1 1    0.4 voutc pd nx
        XMp2 1    0.4 nx o1 out}}
    N1 {nmos n s gnd 7.0 {
        XD1  10   1.5  gnd gnd gnd
        XM1a 10   1.5  d1 vinp tail
        XM2a 10   1.5  tail vinn d2
        XM2b 10   1.5  d2 vinn tail
        XM1b 10   1.5  tail vinp d1
        XD2  10   1.5  gnd gnd gnd
        XMla 1    0.45 o1 o2 ls
        XMlb 1    0.45 ls o1 o2
        XMn1 0.5  0.45 gnd o1 out
        XMn2 0.5  0.45 out pd gnd}}
    N2 {nmos n s gnd 0 {
        XMlim 4   4    ls ib gnd
        XMt   1.75 4   gnd ib tail
        XMb   2   4    ib ib gnd
        XMss  1.2 4    gnd ib s
        XMbn  12  0.8  tail ib s
        XMrs  0.5 8    vc ib gnd
        XMbpd 0.5 0.45 ib pd gnd
        XMspd 0.5 0.45 gnd pd s}}
}

# tracks of each channel, top to bottom; C1 lies between the PMOS rows and N1, C2 between N1
# and N2. Empty slots and the static pd keep d1, d2, o1 and o2 apart, because they swing against
# each other and their coupling would count twice.
set channel_nets {
    C1 {d1 - d2 - o2 pd o1 nx out vinp vinn tail vc r1}
    C2 {tail ls ib s pd vc}
}

# widest device of a row
proc widest {row} {
    global rows
    set w 0
    foreach {name dw l nl ng nr} [lindex [dict get $rows $row] 5] { set w [expr {max($w, $dw)}] }
    return $w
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
set ya 0.0
set well_top [expr {$ya + [widest PA] / 2.0 + 0.8}]
set well_bottom [expr {$ya - [widest PA] / 2.0 - 1.2}]
set last [lay_tracks C1 [expr {$well_bottom - 0.6}]]
set yn1 [expr {$last - [widest N1] / 2.0 - 0.8}]
set nstrap [expr {$yn1 - [widest N1] / 2.0 - 0.9}]
set last [lay_tracks C2 [expr {$yn1 - [widest N1] / 2.0 - 0.5}]]
set yn2 [expr {$last - [widest N2] / 2.0 - 0.8}]
set psub_top [expr {$well_bottom - 1.8}]
set psub_bottom [expr {$yn2 - [widest N2] / 2.0 - 0.8}]
set rowy [dict create PA $ya PB $ya N1 $yn1 N2 $yn2]
set rail [dict create PA $well_top PB $well_top N1 $nstrap N2 $psub_bottom]
set chan [dict create PA {n C0 s C1} PB {n C0 s C1} N1 {n C1 s C2} N2 {n C2 s C3}]

# place each row from its first x
puts "hcmp_n: placing devices"
foreach {row spec} $rows {
    lassign $spec type gside railside supply x list
    set first $x
    foreach {name w l nl ng nr} $list {
        set half [expr {$l / 2.0 + 0.34}]
        set x [expr {$x + $half}]
        set isdummy [string match XD* $name]
        device $name $type $w $l $x [dict get $rowy $row] [expr {$isdummy ? $railside : $gside}]
        set devs($name) [dict merge $devs($name) [dict create row $row supply $supply nl $nl ng $ng \
            nr $nr dummy $isdummy]]
        set x [expr {$x + $half + $activ_gap}]
    }
    set extent($row) [list $first [expr {$x - $activ_gap}]]
}

# wire every terminal: the supply on Metal1 to its rail, the rest by stubs; a source or drain
# takes the channel away from its gate contact where its net has a track there
puts "hcmp_n: wiring terminals"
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
    set gch [dict get $chan $row $gside]
    set och [dict get $chan $row [expr {$gside eq "n" ? "s" : "n"}]]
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

# join pd of the NOR to the power-down switches in N2, and the clamps' tail and vc
riser pd [expr {[dict get $devs(XMbpd) x] - 1.0}] C1 C2
riser tail [expr {[dict get $devs(XMbn) xl] - 0.6}] C1 C2
riser vc [expr {[dict get $devs(XMrs) xr] + 0.8}] C1 C2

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

# draw wells, ties and guard rings; vmax and VOUTC wells stay 1.8 um apart
puts "hcmp_n: wells and rings"
lassign $extent(PA) xa xb
ring n [expr {$xa - 1.0}] $well_bottom [expr {$xb + 1.0}] $well_top
lassign $extent(PB) xc xd
if {$xc - 1.0 - ($xb + 1.0) < 3.5} { error "vmax and VOUTC wells closer than 1.8 um" }
ring n [expr {$xc - 1.0}] $well_bottom [expr {$xd + 1.0}] $well_top
set nx1 [expr {min([lindex $extent(N1) 0], [lindex $extent(N2) 0]) - 1.0}]
set nx2 [expr {max([lindex $extent(N1) 1], [lindex $extent(N2) 1]) + 1.0}]
ring p $nx1 $psub_bottom $nx2 $psub_top
strap p $nx1 $nx2 $nstrap
set ports(vmax) [list [expr {$xa - 1.0}] $well_top [expr {$xa - 1.0}] $well_top m1]
set ports(voutc) [list [expr {$xc - 1.0}] $well_top [expr {$xc - 1.0}] $well_top m1]
set ports(gnd) [list $nx1 $psub_bottom $nx1 $psub_bottom m1]

# place the boost capacitor over the core, bottom plate (Metal5) on s, top plate on vinp
puts "hcmp_n: boost capacitor"
set core_x1 [expr {min($xa - 1.0, $nx1) - 0.8}]
set core_x2 [expr {max($xd + 1.0, $nx2) + 0.8}]
set core_y1 [expr {$psub_bottom - 0.8}]
set core_y2 [expr {$well_top + 0.8}]
set capx [expr {($core_x1 + $core_x2) / 2.0}]
set capy [expr {($core_y1 + $core_y2) / 2.0}]
set ccell [magic::gencell_makecell sg13g2::cap_cmim w 44.7 l 44.7 nx 1 ny 1 doports 0]
box values [snap $capx] [snap $capy] [snap $capx] [snap $capy]
getcell $ccell child 0 0
set plate_left [expr {$capx - 44.7 / 2.0 - 0.6}]

# draw the Metal3 tracks over their vias; vinp reaches out past the bottom plate
set vinp_x [expr {$plate_left - 1.6}]
lappend used(C1/vinp) $vinp_x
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

# stack vias from the s track up into the bottom plate
set ys [dict get $tracks C2 s]
set xs [expr {[dict get $devs(XMss) xr] + 0.8}]
via3 $xs $ys
rect m3 [expr {$xs - 0.5}] [expr {$ys - 0.1}] [expr {$xs + 0.145}] [expr {$ys + 0.1}]
square via4 $xs $ys 0.1
rect m4 [expr {$xs - 0.25}] [expr {$ys - 0.25}] [expr {$xs + 0.25}] [expr {$ys + 0.25}]

# stack vias beside the bottom plate from the vinp track, strap TopMetal1 into the top plate
set yv [dict get $tracks C1 vinp]
via3 $vinp_x $yv
rect m4 [expr {$vinp_x - 0.25}] [expr {$yv - 0.25}] [expr {$vinp_x + 0.25}] [expr {$yv + 0.25}]
square via4 $vinp_x $yv 0.1
rect m5 [expr {$vinp_x - 0.4}] [expr {$yv - 0.4}] [expr {$vinp_x + 0.4}] [expr {$yv + 2.2}]
square via5 $vinp_x [expr {$yv + 1.7}] 0.31
rect m6 [expr {$vinp_x - 0.82}] [expr {$yv + 0.88}] [expr {$capx - 20.0}] [expr {$yv + 2.52}]

# flatten, then label the ports in the order of the subcircuit
puts "hcmp_n: flattening and labelling"
flatten $cell
load $cell
set index 0
foreach port {vinp vinn out ib vmax voutc gnd pd} {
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
puts [format "hcmp_n: %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
gds write $out/$cell.gds
puts "hcmp_n: wrote $out/$cell.gds"
quit -noprompt
