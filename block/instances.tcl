# Lists every instance of a block as "name master orient x0 y0 x1 y1", in database units.
read_db $::env(BLOCK_ODB)
set out [open $::env(BLOCK_INSTANCES) w]
foreach inst [[ord::get_db_block] getInsts] {
  set box [$inst getBBox]
  puts $out "[$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
close $out
