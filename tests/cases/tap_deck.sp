* the well of tap_layout.mag, 1.25 um2 and 5.5 um
.param well_area=1.25 well_perimeter=5.5
.end
