* ecrl_tap leakage between the rails
.param well_area=1.6512 well_perimeter=5.56

* the tap as extracted, which holds only a capacitor between the rails
xtap VGND VPWR ecrl_tap
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0

* the junction of the drawn n-well to the substrate, which Magic does not extract
* area in um2 and perimeter in um of the well shape in the tap's layout, checked against it by ecrl/tap.py
Vwell WELL 0 {vdd}
xjunction 0 WELL sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perimeter}

* gmin is lowered so that the figure is the model's. ngspice puts gmin across every junction, and the default
* 1 pS passes a hundred thousand times the junction's own current at tt
.option gmin=1e-20

.control
op
let leak = abs(i(Vpwr))*1e9
let junction = abs(i(Vwell))*1e9
echo "ecrl_tap_leak_na = $&leak"
echo "ecrl_tap_junction_na = $&junction"
.endc
.end
