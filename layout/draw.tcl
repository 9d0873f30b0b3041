# draw.tcl: geometry helpers that the layout scripts share, in um on the kit's 5 nm grid
# (sourced by hcmp_n.tcl, hcmp_p.tcl and ref_na.tcl; riser reads the caller's tracks and used)

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with its Metal1 endcap along dir (v or h); the Metal2 stub carries the other
proc via1 {x y dir} {
    square via1 $x $y 0.1
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
}

proc via2 {x y} {
    square via2 $x $y 0.1
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    square via3 $x $y 0.1
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# vertical Metal2 or Metal4 line of 0.2 um, long enough for the minimum area
proc vline {layer x ya yb} {
    set lo [expr {min($ya, $yb) - 0.145}]
    set hi [expr {max($ya, $yb) + 0.145}]
    if {$hi - $lo < 0.8} { set hi [expr {$lo + 0.8}] }
    rect $layer [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
}

# Metal4 riser joining one net's tracks in two channels
proc riser {net x ch1 ch2} {
    global tracks used
    set y1 [dict get $tracks $ch1 $net]
    set y2 [dict get $tracks $ch2 $net]
    via3 $x $y1
    via3 $x $y2
    vline m4 $x $y1 $y2
    lappend used($ch1/$net) $x
    lappend used($ch2/$net) $x
}

# guard ring on a centre-line box, its diffusion widened to keep the thick-oxide marker wide
proc ring {kind x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    if {$kind eq "n"} {
        sg13g2::hvnwell_draw
        rect nwell [expr {$x1 - 0.85}] [expr {$y1 - 0.85}] [expr {$x2 + 0.85}] [expr {$y2 + 0.85}]
        set diff hvnsd
    } else {
        sg13g2::hvsubconn_guard_draw
        set diff hvpsd
    }
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect $diff [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    }
}

# tap strap across a ring, joined to its sides
proc strap {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "hvnsd" : "hvpsd"}]
    set cont [expr {$kind eq "n" ? "hvnsc" : "hvpsc"}]
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
