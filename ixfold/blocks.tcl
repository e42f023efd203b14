# Figures of one routed block for python3 -m ixfold.blocks, one "key value..." line each.
foreach lib $::env(IXFOLD_BLOCK_LIBS) {
  read_liberty $lib
}
read_db $::env(IXFOLD_BLOCK_ODB)
read_sdc $::env(IXFOLD_BLOCK_SDC)
read_spef $::env(IXFOLD_BLOCK_SPEF)
set_propagated_clock [all_clocks]

set block [ord::get_db_block]

# instances of our cells and of the kit's clock gates
array set count {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {[string match ixf_* $master] || [string match sg13g2_*lgcp_* $master]} {
    incr count($master)
  }
}
foreach master [lsort [array names count]] {
  puts "cell $master $count($master)"
}

# buffers and inverters under each clock gate, down to the sinks they reach
proc clock_cell {master} {
  return [regexp {^sg13g2_(buf|inv|dlygate)} $master]
}
set gated {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![regexp {^(ixf_icg(te)?_[0-9]+|sg13g2_s?lgcp_[0-9]+)$} $master]} {
    continue
  }
  set buffers {}
  set sinks 0
  set nets [list [[$inst findITerm GCLK] getNet]]
  while {[llength $nets]} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach iterm [$net getITerms] {
      if {[$iterm isOutputSignal]} {
        continue
      }
      set load [$iterm getInst]
      set load_master [[$load getMaster] getName]
      if {[clock_cell $load_master]} {
        lappend buffers $load_master
        foreach out [$load getITerms] {
          if {[$out isOutputSignal] && [$out getNet] ne "NULL"} {
            lappend nets [$out getNet]
          }
        }
      } else {
        incr sinks
        lappend gated [string map {\\ ""} [$load getName]]
      }
    }
  }
  puts "gate [$inst getName] $master [llength $buffers] $sinks [lsort $buffers]"
}

# clock latency at every register's clock pin, gated or not
foreach pin [all_registers -clock_pins] {
  set name [get_full_name $pin]
  set inst [string map {\\ ""} [string range $name 0 [expr {[string last / $name] - 1}]]]
  set kind [expr {[lsearch -exact $gated $inst] >= 0 ? "gated" : "ungated"}]
  puts "latency $kind [get_property $pin arrival_max_rise] $name"
}

# slack and power
puts "slack setup [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "slack hold [expr {[sta::worst_slack_cmd min] * 1e9}]"
set power [sta::design_power [sta::cmd_scene]]
puts "power total [lindex $power 3]"
puts "power clock [lindex $power 15]"
puts "done"
