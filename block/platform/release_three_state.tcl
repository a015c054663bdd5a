foreach master $::env(THREE_STATE_CELLS) {
  foreach inst [get_cells -quiet -filter "ref_name == $master" *] {
    unset_dont_touch $inst
  }
}
