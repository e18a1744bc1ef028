# tracks on the cells' own grid (0.48 across, 0.42 up), counted from the core's corner
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDefUnits]
set x_pitch 0.48
set y_pitch 0.42
set x_offset [expr {double([$core xMin] % round($x_pitch * $micron)) / $micron}]
set y_offset [expr {double([$core yMin] % round($y_pitch * $micron)) / $micron}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

foreach layer {TopMetal1 TopMetal2} {
  make_tracks $layer
}
