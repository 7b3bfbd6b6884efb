#---------------------------------------------------------------------------
# arrival.tcl  latest output arrival after the final report
#---------------------------------------------------------------------------
set latest 0.0
foreach path [find_timing_paths -to [all_outputs] -path_delay max -group_path_count 100 -endpoint_path_count 1] {
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  if {$arrival > $latest} {
    set latest $arrival
  }
}
puts "latest output arrival [format %.4g $latest]"
