# decode: routed load of every output against its driver's max_capacitance

proc setting {name default} {
  if {[info exists ::env($name)]} {
    return $::env($name)
  }
  return $default
}

set build [setting BUILD build]
set liberty [setting LIBERTY $build/lib/wolmark_slow_3p00V_125C.lib]
set rules [setting RCX_RULES [setting PDK_ROOT /opt/pdk]/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules]
set report $build/block/decode.loads.rpt

read_db $build/block/decode.odb
read_liberty $liberty

# wire capacitance from the routed shapes, with the kit's extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $build/block/decode.spef
read_spef $build/block/decode.spef

# every net with its loads, then OpenSTA's worst output; tests/test_decode_block.py judges them
set out [open $report w]
puts $out "# Written by block/decode/loads.tcl: routed loads of decode, for max_capacitance in [file tail $liberty]"
close $out
set names {}
foreach net [get_nets *] {
  if {[get_full_name $net] ni {VDD VSS}} {
    lappend names [get_full_name $net]
  }
}
foreach name [lsort $names] {
  report_net -digits 4 $name >> $report
}
report_check_types -max_capacitance -verbose -digits 4 >> $report
puts "decode loads: [llength $names] nets in $report"
