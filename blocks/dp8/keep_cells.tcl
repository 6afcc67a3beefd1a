# Connect the supplies first, because global_connect skips dont-touch
# instances (ODB-0383) and the power grid step would leave ours unconnected
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Keep our row cells from resizing and removal
# Their nets are kept too, because the resizer stops with RSZ-3006 when a
# fanout repair would buffer a pin of a dont-touch instance.
foreach cell $::env(ROW_CELLS) {
  set instances [get_cells -quiet -hierarchical -filter "ref_name == $cell"]
  if { [llength $instances] == 0 } {
    error "the netlist has no instance of $cell"
  }
  set_dont_touch $instances
  foreach instance $instances {
    set_dont_touch [get_nets -of_objects [get_pins -of_objects $instance -filter "direction != inout"]]
  }
}
