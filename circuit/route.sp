* rf route between blocks on topmetal1, lumped as a pi section
* 0.5 ph/um is the estimate for a 3 um track over the substrate. the capacitance per area and
* per edge and the sheet resistance are topmetal1's in libs.tech/magic/ihp-sg13g2-extract.tech
* and libs.tech/parasitics/itf/sg13g2_typ.itf.
.subckt route a b gnd length=50u width=3u
.param inductance = {0.5e-6*length}
.param capacitance = {length*(5.649e-6*width + 2*37.383e-12)}
.param resistance = {0.018*length/width}
l1 a mid {inductance}
r1 mid b {resistance}
c1 a gnd {capacitance/2}
c2 b gnd {capacitance/2}
.ends route
