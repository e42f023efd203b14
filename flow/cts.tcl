# Gated clock nets that one of our clock gates drives within its rated load skip clock tree
# synthesis, so the gate drives its flip-flops itself. TritonCTS otherwise puts a buffer level
# under every gated net whatever its load, and no clustering or buffer setting removes it.
#
# A net on the GCLK pin of ixf_icg_N or ixf_icgte_N is skipped when its sinks' pin capacitance plus
# an estimate of its wire stays within N x 20 fF. The wire is estimated as the half perimeter of
# the net's pins at the platform's clock wire capacitance. A net over the rated load keeps its tree.

namespace eval ixfold {
  variable rated_per_drive 20e-15
}

# drive of one of our clock gates, or 0 for any other master
proc ixfold::gate_drive {master} {
  if {[regexp {^ixf_icg(?:te)?_([0-9]+)$} $master -> drive]} {
    return $drive
  }
  return 0
}

# pin capacitance (F) and half perimeter (um) of the sinks of net, with its driver's pins
proc ixfold::net_load {net} {
  set block [ord::get_db_block]
  set dbu [$block getDefUnits]
  set pins 0.0
  set box {}
  foreach iterm [$net getITerms] {
    lassign [$iterm getAvgXY] found x y
    if {!$found} {
      set location [[$iterm getInst] getLocation]
      lassign $location x y
    }
    if {$box eq {}} {
      set box [list $x $y $x $y]
    } else {
      lassign $box x0 y0 x1 y1
      set box [list [expr {min($x0, $x)}] [expr {min($y0, $y)}] [expr {max($x1, $x)}] [expr {max($y1, $y)}]]
    }
    if {[$iterm isOutputSignal]} {
      continue
    }
    set name "[[[$iterm getInst] getMaster] getName]/[[$iterm getMTerm] getName]"
    set lib_pin [get_lib_pins -quiet $name]
    if {$lib_pin eq ""} {
      error "cts.tcl: no Liberty pin $name on net [$net getName]"
    }
    set pins [expr {$pins + [get_property [lindex $lib_pin 0] capacitance] * 1e-12}]
  }
  lassign $box x0 y0 x1 y1
  return [list $pins [expr {double($x1 - $x0 + $y1 - $y0) / $dbu}]]
}

# pins plus estimated wire, in F
proc ixfold::estimated_load {pins length clock_cap} {
  return [expr {$pins + $length * 1e-6 * $clock_cap}]
}

# decision for one net: 1 to skip its tree
proc ixfold::within_rating {drive pins length clock_cap} {
  variable rated_per_drive
  return [expr {[estimated_load $pins $length $clock_cap] <= $drive * $rated_per_drive}]
}

proc ixfold::skipped_nets {} {
  set clock_cap [est::wire_clk_capacitance [sta::cmd_scene]]
  if {$clock_cap <= 0} {
    error "cts.tcl: no clock wire capacitance is set"
  }
  set skipped {}
  foreach inst [[ord::get_db_block] getInsts] {
    set drive [gate_drive [[$inst getMaster] getName]]
    if {$drive == 0} {
      continue
    }
    set iterm [$inst findITerm GCLK]
    if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
      continue
    }
    set net [$iterm getNet]
    lassign [net_load $net] pins length
    set verdict "keeps its tree"
    if {[within_rating $drive $pins $length $clock_cap]} {
      lappend skipped [$net getName]
      set verdict "no tree"
    }
    puts [format "cts.tcl: %s from %s, %.1f fF of %d fF rated: %s" [$net getName] [$inst getName] \
            [expr {[estimated_load $pins $length $clock_cap] * 1e15}] [expr {$drive * 20}] $verdict]
  }
  return $skipped
}

set ixfold_skipped [ixfold::skipped_nets]
if {[llength $ixfold_skipped]} {
  set_cts_config -skip_nets $ixfold_skipped
}
