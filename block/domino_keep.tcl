# PRE_FLOORPLAN_TCL of block/structural.mk (the adders and pollen_block): floorplan.tcl repairs timing with its own move sequence
# ("unbuffer,sizeup,swap,vt_swap"), which the SKIP_* variables of structural.mk do not reach; the pin swap and the Vt
# swap are taken out of any -sequence given to repair_timing here. Why: the pin swap takes a domino gate's CLK for
# a data input (the Liberty function (A & B) & CLK is symmetric in them; seen: u_g0 routed with CLK on ra[0] and
# A on clk_pg, which DRC, LVS and STA pass and the function test in random order fails).
if {[llength [info commands ::repair_timing]] && ![llength [info commands ::pollen_orig_repair_timing]]} {
  rename ::repair_timing ::pollen_orig_repair_timing
  proc ::repair_timing {args} {
    set i [lsearch -exact $args -sequence]
    if {$i >= 0} {
      set moves [lsearch -all -inline -not -regexp [split [lindex $args [expr {$i + 1}]] ","] {^(swap|vt_swap|unbuffer)$}]
      puts "pollen: repair_timing move sequence [lindex $args [expr {$i + 1}]] -> [join $moves ,]"
      if {[llength $moves]} {
        set args [lreplace $args [expr {$i + 1}] [expr {$i + 1}] [join $moves ,]]
      } else {
        puts "pollen: no move left, repair_timing skipped"
        return
      }
    }
    return [uplevel 1 [list ::pollen_orig_repair_timing {*}$args]]
  }
}
