# FIXED INSTANCES OF THE OWN CELLS
# Sites step by 0.48 um and Metal2 tracks by 0.42 um, so a cell's pins meet the tracks at seven
# offsets, one for each site index modulo 7. Fourteen instances of each own cell are fixed here,
# one at each offset in R0 and one in MY, in GlueSite rows of their own. The rest of the block is
# placed by the flow.

set glue_cells {cfgbit rmux4_lr pnor8_sl rmux4_tg}
set glue_orients {R0 MY}
set glue_offsets 7
set glue_first_row 1
# With the platform's grid on this core, the second instance of each row then lies wholly under the
# VSS stripe of TopMetal1 at x = 32.66 um, and the seventh under the VDD stripe at x = 70.46 um.
set glue_start_site 11

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# GlueSite rows, bottom up
set glue_rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "GlueSite"} {
    lappend glue_rows $row
  }
}
set glue_rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} $glue_rows]
set rows_needed [expr {$glue_first_row + [llength $glue_cells] * [llength $glue_orients]}]
if {[llength $glue_rows] < $rows_needed} {
  error "fixed_cells: [llength $glue_rows] GlueSite rows, $rows_needed needed"
}

set row_index $glue_first_row
foreach cell $glue_cells {
  set instances {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $cell} {
      lappend instances $inst
    }
  }
  set instances [lsort -command {apply {{a b} {
    string compare [$a getName] [$b getName]
  }}} $instances]
  set wanted [expr {$glue_offsets * [llength $glue_orients]}]
  if {[llength $instances] < $wanted} {
    error "fixed_cells: [llength $instances] instances of $cell, $wanted needed"
  }

  # Instance k stands at site k * (stride + 1) from the start, so its index modulo 7 is k plus the
  # start's. The stride is a multiple of 7 no narrower than the cell.
  set master [[lindex $instances 0] getMaster]
  set row [lindex $glue_rows 0]
  set site_width [[$row getSite] getWidth]
  set cell_sites [expr {[$master getWidth] / $site_width}]
  set stride [expr {$glue_offsets * int(ceil(double($cell_sites) / $glue_offsets))}]

  set n 0
  foreach orient $glue_orients {
    set row [lindex $glue_rows $row_index]
    lassign [$row getOrigin] row_x row_y
    for {set k 0} {$k < $glue_offsets} {incr k} {
      set inst [lindex $instances $n]
      set site [expr {$glue_start_site + $k * ($stride + 1)}]
      set x [expr {double($row_x + $site * $site_width) / $dbu}]
      set y [expr {double($row_y) / $dbu}]
      place_inst -name [$inst getName] -location [list $x $y] -orientation $orient -status FIRM
      incr n
    }
    incr row_index
  }
}
