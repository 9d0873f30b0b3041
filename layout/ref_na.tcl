# ref_na layout

set cell ref_na
set out build/layout
load ${cell}_build -force
box values 0 0 0 0

# geometry helpers (layout/draw.tcl), in um on the 5 nm grid
# Metal2 runs in vertical stubs from the terminals to the channel of their row, Metal3 in
# horizontal tracks, Metal4 in vertical risers between channels and out to the long devices
# and the capacitors.
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# bands from the top: ring kind, signal side of a lone row (1 up, -1 down), segments of one
# ring net each, and rows of devices; two rows face away from a tap strap between them. A
# segment without devices holds capacitors, top to bottom: name, w (= l), top plate net and
# channel, bottom plate net and channel (or the strap under it).
# A device is: name, form, w, l, then its nets; form n has its gate across the row and the
# nets left gate right, form r stands turned a quarter (gate contact east) with the nets
# top gate bottom. A dummy (dum) is tied to the ring net.
set bands {
    B {n 0 {
        {vmax {
            {PPG n 0.3 0.4 vgr enh vmax
             PPX n 0.3 0.4 x enh vmax
             PSP n 0.3 0.4 sn enh vmax
             PSL n 2 0.4 sn vmax vmax
             PCR n 0.3 0.4 cmp enh vmax
             PLSa n 0.3 4 pdh enh vmax
             PLSb n 0.3 4 enh pdh vmax
             PLSc n 0.3 2 bursth burstb_h vmax
             PLSd n 0.3 2 burstb_h bursth vmax
             PLSe n 0.3 2 rearmh rearmb_h vmax
             PLSf n 0.3 2 rearmb_h rearmh vmax}
            {PLR n 0.3 0.4 pld enh vmax
             PLO1 n 2.4 0.4 ib_ld pld vmax
             PLO2 n 2.4 0.4 vmax pld ib_ld
             PLO3 n 2.4 0.4 ib_ld pld vmax
             PLO4 n 2.4 0.4 vmax pld ib_ld
             PLD n 0.6 0.4 pld pld vmax
             PLO5 n 2.4 0.4 ib_ld pld vmax
             PLO6 n 2.4 0.4 vmax pld ib_ld
             PLO7 n 2.4 0.4 ib_ld pld vmax
             PLO8 n 2.4 0.4 vmax pld ib_ld
             PHS n 2 0.4 hsw burstb_h vmax
             PRAS n 2 0.4 rsw rearmb_h vmax
             PPB n 0.3 0.4 pbias enh vmax
             PCM n 0.3 8 cmp pbias vmax}}}
        {voutc {
            {PIpd1 n 0.3 0.4 pdb_l pd voutc
             PIpd2 n 0.3 0.4 pd_l pdb_l voutc
             POA n 0.3 0.4 ok1 cmp voutc
             POB n 0.3 0.4 okb pd_l ok1
             POC n 0.3 0.4 okn okb voutc}
            {POD n 0.6 0.4 bias_ok okn voutc
             PIburst1 n 0.3 0.4 burstb_l burst voutc
             PIburst2 n 0.3 0.4 burst_l burstb_l voutc
             PIrearm1 n 0.3 0.4 rearmb_l rearm voutc
             PIrearm2 n 0.3 0.4 rearm_l rearmb_l voutc}}}}}
    A {n -1 {
        {x {
            {dum r 1 2 x x x
             P2_1 r 1 2 x pbias nb
             P2_2 r 1 2 x pbias nb
             dum r 1 2 x x x}}}
        {vmax {
            {dum r 1 2 vmax vmax vmax
             PHT_1 r 0.8 2 hsw pbias nhd
             PRAT_1 r 0.8 2 rsw pbias nrd
             PHT_2 r 0.8 2 hsw pbias nhd
             PRAT_2 r 0.8 2 rsw pbias nrd
             POK r 1 2 vmax pbias ramp
             P1 r 1 2 vmax pbias pbias
             PCO r 1.8 2 vmax pbias ib_co
             PRAT_3 r 0.8 2 rsw pbias nrd
             PHT_3 r 0.8 2 hsw pbias nhd
             PRAT_4 r 0.8 2 rsw pbias nrd
             PHT_4 r 0.8 2 hsw pbias nhd
             dum r 1 2 vmax vmax vmax}}}
        {x {
            {dum r 1 2 x x x
             P2_3 r 1 2 x pbias nb
             P2_4 r 1 2 x pbias nb
             dum r 1 2 x x x}}}}}
    C {p 0 {
        {gnd {{} {}} {
            XCpb 4 vmax C1 pbias C1
            XCnb 4 nb C1 gnd strap
            XCff 1.6 pld C2 burstb_l C2}}
        {gnd {
            {dum r 2 10 gnd gnd gnd
             NLB_1 r 2 10 ldsw nb pld
             NLB_2 r 2 10 ldsw nb pld
             NLB_3 r 2 10 ldsw nb pld
             NLB_4 r 2 10 ldsw nb pld
             NA_1 r 2 10 pbias nb na_1
             NB r 2 10 nb nb gnd
             NA_2 r 2 10 na_1 nb gnd
             NLB_5 r 2 10 ldsw nb pld
             NLB_6 r 2 10 ldsw nb pld
             NLB_7 r 2 10 ldsw nb pld
             NLB_8 r 2 10 ldsw nb pld
             dum r 2 10 gnd gnd gnd
             NKa n 0.3 0.45 pbias sn ka
             NPN n 0.3 0.45 nb pd_l gnd}
            {dum r 2 10 gnd gnd gnd
             NLI_1 r 2 10 pld nb nli_1
             NLI_2 r 2 10 nli_1 nb nli_2
             NLI_3 r 2 10 nli_2 nb nli_3
             NLI_4 r 2 10 nli_3 nb nli_4
             NCM r 2 10 cmp ramp gnd
             NC_1 r 2 10 vgr nb gnd
             NMP r 1.8 10 ib_mpp nb gnd
             NLI_5 r 2 10 nli_4 nb nli_5
             NLI_6 r 2 10 nli_5 nb nli_6
             NLI_7 r 2 10 nli_6 nb gnd
             NSN r 1 1 sn nb gnd
             dum r 2 10 gnd gnd gnd
             NKb n 0.3 0.45 vgr sn kb
             NRS n 0.3 0.45 ramp sn gnd}}}}}
    D {p 0 {
        {gnd {
            {NRP n 0.3 0.45 ramp pd_l gnd
             NLS n 2 0.45 ldsw burst_l gnd
             NHR n 0.3 0.45 nhd burstb_l gnd
             NHP n 0.3 0.45 nhd pd_l gnd
             NRAR n 0.3 0.45 nrd rearmb_l gnd
             NRAP n 0.3 0.45 nrd pd_l gnd
             NLSc n 1 0.45 bursth burstb_l gnd
             NLSd n 1 0.45 burstb_h burst_l gnd
             NLSe n 1 0.45 rearmh rearmb_l gnd
             NLSf n 1 0.45 rearmb_h rearm_l gnd
             NOA n 0.3 0.45 okb cmp gnd
             NOB n 0.3 0.45 okb pd_l gnd
             NOC n 0.3 0.45 okn okb gnd
             NOD n 0.3 0.45 bias_ok okn gnd}
            {NHO_1 n 5 2 ib_hold nhd gnd
             NHD n 1 2 nhd nhd gnd
             NHO_2 n 5 2 gnd nhd ib_hold
             NRAO_1 n 5 2 ib_ra nrd gnd
             NRAD n 1 2 nrd nrd gnd
             NRAO_2 n 5 2 gnd nrd ib_ra
             NIpd1 n 0.3 0.45 pdb_l pd gnd
             NIpd2 n 0.3 0.45 pd_l pdb_l gnd
             NIburst1 n 0.3 0.45 burstb_l burst gnd
             NIburst2 n 0.3 0.45 burst_l burstb_l gnd
             NIrearm1 n 0.3 0.45 rearmb_l rearm gnd
             NIrearm2 n 0.3 0.45 rearm_l rearmb_l gnd
             NLSa n 4 0.45 pdh pdb_l gnd
             NLSb n 4 0.45 enh pd_l gnd}}}}}
}

# ring taps: a segment's ring joined to a track of its own band's first channel
set taps {A/1 vmax A/0 x A/2 x B/0 vmax C/1 gnd D/0 gnd}

# long devices, straight because the kit allows no bent gate: turned, one to a ring, in
# columns right of the bands, the first of a column at the top. Each is: column, name, type,
# l, drain gate source, the end its drain leaves by, and the channels where its drain, gate
# and ring join their nets.
set longs {
    0 P4 pmos 140 vgr vgr vmax top B1 C2 A1
    1 P3 pmos 50 x vgr vmax top B1 B1 B1
    1 NSLa nmos 80 ka enh gnd top C1 D2 D1
    2 NSLb nmos 80 kb enh gnd bottom C2 B1 C1
}

# capacitors under the bands in their own substrate ring, left to right: name, w (= l),
# top plate net, bottom plate net; all join their nets in the last channel
set caps {
    XCok 17 ramp gnd
}

# nets that must follow a supply: each track lies next to a track of that supply with an
# empty slot on the other side, and each riser next to the supply's riser
set guards {pbias vmax pld vmax nb gnd}
set guarded [dict keys $guards]

# spacing rules of the drawing
set activ_gap 0.6
set pitch 0.6
set m_rail 0.72
set m_sig 0.85
set ring_gap 3.5

# one generated device a size and gate side; gate centre and gate contact offset
array set made {}
proc gen {type w l top} {
    global made cell
    set key $type/$w/$l/$top
    if {![info exists made($key)]} {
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
    return $made($key)
}

# room a device takes left and right of its gate centre, and above and below it on the
# signal and rail sides
proc reach {form w l} {
    if {$form eq "r"} { return [list [expr {$w / 2.0 + 0.25}] [expr {$w / 2.0 + 0.47}]] }
    return [list [expr {$l / 2.0 + 0.34}] [expr {$l / 2.0 + 0.34}]]
}

proc extent {form w l dummy} {
    if {$form eq "r"} { return [list [expr {$l / 2.0 + 0.34}] [expr {$l / 2.0 + 0.34}]] }
    set gate [expr {$w / 2.0 + 0.37}]
    set far [expr {max($w / 2.0 + 0.18, 0.45)}]
    return [expr {$dummy ? [list $far $gate] : [list $gate $far]}]
}

# plan in x: each row's devices from its segment's left ring plus 1 um, rows centred in
# their segment, segments of different nets 3.5 um apart between ring centre lines
puts "ref_na: placing devices in x"
set right_edge 0.0
foreach {band spec} $bands {
    lassign $spec kind lone segments
    set nrows [llength [lindex $segments 0 1]]
    set bandrows($band) $nrows
    set x 0.0
    set s 0
    foreach seg $segments {
        lassign $seg net rows segcaps
        set widths {}
        foreach row $rows {
            set w [expr {-$activ_gap}]
            foreach {name form dw l nl ng nr} $row {
                lassign [reach $form $dw $l] left right
                set w [expr {$w + $left + $right + $activ_gap}]
            }
            lappend widths $w
        }
        set inner [tcl::mathfunc::max {*}$widths]
        if {$segcaps ne ""} {
            set inner 0.0
            foreach {cap w tn tch bn bch} $segcaps { set inner [expr {max($inner, $w + 1.2)}] }
            set inner [expr {$inner + 2.4}]
            set capseg($band/$s) $segcaps
        }
        set sx1 $x
        set sx2 [expr {$x + $inner + 2.0}]
        set segment($band/$s) [list $net $sx1 $sx2 $kind]
        set r 0
        foreach row $rows {
            set cx [expr {$sx1 + 1.0 + ($inner - [lindex $widths $r]) / 2.0}]
            set k 0
            foreach {name form dw l nl ng nr} $row {
                lassign [reach $form $dw $l] left right
                set cx [expr {$cx + $left}]
                set dummy [expr {$name eq "dum"}]
                if {$dummy} { set name dum_${band}${s}${r}_$k }
                set dir [expr {$nrows == 2 ? ($r == 0 ? 1 : -1) : $lone}]
                lappend order $name
                set devs($name) [dict create band $band seg $s row $r form $form w $dw l $l \
                    x $cx nl $nl ng $ng nr $nr supply $net dummy $dummy dir $dir \
                    type [expr {$kind eq "n" ? "pmos" : "nmos"}]]
                set cx [expr {$cx + $right + $activ_gap}]
                incr k
            }
            incr r
        }
        set x [expr {$sx2 + $ring_gap}]
        set right_edge [expr {max($right_edge, $sx2)}]
        incr s
    }
    set nsegs($band) $s
}

# turned devices keep their supply terminal on the rail side
foreach name $order {
    set d $devs($name)
    if {[dict get $d form] ne "r" || [dict get $d dummy]} { continue }
    set sigside [expr {[dict get $d dir] > 0 ? "nl" : "nr"}]
    if {[dict get $d $sigside] eq [dict get $d supply]} {
        set a [dict get $d nl]
        dict set d nl [dict get $d nr]
        dict set d nr $a
        set devs($name) $d
    }
}

# terminals in x: a stub (net, x) into the row's channel, or a tie to the rail; a turned
# device has its source and drain vias 0.45 um (0.25 um when narrow) either side of its
# centre, the one on the signal side east
set stubs {}
foreach name $order {
    set d $devs($name)
    if {[dict get $d dummy]} { continue }
    set x [dict get $d x]
    set w [dict get $d w]
    set l [dict get $d l]
    set dir [dict get $d dir]
    set supply [dict get $d supply]
    set channel [dict get $d band][expr {[dict get $d row] + 1}]
    if {[dict get $d form] eq "n"} {
        set terms [list L [expr {$x - $l / 2.0 - 0.22}] R [expr {$x + $l / 2.0 + 0.22}] G $x]
    } else {
        lassign [gen [dict get $d type] $w $l 1] gcell gx gy py
        set a [expr {$w >= 1.5 ? 0.45 : 0.25}]
        set near [expr {$dir > 0 ? "L" : "R"}]
        set far [expr {$dir > 0 ? "R" : "L"}]
        dict set d xg [expr {$x + $py}]
        set terms [list $near [expr {$x + $a}] $far [expr {$x - $a}] \
            G [expr {$x + $py + ($w >= 1.5 ? 0.0 : 0.15)}]]
    }
    set tx [dict create]
    foreach {term xt} $terms {
        set net [dict get $d n[string tolower $term]]
        if {$net eq $supply && $term ne "G"} { continue }
        dict set tx $term $xt
        lappend stubs [list $channel $net $xt $name $term]
    }
    dict set d stubx $tx
    set devs($name) $d
}

# ring taps at the left end of their segment (the right end for the last of several)
foreach {key net} $taps {
    lassign [split $key /] band s
    lassign $segment($band/$s) snet sx1 sx2
    set tx [expr {$s == $nsegs($band) - 1 && $s > 0 ? $sx2 - 0.45 : $sx1 + 0.45}]
    lappend stubs [list ${band}1 $net $tx ring:$key T]
}

# long device columns: ring boxes 3 um wide, 3.5 um apart, the first 3.5 um from the bands;
# each device's gate centre 1.4 um right of its ring's left side
set pins {}
foreach {col name type l nd ng ns dend dch gch rch} $longs {
    set colx($col) [expr {$right_edge + $ring_gap + $col * (3.0 + $ring_gap)}]
    set xc [expr {$colx($col) + 1.4}]
    lassign [gen $type 0.3 $l 1] gcell gx gy py
    set longdev($name) [dict create col $col type $type l $l nd $nd ng $ng ns $ns dend $dend \
        x $xc xg [expr {$xc + $py}] rx1 $colx($col) rx2 [expr {$colx($col) + 3.0}]]
    lappend pins [list $dch $nd $xc drain $name]
    lappend pins [list $gch $ng [expr {$xc + $py}] gate $name]
    lappend pins [list $rch $ns $colx($col) ring $name]
}

# capacitors in a band segment: plates 3.2 um right of the ring, top plate pins 1.3 um left
# of the plate and 0.6 um further for each capacitor above fed from the same channel, bottom
# plate pins under the plate; no riser crosses the segment
set keepout {}
foreach key [array names capseg] {
    lassign $segment($key) net sx1 sx2
    lappend keepout [list [expr {$sx1 - 0.6}] [expr {$sx2 + 0.6}]]
    set pl [expr {$sx1 + 3.2}]
    array unset fed
    foreach {cap w tn tch bn bch} $capseg($key) {
        if {![info exists fed($tch)]} { set fed($tch) 0 }
        set xt [expr {$pl - 1.3 - 0.6 * $fed($tch)}]
        incr fed($tch)
        lappend pins [list $tch $tn $xt segtop $cap]
        if {$bch ne "strap"} { lappend pins [list $bch $bn [expr {$pl + 1.0}] segbot $cap] }
        set segcap($cap) [list $key $w $pl $xt [expr {$pl + 1.0}] $tch $tn $bch $bn]
    }
}

# capacitor row under the bands, each capacitor's pins on its track in the last channel
# (placed once the risers are known)
foreach {cap w topnet botnet} $caps {
    lappend pins [list D2 $topnet 0.0 captop $cap]
    lappend pins [list D2 $botnet 0.0 capbot $cap]
}
# the capacitor ring joins gnd in the last channel where no stub comes down
set mimtap_x 1.0
while {1} {
    set ok 1
    foreach s $stubs {
        if {[lindex $s 0] eq "D2" && abs([lindex $s 2] - $mimtap_x) < 0.6} { set ok 0 }
    }
    if {$ok} { break }
    set mimtap_x [expr {$mimtap_x + 0.1}]
}
lappend pins [list D2 gnd $mimtap_x mimtap M]

# channels in order from the top
set channels {B1 B2 A1 C1 C2 D1 D2}
set chindex [dict create]
set i 0
foreach ch $channels { dict set chindex $ch $i; incr i }

# the x points on each channel's track of a net
array set pts {}
foreach s $stubs {
    lassign $s ch net x
    lappend pts($ch/$net) $x
}
foreach p $pins {
    lassign $p ch net x kind
    if {$kind ne "captop" && $kind ne "capbot"} { lappend pts($ch/$net) $x }
}

# a shield track in every channel of a guarded net, as long as the guarded track
proc shield_points {} {
    global pts guards
    foreach key [array names pts] {
        lassign [split $key /] ch net
        if {![dict exists $guards $net]} { continue }
        set xs [lsort -real $pts($key)]
        lappend pts($ch/[dict get $guards $net]) [expr {[lindex $xs 0] - 0.3}] \
            [expr {[lindex $xs end] + 0.3}]
    }
}
shield_points

# risers: one Metal4 line for each net found in more than one channel, at the middle of its
# terminals or the nearest lane at least 1 um from any other riser over the same channels
puts "ref_na: choosing risers"
array set netch {}
foreach key [array names pts] {
    lassign [split $key /] ch net
    lappend netch($net) $ch
}
foreach p $pins {
    lassign $p ch net x kind
    if {($kind eq "captop" || $kind eq "capbot") && $ch ni $netch($net)} { lappend netch($net) $ch }
}
set multi {}
foreach net [lsort [array names netch]] {
    if {[llength $netch($net)] < 2} { continue }
    set idx [lsort -integer [lmap ch $netch($net) {dict get $chindex $ch}]]
    set xs {}
    foreach s $stubs {
        if {[lindex $s 1] eq $net} { lappend xs [lindex $s 2] }
    }
    set xs [lsort -real $xs]
    set pref [lindex $xs [expr {[llength $xs] / 2}]]
    lappend multi [list $net [lindex $idx 0] [lindex $idx end] $pref \
        [expr {[lindex $idx end] - [lindex $idx 0]}]]
}
set risers {}
set byname [dict create]
foreach m $multi { dict set byname [lindex $m 0] $m }
set queue {}
set starts {}
foreach sup [lsort -unique [dict values $guards]] {
    set group {}
    dict for {g gs} $guards {
        if {$gs eq $sup && [dict exists $byname $g]} { lappend group $g }
    }
    if {$group eq ""} { continue }
    lappend starts [lindex $group 0]
    lappend queue [lindex $group 0] $sup {*}[lrange $group 1 end]
}
foreach m [lsort -integer -decreasing -index 4 $multi] {
    if {[lindex $m 0] ni $queue} { lappend queue [lindex $m 0] }
}
set last ""
foreach net $queue {
    lassign [dict get $byname $net] net lo hi pref
    set mine [expr {$net in $guarded || $net in [dict values $guards]}]
    if {$mine && $net ni $starts} { set pref [expr {$last + 0.6}] }
    set found ""
    for {set k 0} {$k < 800 && $found eq ""} {incr k} {
        foreach sign {1 -1} {
            set cand [expr {$pref + $sign * $k * 0.05}]
            if {$cand < 0.5 || $cand > $right_edge - 0.5} { continue }
            set ok 1
            foreach zone $keepout {
                if {$cand > [lindex $zone 0] && $cand < [lindex $zone 1]} { set ok 0 }
            }
            foreach r $risers {
                lassign $r rnet rx rlo rhi
                set pair [expr {([dict exists $guards $net] && [dict get $guards $net] eq $rnet) || \
                    ([dict exists $guards $rnet] && [dict get $guards $rnet] eq $net)}]
                set room [expr {$pair ? 0.6 : ($rnet in $guarded || $net in $guarded ? 1.6 : 1.0)}]
                if {$lo <= $rhi && $rlo <= $hi && abs($rx - $cand) < $room - 1e-6} { set ok 0; break }
            }
            if {$ok} { set found $cand; break }
        }
    }
    if {$mine} { set last $found }
    if {$found eq ""} { error "no room for the riser of $net" }
    lappend risers [list $net $found $lo $hi]
    foreach ch $netch($net) { lappend pts($ch/$net) $found }
}

# capacitor plates 3.5 um apart from x 2.8, moved right until their pins (top plate 1.3 um
# left of the plate, bottom plate under it) keep 0.6 um from the risers that come down into
# the last channel
proc clear_of_risers {x} {
    global risers chindex
    foreach r $risers {
        lassign $r rnet rx rlo rhi
        if {$rhi == [dict get $chindex D2] && abs($rx - $x) < 0.6} { return 0 }
    }
    return 1
}
set cx 2.8
foreach {cap w topnet botnet} $caps {
    set plate [expr {$w + 1.2}]
    while {1} {
        set xt [expr {$cx - 1.3}]
        set xb ""
        for {set xo [expr {$cx + 0.6}]} {$xo < $cx + $plate - 0.6} {set xo [expr {$xo + 0.1}]} {
            if {[clear_of_risers $xo]} { set xb $xo; break }
        }
        if {$xb ne "" && [clear_of_risers $xt]} { break }
        set cx [expr {$cx + 0.1}]
    }
    set capx($cap) $cx
    set pinx($cap/captop) $xt
    set pinx($cap/capbot) $xb
    set cx [expr {$cx + $plate + 3.5}]
}
set cap_right [expr {$cx - 3.5 + 1.4}]
set moved {}
foreach p $pins {
    lassign $p ch net x kind name
    if {[info exists pinx($name/$kind)]} {
        set x $pinx($name/$kind)
        lappend pts($ch/$net) $x
    }
    lappend moved [list $ch $net $x $kind $name]
}
set pins $moved

shield_points

# pack each channel's tracks: guarded nets first, each beside the shield with an empty slot
# beyond, then one interval a net, first fit from the left
puts "ref_na: packing tracks"
foreach ch $channels { set slots($ch) {} }
array set slotof {}
foreach ch $channels {
    foreach sup [lsort -unique [dict values $guards]] {
        set here {}
        dict for {g gs} $guards {
            if {$gs eq $sup && [info exists pts($ch/$g)]} { lappend here $g }
        }
        if {$here eq ""} { continue }
        foreach net [concat [lindex $here 0] $sup [lrange $here 1 end]] {
            set xs [lsort -real $pts($ch/$net)]
            set xa [expr {[lindex $xs 0] - 0.145}]
            set xb [expr {max([lindex $xs end] + 0.145, $xa + 0.75)}]
            set slotof($ch/$net) [list [llength $slots($ch)] $xa $xb]
            lappend slots($ch) 1e9
        }
        lappend slots($ch) 1e9
    }
}
set ivals {}
foreach key [array names pts] {
    lassign [split $key /] ch net
    set xs [lsort -real $pts($key)]
    set xa [expr {[lindex $xs 0] - 0.145}]
    set xb [expr {max([lindex $xs end] + 0.145, $xa + 0.75)}]
    lappend ivals [list $ch $net $xa $xb]
}
foreach iv [lsort -real -index 2 $ivals] {
    lassign $iv ch net xa xb
    if {[info exists slotof($ch/$net)]} { continue }
    set k 0
    set placed 0
    foreach end $slots($ch) {
        if {$end + 0.4 <= $xa} {
            lset slots($ch) $k $xb
            set placed 1
            break
        }
        incr k
    }
    if {!$placed} { lappend slots($ch) $xb }
    set slotof($ch/$net) [list $k $xa $xb]
}
foreach ch $channels {
    puts "ref_na: channel $ch, [llength $slots($ch)] tracks"
}

# plan in y from the top: ring sides, rows, straps and channels
puts "ref_na: planning rows and channels"
set floor 0.0
set prev_ring ""
set chy [dict create]
foreach {band spec} $bands {
    lassign $spec kind lone segments
    set nrows $bandrows($band)
    for {set r 0} {$r < $nrows} {incr r} {
        set sig($r) 0.0
        set rl($r) 0.0
    }
    foreach name $order {
        set d $devs($name)
        if {[dict get $d band] ne $band} { continue }
        set r [dict get $d row]
        lassign [extent [dict get $d form] [dict get $d w] [dict get $d l] [dict get $d dummy]] \
            es er
        set sig($r) [expr {max($sig($r), $es)}]
        set rl($r) [expr {max($rl($r), $er)}]
    }
    set up [expr {$nrows == 2 || $lone > 0}]
    set nup [expr {$up ? [llength $slots(${band}1)] : 0}]
    set top [expr {$floor - 0.6 - $pitch * $nup}]
    if {$prev_ring ne ""} { set top [expr {min($top, $prev_ring - $ring_gap)}] }
    if {$up} {
        set y1 [expr {$top - $m_sig - $sig(0)}]
        dict set chy ${band}1 [list $top 1]
    } else {
        set y1 [expr {$top - $m_rail - $rl(0)}]
    }
    set rowy($band/0) $y1
    if {$nrows == 2} {
        set strap [expr {$y1 - $rl(0) - $m_rail}]
        set y2 [expr {$strap - $m_rail - $rl(1)}]
        set bottom [expr {$y2 - $sig(1) - $m_sig}]
        set rowy($band/1) $y2
        set rail($band/0) $strap
        set rail($band/1) $strap
        set bstrap($band) $strap
        dict set chy ${band}2 [list $bottom -1]
        set nd [llength $slots(${band}2)]
    } elseif {$up} {
        set bottom [expr {$y1 - $rl(0) - $m_rail}]
        set rail($band/0) $bottom
        set nd 0
    } else {
        set bottom [expr {$y1 - $sig(0) - $m_sig}]
        set rail($band/0) $top
        dict set chy ${band}1 [list $bottom -1]
        set nd [llength $slots(${band}1)]
    }
    set ring($band) [list $top $bottom]
    set floor [expr {$bottom - $pitch * $nd}]
    set prev_ring $bottom
}
set ceiling [expr {[lindex [dict get $chy B1] 0] + $pitch * [llength $slots(B1)]}]

# y of a track
proc tracky {ch net} {
    global chy slotof pitch
    lassign [dict get $chy $ch] base dir
    return [expr {$base + $dir * $pitch * ([lindex $slotof($ch/$net) 0] + 1)}]
}

# y span of a stub, from its row or ring side to its track
proc stub_span {s} {
    global devs rowy ring chy
    lassign $s ch net x name
    set yt [tracky $ch $net]
    if {[string match ring:* $name]} {
        set band [lindex [split [string range $name 5 end] /] 0]
        set y [lindex $ring($band) [expr {[lindex [dict get $chy $ch] 1] > 0 ? 0 : 1}]]
    } else {
        set d $devs($name)
        set y $rowy([dict get $d band]/[dict get $d row])
    }
    return [list [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}

# stop where Metal2 stubs of two nets come closer than the rule
puts "ref_na: checking stubs"
foreach a $stubs {
    lassign $a cha neta xa
    lassign [stub_span $a] loa hia
    foreach b $stubs {
        lassign $b chb netb xb
        if {$cha ne $chb || $neta eq $netb || abs($xa - $xb) >= 0.41} { continue }
        lassign [stub_span $b] lob hib
        if {$loa < $hib + 0.5 && $lob < $hia + 0.5} {
            error "Metal2 stubs of $neta ([lindex $a 3]) and $netb ([lindex $b 3]) collide at x $xa"
        }
    }
}

# draw a generated device by its gate centre
proc place_gen {name} {
    global devs
    set d $devs($name)
    set x [dict get $d x]
    set y [dict get $d y]
    if {[dict get $d form] eq "r"} {
        lassign [gen [dict get $d type] [dict get $d w] [dict get $d l] 1] gcell gx gy py
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        getcell $gcell 90 child $gx $gy
        dict set devs($name) xg [expr {$x + $py}]
    } else {
        set dir [dict get $d dir]
        set gup [expr {[dict get $d dummy] ? $dir < 0 : $dir > 0}]
        lassign [gen [dict get $d type] [dict get $d w] [dict get $d l] $gup] gcell gx gy py
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        getcell $gcell child $gx $gy
        dict set devs($name) yg [expr {$y + $py}]
    }
}

# via1 and its local Metal1 at a terminal; returns the y where the stub starts
proc terminal {name term} {
    global devs
    set d $devs($name)
    set x [dict get $d stubx $term]
    set y [dict get $d y]
    set dir [dict get $d dir]
    set l [dict get $d l]
    if {[dict get $d form] eq "n"} {
        if {$term eq "G"} {
            set yg [dict get $d yg]
            set half [expr {max(0.145, $l / 2.0 - 0.02)}]
            via1 $x $yg h
            rect m1 [expr {$x - $half}] [expr {$yg - 0.105}] [expr {$x + $half}] [expr {$yg + 0.105}]
            rect m1 [expr {$x - $half}] $yg [expr {$x + $half}] [expr {$yg + 0.205 * $dir}]
            return $yg
        }
        set yv [expr {$y - 0.04 * $dir}]
        via1 $x $yv v
        rect m1 [expr {$x - 0.105}] [expr {$yv + 0.145 * $dir}] [expr {$x + 0.105}] \
            [expr {$yv - 0.405 * $dir}]
        return $yv
    }
    if {$term eq "G"} {
        set yv [expr {$y + $dir * ($l / 2.0 - 0.3)}]
        via1 $x $yv v
        rect m1 [expr {[dict get $d xg] - 0.08}] [expr {$yv - 0.145}] [expr {$x + 0.105}] \
            [expr {$yv + 0.145}]
        return $yv
    }
    set yv [expr {$y + ($term eq "L" ? 1 : -1) * ($l / 2.0 + 0.17)}]
    via1 $x $yv v
    return $yv
}

# Metal1 from a terminal's diffusion to its rail
proc tie {name term yr} {
    global devs
    set d $devs($name)
    set x [dict get $d x]
    set y [dict get $d y]
    set w [dict get $d w]
    set l [dict get $d l]
    if {[dict get $d form] eq "n"} {
        set xs [expr {$x + ($term eq "L" ? -1 : 1) * ($l / 2.0 + 0.19)}]
        rect m1 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] $yr
    } else {
        set ys [expr {$y + ($term eq "L" ? 1 : -1) * ($l / 2.0 + 0.17)}]
        rect m1 [expr {$x - $w / 2.0 + 0.07}] $ys [expr {$x + $w / 2.0 - 0.07}] $yr
    }
}

# a dummy: gate, source and drain under one Metal1 block joined to the rail
proc dummy_tie {name yr} {
    global devs
    set d $devs($name)
    set x [dict get $d x]
    set y [dict get $d y]
    set w [dict get $d w]
    set l [dict get $d l]
    if {[dict get $d form] eq "r"} {
        rect m1 [expr {$x - $w / 2.0 + 0.07}] [expr {$y - $l / 2.0 - 0.3}] \
            [expr {[dict get $d xg] + 0.08}] [expr {$y + $l / 2.0 + 0.3}]
        rect m1 [expr {$x - $w / 2.0 + 0.07}] $y [expr {$x + $w / 2.0 - 0.07}] $yr
    } else {
        rect m1 [expr {$x - $l / 2.0 - 0.32}] $y [expr {$x + $l / 2.0 + 0.32}] $yr
    }
}

# via1 to via3 stacked on a point, Metal2 and Metal3 pads large enough for their area
proc stack {x y} {
    via1 $x $y v
    vline m2 $x $y $y
    square via2 $x $y 0.1
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
    via3 $x $y
}

# devices in the bands
puts "ref_na: drawing devices"
foreach name $order {
    dict set devs($name) y $rowy([dict get $devs($name) band]/[dict get $devs($name) row])
    place_gen $name
}

# terminals: the supply on Metal1 to the rail, the rest by via1 toward the channel
set started [dict create]
foreach name $order {
    set d $devs($name)
    set yr $rail([dict get $d band]/[dict get $d row])
    if {[dict get $d dummy]} {
        dummy_tie $name $yr
        continue
    }
    foreach term {L G R} {
        set net [dict get $d n[string tolower $term]]
        if {[dict exists $d stubx $term]} {
            dict set started $name/$term [terminal $name $term]
        } elseif {$term ne "G"} {
            if {$net ne [dict get $d supply]} { error "$name $term: $net is no supply" }
            tie $name $term $yr
        }
    }
}

# stubs: Metal2 from each terminal to its track, a via2 there; a stub that lands next to one
# of its own net shares that via through a Metal2 jog
puts "ref_na: drawing stubs, risers and tracks"
array set used {}
foreach s $stubs {
    lassign $s ch net x name term
    set yt [tracky $ch $net]
    if {[string match ring:* $name]} {
        set band [lindex [split [string range $name 5 end] /] 0]
        set y [lindex $ring($band) [expr {[lindex [dict get $chy $ch] 1] > 0 ? 0 : 1}]]
        via1 $x $y v
    } else {
        set y [dict get $started $name/$term]
    }
    vline m2 $x $y $yt
    set near {}
    if {[info exists used($ch/$net)]} {
        foreach xo $used($ch/$net) {
            if {abs($xo - $x) < 0.45} { set near $xo }
        }
    }
    if {$near eq ""} {
        via2 $x $yt
        lappend used($ch/$net) $x
    } else {
        rect m2 [expr {min($x, $near) - 0.1}] [expr {$yt - 0.145}] [expr {max($x, $near) + 0.1}] \
            [expr {$yt + 0.145}]
    }
}

# risers
foreach r $risers {
    lassign $r net x
    set ys {}
    foreach ch $netch($net) {
        set yt [tracky $ch $net]
        via3 $x $yt
        lappend ys $yt
    }
    vline m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# tracks, each net labelled on its first
foreach key [lsort [array names slotof]] {
    lassign [split $key /] ch net
    lassign $slotof($key) k xa xb
    set yt [tracky $ch $net]
    rect m3 $xa [expr {$yt - 0.1}] $xb [expr {$yt + 0.1}]
    if {![info exists ports($net)]} {
        set ports($net) [list $xa [expr {$yt - 0.1}] [expr {$xa + 0.04}] [expr {$yt + 0.1}] m3]
    }
}

# wells, ties and guard rings of the bands
puts "ref_na: wells and rings"
foreach {band spec} $bands {
    lassign $ring($band) top bottom
    for {set s 0} {$s < $nsegs($band)} {incr s} {
        lassign $segment($band/$s) net sx1 sx2 kind
        ring $kind $sx1 $bottom $sx2 $top
        if {[info exists bstrap($band)]} { strap $kind $sx1 $sx2 $bstrap($band) }
        if {![info exists ports($net)]} {
            set ports($net) [list $sx1 $top $sx1 $top m1]
        }
    }
}

# capacitors of the band segments: the first at the top of its ring, one on the strap
# centred there with its bottom plate stacked down onto the strap, the last at the bottom
proc mim {cap w x cy} {
    set ccell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w nx 1 ny 1 doports 0]
    set xc [expr {$x + ($w + 1.2) / 2.0}]
    box values [snap $xc] [snap $cy] [snap $xc] [snap $cy]
    getcell $ccell child 0 0
}

proc plate_pin {x yt cy top xplate} {
    via3 $x $yt
    vline m4 $x $yt $cy
    rect m4 [expr {$x - 0.25}] [expr {$cy - 0.25}] [expr {$x + 0.25}] [expr {$cy + 0.25}]
    square via4 $x $cy 0.1
    if {$top} {
        rect m5 [expr {$x - 0.4}] [expr {$cy - 0.9}] [expr {$x + 0.4}] [expr {$cy + 0.9}]
        square via5 $x $cy 0.31
        rect m6 [expr {$x - 0.82}] [expr {$cy - 0.82}] $xplate [expr {$cy + 0.82}]
    }
}

foreach cap [lsort [array names segcap]] {
    lassign $segcap($cap) key w pl xt xb tch tn bch bn
    set band [lindex [split $key /] 0]
    lassign $ring($band) top bottom
    set plate [expr {$w + 1.2}]
    set list $capseg($key)
    if {$bch eq "strap"} {
        set cy $bstrap($band)
    } elseif {$cap eq [lindex $list 0]} {
        set cy [expr {$top - 1.4 - $plate / 2.0}]
    } else {
        set cy [expr {$bottom + 1.4 + $plate / 2.0}]
    }
    mim $cap $w $pl $cy
    plate_pin $xt [tracky $tch $tn] $cy 1 [expr {$pl + min(2.8, $plate - 0.8)}]
    if {$bch eq "strap"} {
        stack $xb $cy
        rect m4 [expr {$xb - 0.25}] [expr {$cy - 0.25}] [expr {$xb + 0.25}] [expr {$cy + 0.25}]
        square via4 $xb $cy 0.1
    } else {
        plate_pin $xb [tracky $bch $bn] $cy 0 0
    }
}

# long devices: each in its ring, the source tied to the ring at its inner end, the drain
# through a via stack and Metal4 to its track, the gate and the ring by via1 and via2 onto
# tracks that cross them
puts "ref_na: long devices"
set col_top [expr {$ceiling + 1.8}]
foreach {col name type l nd ng ns dend dch gch rch} $longs {
    if {![info exists coly($col)]} { set coly($col) $col_top }
    set d $longdev($name)
    set rtop $coly($col)
    set rbottom [expr {$rtop - $l - 2.0 * (0.34 + 0.85)}]
    set coly($col) [expr {$rbottom - $ring_gap}]
    set y [expr {($rtop + $rbottom) / 2.0}]
    set x [dict get $d x]
    lassign [gen $type 0.3 $l 1] gcell gx gy
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $gcell 90 child $gx $gy
    set kind [expr {$type eq "pmos" ? "n" : "p"}]
    ring $kind [dict get $d rx1] $rbottom [dict get $d rx2] $rtop
    set sgn [expr {$dend eq "top" ? 1 : -1}]
    set ydrain [expr {$y + $sgn * ($l / 2.0 + 0.17)}]
    set ysource [expr {$y - $sgn * ($l / 2.0 + 0.17)}]
    rect m1 [expr {$x - 0.08}] $ysource [expr {$x + 0.08}] [expr {$sgn > 0 ? $rbottom : $rtop}]
    rect m1 [expr {$x - 0.105}] [expr {$ydrain - 0.1}] [expr {$x + 0.105}] [expr {$ydrain + 0.45 * $sgn}]
    stack $x $ydrain
    set yt [tracky $dch $nd]
    vline m4 $x $ydrain $yt
    via3 $x $yt
    set yt [tracky $gch $ng]
    if {$yt < $y - $l / 2.0 + 0.3 || $yt > $y + $l / 2.0 - 0.3} {
        error "$name: the gate track in $gch misses the gate"
    }
    set xg [dict get $d xg]
    via1 $xg $yt v
    vline m2 $xg $yt $yt
    via2 $xg $yt
    set yt [tracky $rch $ns]
    if {$yt < $rbottom + 0.3 || $yt > $rtop - 0.3} { error "$name: the ring track misses the ring" }
    via1 [dict get $d rx1] $yt v
    vline m2 [dict get $d rx1] $yt $yt
    via2 [dict get $d rx1] $yt
}

# capacitors: plates hung 2.4 um under the last channel, each pin by Metal4 from its track;
# the bottom plate by via4, the top plate through a Metal5 pad, TopVia1 and TopMetal1
puts "ref_na: capacitors"
set cap_top [expr {$floor - 1.0}]
set cap_bottom $cap_top
foreach {cap w topnet botnet} $caps {
    set plate [expr {$w + 1.2}]
    set xc $capx($cap)
    set cy [expr {$cap_top - 1.4 - $plate / 2.0}]
    set cap_bottom [expr {min($cap_bottom, $cy - $plate / 2.0 - 1.4)}]
    set ccell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w nx 1 ny 1 doports 0]
    box values [snap [expr {$xc + $plate / 2.0}]] [snap $cy] [snap [expr {$xc + $plate / 2.0}]] [snap $cy]
    getcell $ccell child 0 0
    foreach p $pins {
        lassign $p ch net x kind pname
        if {$pname ne $cap} { continue }
        set yt [tracky $ch $net]
        via3 $x $yt
        vline m4 $x $yt $cy
        rect m4 [expr {$x - 0.25}] [expr {$cy - 0.25}] [expr {$x + 0.25}] [expr {$cy + 0.25}]
        square via4 $x $cy 0.1
        if {$kind eq "captop"} {
            rect m5 [expr {$x - 0.4}] [expr {$cy - 0.9}] [expr {$x + 0.4}] [expr {$cy + 0.9}]
            square via5 $x $cy 0.31
            set reach [expr {min($xc + 0.8 + 2.0, $xc + $plate - 0.8)}]
            rect m6 [expr {$x - 0.82}] [expr {$cy - 0.82}] $reach [expr {$cy + 0.82}]
        }
    }
}
ring p 0.0 $cap_bottom $cap_right $cap_top
set yt [tracky D2 gnd]
via1 $mimtap_x $cap_top v
vline m2 $mimtap_x $cap_top $yt
via2 $mimtap_x $yt

# flatten, then label the ports in the order of the subcircuit and every other net
puts "ref_na: flattening and labelling"
flatten $cell
load $cell
set index 0
set portlist {vmax voutc gnd pd burst rearm bias_ok ib_co ib_ld ib_mpp ib_hold ib_ra}
foreach port $portlist {
    incr index
    lassign $ports($port) x1 y1 x2 y2 layer
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $port c $layer
    select area label
    port make $index
    select clear
}
foreach net [lsort [array names ports]] {
    if {$net in $portlist} { continue }
    lassign $ports($net) x1 y1 x2 y2 layer
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
}

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "ref_na: %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
gds write $out/$cell.gds
puts "ref_na: wrote $out/$cell.gds"
quit -noprompt
