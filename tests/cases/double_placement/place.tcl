# Floorplans double_rows.v on CoreSite rows with DoubleSite rows added, places every instance by hand and runs
# check_placement. The caller sets lefs, netlist and report, low {y orient} and high {column y orient} for the
# two EBUF_X8, where column is abutted (beside TINV_X1) or apart (a free column on the right), and tinv_orient.

foreach lef $lefs {
  read_lef $lef
}
read_verilog $netlist
link_design double_rows

set block [ord::get_db_block]

proc master {name} {
  set found [[ord::get_db] findMaster $name]
  if {$found == "NULL"} {
    error "no LEF macro $name"
  }
  return $found
}

proc width {name} {
  return [[master $name] getWidth]
}

proc um {dbu} {
  return [format %.3f [expr {$dbu / 1000.0}]]
}

proc dbu {value} {
  return [expr {round($value * 1000)}]
}

# Masters
foreach name {EBUF_X8 TINV_X1 sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1} {
  set site [[master $name] getSite]
  set site_name [expr {$site == "NULL" ? "none" : [$site getName]}]
  puts "MASTER $name [width $name] [[master $name] getHeight] $site_name"
}

# Columns
set ebuf [width EBUF_X8]
set tinv [width TINV_X1]
set widest_single [tcl::mathfunc::max [width sg13g2_inv_1] [width sg13g2_buf_1] [width sg13g2_nand2_1]]
set apart [tcl::mathfunc::max [expr {$tinv + $ebuf}] $ebuf]
set apart [expr {$apart + $widest_single + 960}]
set columns [dict create abutted $tinv apart $apart]

# Floorplan
set die "0 0 [um [expr {$apart + $ebuf}]] 22.68"
initialize_floorplan -die_area $die -core_area $die -site CoreSite -additional_sites DoubleSite
foreach row [$block getRows] {
  puts "ROW [[$row getSite] getName] [lindex [$row getOrigin] 1] [$row getOrient] [$row getSiteCount]"
}

# Placement
proc put {name x y orient} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst == "NULL"} {
    error "no instance $name"
  }
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

lassign $low low_y low_orient
lassign $high high_column high_y high_orient
put u_ebuf_low 0 [dbu $low_y] $low_orient
put u_inv $ebuf 0 R0
put u_buf $ebuf 3780 MX
put u_tinv 0 7560 $tinv_orient
put u_ebuf_high [dict get $columns $high_column] [dbu $high_y] $high_orient
put u_nand [expr {$tinv + $ebuf}] 11340 MX
foreach inst [$block getInsts] {
  puts "INST [$inst getName] [$inst getLocation] [$inst getOrient]"
}

# Check
if {[catch {check_placement -verbose -report_file_name $report} message]} {
  puts "CHECK FAILED $message"
} else {
  puts "CHECK PASSED"
}
