# Kit cells that the RTL instantiates by name keep exactly their master and
# pins. Synthesised cells are named _N_ and flops carry a $ in their name.
# The wordline gates are the exception. row_select can change before
# clk_gated_n has fallen at the fast corner, and the flow must be free to put
# hold buffers ahead of them, which it cannot do ahead of a dont_touch pin.
set block [ord::get_db_block]
set hand_cells 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[string index $name 0] eq "_" || [string first "\$" $name] >= 0} {
    continue
  }
  if {[string match {row*.wordline_gate} $name]} {
    continue
  }
  $inst setDoNotTouch 1
  incr hand_cells
}
if {$hand_cells == 0} {
  error "no hand-instantiated kit cells in lm_ctrl"
}
puts "dont_touch on $hand_cells hand-instantiated cells"

# FANOUT SPLIT
# The resizer stops (RSZ-3006) when it puts a dont_touch load behind a fanout
# buffer. Synthesised loads of a net over the kit's fanout limit of 8 go behind
# buffers here instead. The clock nets are the tree builder's.
set fanout_limit 8
set split_buffers 0
foreach net [get_nets *] {
  set db_net [sta::sta_to_db_net $net]
  if {[$db_net getSigType] ne "SIGNAL" || [get_full_name $net] in {clk clk_gated clk_gated_n clk_fsm}} {
    continue
  }
  set free {}
  set fixed [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
    if {[[sta::sta_to_db_inst [get_cells -of_objects $pin]] isDoNotTouch]} {
      incr fixed
    } else {
      lappend free $pin
    }
  }
  set count [expr {$fixed + [llength $free]}]
  if {$count <= $fanout_limit} {
    continue
  }
  set chunks [expr {([llength $free] + $fanout_limit - 1) / $fanout_limit}]
  if {$fixed + $chunks > $fanout_limit} {
    error "net [get_full_name $net] has $count loads, $fixed on hand cells or ports, too many to split under the fanout limit"
  }
  for {set index 0} {$index < [llength $free]} {incr index $fanout_limit} {
    set loads [lrange $free $index [expr {$index + $fanout_limit - 1}]]
    incr split_buffers
    insert_buffer -buffer_cell sg13g2_buf_2 -net [get_full_name $net] -load_pins $loads \
      -buffer_name fanout_buffer_$split_buffers -net_name fanout_net_$split_buffers
  }
  puts "fanout [get_full_name $net]: $count loads, [llength $free] moved behind buffers"
}
