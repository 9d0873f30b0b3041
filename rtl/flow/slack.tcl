# ctl: slack of the routed netlist at the slow and fast corners
set results $::env(CTL_FLOW_RESULTS)

# corners, netlist and constraints
define_corners slow fast
read_liberty -corner slow $::env(CTL_FLOW_SLOW_LIB)
read_liberty -corner fast $::env(CTL_FLOW_FAST_LIB)
read_verilog $results/6_final.v
link_design ctl
read_sdc $::env(CTL_FLOW_SDC)

# Move each cut input onto a net of its own, and put a gate of the same kind on the old net in its
# place. The timer breaks loops by itself, ignoring disabled arcs, and gives the arcs it breaks no
# delay; with the cuts in the netlist it finds no loop, and every net keeps its load.
set index 0
foreach cut $::ctl_cuts {
  lassign $cut cell pin
  set net [get_full_name [get_nets -of_objects [get_pins $cell/$pin]]]
  disconnect_pin $net $cell/$pin
  make_net ctl_cut_$index
  connect_pin ctl_cut_$index $cell/$pin
  make_instance ctl_load_$index [get_property [get_cells $cell] ref_name]
  connect_pin $net ctl_load_$index/$pin
  incr index
}
puts "cuts taken into the netlist: $index"

# Read the extracted parasitics. The cut pins have left their nets, so each of their nodes gets a
# warning and is dropped: a stub of wire.
suppress_msg 1651
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# loops left, and endpoints without a budget
puts "== setup"
check_setup -loops -unconstrained_endpoints -verbose
puts "== setup done"

# worst path of each corner and check
foreach corner {slow fast} {
  foreach check {max min} {
    puts "== $corner $check"
    report_checks -path_delay $check -scenes $corner -digits 4 -fields {slew cap fanout}
  }
}
