# ctl: delay budgets and loop cuts
current_design ctl

# Find nets and pins by their place in the latch structure, because the gates between the latches
# are named by synthesis.
proc ctl_net {pin} {
  return [get_full_name [get_nets -of_objects [get_pins $pin]]]
}

proc ctl_driver {net} {
  foreach pin [get_pins -of_objects [get_nets $net]] {
    if {[get_property $pin direction] == "output"} {
      return $pin
    }
  }
  return ""
}

proc ctl_driver_of_cell {cell} {
  foreach pin [get_pins -of_objects $cell] {
    if {[get_property $pin direction] == "output"} {
      return $pin
    }
  }
  error "ctl.sdc: [get_full_name $cell] has no output"
}

proc ctl_is_port {net} {
  return [expr {[llength [get_ports -quiet $net]] > 0}]
}

# state nets of a latch, or both nodes of the mutex
proc ctl_state_of {latch} {
  if {$latch == "u_mutex"} {
    return [list [ctl_net u_mutex.u_a/Y] [ctl_net u_mutex.u_b/Y]]
  }
  return [list [ctl_net $latch.u_q/Y]]
}

# every state net, and every latch input (set, reset, request)
set ::ctl_state [ctl_state_of u_mutex]
set ::ctl_terms [list [ctl_net u_mutex.u_a/A] [ctl_net u_mutex.u_b/A]]
foreach cell [get_cells u_*.u_q] {
  set latch [string range [get_full_name $cell] 0 end-4]
  lappend ::ctl_state [ctl_net $latch.u_q/Y]
  lappend ::ctl_terms [ctl_net $latch.u_q/A] [ctl_net $latch.u_qn/A]
}

# state nets and ports that a net is computed from
proc ctl_cone {net} {
  if {[lsearch -exact $::ctl_state $net] >= 0 || [ctl_is_port $net]} {
    return [list $net]
  }
  set driver [ctl_driver $net]
  if {$driver == ""} {
    return [list $net]
  }
  set cone {}
  foreach pin [get_pins -of_objects [get_cells -of_objects $driver]] {
    if {[get_property $pin direction] == "input"} {
      foreach source [ctl_cone [get_full_name [get_nets -of_objects $pin]]] {
        if {[lsearch -exact $cone $source] < 0} {
          lappend cone $source
        }
      }
    }
  }
  return $cone
}

# latch inputs, latch cells and ports that a net reaches
proc ctl_reach {net} {
  if {[lsearch -exact $::ctl_terms $net] >= 0 || [ctl_is_port $net]} {
    return [list $net]
  }
  set reach {}
  foreach pin [get_pins -of_objects [get_nets $net]] {
    if {[get_property $pin direction] != "input"} {
      continue
    }
    set cell [get_cells -of_objects $pin]
    if {[string match "u_*.u_*" [get_full_name $cell]]} {
      lappend reach [get_full_name $cell]
    } else {
      set driver [ctl_driver_of_cell $cell]
      set reach [concat $reach [ctl_reach [get_full_name [get_nets -of_objects $driver]]]]
    }
  }
  return $reach
}

# Disable one arc and note it, so that a timing script can take the cut into the netlist.
set ::ctl_cuts {}
proc ctl_disable {cell pin} {
  set cell [get_cells $cell]
  set output [ctl_driver_of_cell $cell]
  set_disable_timing -from $pin -to [get_property $output lib_pin_name] $cell
  lappend ::ctl_cuts [list [get_full_name $cell] $pin]
}

proc ctl_subset {items set} {
  foreach item $items {
    if {[lsearch -exact $set $item] < 0} {
      return 0
    }
  }
  return 1
}

# Disable the arcs by which the states of latches reach the latch input at pin. A gate whose
# output reaches only that input and those at shared is searched further back, so an event that
# shares a gate with an enable keeps its arc; pd and bias_ok lose theirs where they share one.
proc ctl_cut {pin latches {shared {}}} {
  set enables {}
  foreach latch $latches {
    set enables [concat $enables [ctl_state_of $latch]]
  }
  set allowed [concat $enables pd bias_ok]
  set private [list [ctl_net $pin]]
  foreach other $shared {
    lappend private [ctl_net $other]
  }
  set count 0
  set pending [list [ctl_net $pin]]
  while {[llength $pending] > 0} {
    set net [lindex $pending 0]
    set pending [lrange $pending 1 end]
    set driver [ctl_driver $net]
    set cell [get_cells -of_objects $driver]
    foreach input [get_pins -of_objects $cell] {
      if {[get_property $input direction] != "input"} {
        continue
      }
      set source [get_full_name [get_nets -of_objects $input]]
      set cone [ctl_cone $source]
      set hit 0
      foreach state $enables {
        if {[lsearch -exact $cone $state] >= 0} {
          set hit 1
        }
      }
      if {!$hit} {
        continue
      }
      if {[ctl_subset $cone $allowed]} {
        ctl_disable [get_full_name $cell] [get_property $input lib_pin_name]
        incr count
      } elseif {[lsearch -exact $::ctl_state $source] < 0 && ![ctl_is_port $source]
                && [ctl_subset [ctl_reach $source] $private]} {
        lappend pending $source
      }
    }
  }
  if {$count == 0} {
    error "ctl.sdc: no arc from $latches into $pin"
  }
}

# Cut each SR latch between q and its qn gate, and the mutex between its two NANDs: set reaches q
# through qn, reset directly.
foreach cell [get_cells u_*.u_qn] {
  ctl_disable [get_full_name $cell] B
}
ctl_disable u_mutex.u_b B

# Cut where a latch's state only enables another latch's set (u_qn/A) or reset (u_q/A), or a
# request. The events (ports, and states that change because of one) keep their arcs, and no loop
# between latches remains.
# energize enables the end of tES; es_done or cld low sets drain
ctl_cut u_drain.u_qn/A u_energize
# an idle harvest enables a packet and its request; cmpp is the event
ctl_cut u_energize.u_qn/A {u_energize u_drain u_rearm} u_mutex.u_a/A
# the grant enables energize's set, which cmpp also reaches directly
ctl_cut u_energize.u_qn/A u_mutex
# drain enables the re-arm; zc sets it, ra_done ends it
ctl_cut u_rearm.u_qn/A u_drain
ctl_cut u_rearm.u_q/A u_drain
# a buck energize enables its drain; eb_done sets it
ctl_cut u_b_drain.u_qn/A u_b_energize
# zc_armed enables the drain's end; zc ends it
ctl_cut u_b_drain.u_q/A u_zc_armed
# no buck packet in flight enables the end of assist; hold_done ends it
ctl_cut u_assist.u_q/A {u_b_energize u_b_drain}
# a pending turn-on of MI holds its enable, and through it its own set, until its gate is
# sensed on: the state only holds, so its arcs into the enable's gates are cut, and the enable's
# events (assist, the senses, pd, bias_ok) keep theirs
foreach latch {u_mi_pending} {
  foreach pin [get_pins -of_objects [get_nets [ctl_net $latch.u_q/Y]]] {
    if {[get_property $pin direction] != "input"} {
      continue
    }
    set cell [get_full_name [get_cells -of_objects $pin]]
    if {$cell != "$latch.u_qn"} {
      ctl_disable $cell [get_property $pin lib_pin_name]
    }
  }
}
# assist holds its own request and masks the harvest's
ctl_cut u_mutex.u_b/A u_assist
ctl_cut u_mutex.u_a/A u_assist

# 5 % on every cell and wire delay
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive every input from one inverter, as the down-shifters, zcd and delay cells do. Load every
# output with a drv up-shifter input and its wire: 2.6 um of lv gate and a 4/0.45 hv pull-down,
# about 15 fF.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.015 [all_outputs]

# zcd's edge to the next buck energize within 50 ns, less drv's turnaround of up to 8.0 ns (blk_drv,
# ss_cold, VOUTC 0.8 V)
set_max_delay 40 -from [get_ports zc] -to [all_outputs]

# CP_LD's input crossing to the logic's decision within 0.5 us in a burst, less CP_LD's own delay of
# up to 492 ns (blk_hcmp_n, rising, ff_hot, extracted)
set_max_delay 8 -from [get_ports cld] -to [all_outputs]

# The other inputs end an energize (es_done, eb_done) or change the mode, and get zc's budget.
set_max_delay 40 -from [get_ports {pd bias_ok co cmpp es_done ra_done eb_done hold_done mi_on moi_on}] \
  -to [all_outputs]

# No minimum delays: the latches hold their state by feedback, not at a clock edge, so no path has a
# hold requirement.
