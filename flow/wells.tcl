# The sky130hs technology LEF has no well layers, so the cells' VNB and VPB pins, drawn on pwell and
# nwell, would be read with no shape and a warning. These two masterslice layers are added to the
# technology that is already loaded, before any cell LEF is read. Routing never uses them.
set technology [[ord::get_db] getTech]
foreach layer {nwell pwell} {
  if {[$technology findLayer $layer] == "NULL"} {
    odb::dbTechLayer_create $technology $layer MASTERSLICE
  }
}
