# eliminate_dead_logic keeps one driver of a net and removes the other three-state drivers of a
# bus with their fan-in. Every instance of a three-state cell is marked dont_touch while it runs,
# and release_three_state.tcl clears the mark before global_connect, which skips such instances.
foreach master $::env(THREE_STATE_CELLS) {
  foreach inst [get_cells -quiet -filter "ref_name == $master" *] {
    set_dont_touch $inst
  }
}
