* octagonal spiral inductor on topmetal2, from its drawn geometry
* the kit has no inductor model for ngspice. outer is the size across the flats. the sizes
* have no usable defaults, so an instance without its width or turns stops the netlist.
* differential = 1 for a spiral driven from both ends in antiphase, 0 for one with an end
* at ac ground. the q of the specification holds in that connection.
* form = 1 puts the whole loss in the series ladder, as a record against the split form.
.param spiral_form = 0
.subckt inductor p n sub outer=0 width=0 spacing=0 turns=0 differential=0 form={spiral_form}

* topmetal2 in the kit's stack
.param rsheet = 0.011 $ ohm/sq, RPSQ in libs.tech/parasitics/itf/sg13g2_typ.itf
.param thickness = 3u $ same file
.param permittivity = {4.1*8.854e-12} $ ER of the oxides, same file
.param height = 11.23u $ above the substrate, zstart in libs.tech/klayout/tech/d25/sg13g2_beol.lyd25
.param underpass = 2.8u $ topmetal1 to topmetal2, the topvia2 height in the same file
.param fringe = 31.175e-12 $ f/m along each track edge to the substrate, libs.tech/magic/ihp-sg13g2-extract.tech

* winding
.param inner = {outer - 2*turns*width - 2*(turns - 1)*spacing}
.param average = {(outer + inner)/2}
.param fill = {(outer - inner)/(outer + inner)}
.param length = {8*(sqrt(2) - 1)*turns*average} $ octagon perimeter at the average size
.param crossings = {ceil(turns) - 1} $ the underpass crosses every turn but the innermost

* current sheet, octagon coefficients of "Simple Accurate Expressions for Planar Spiral Inductances"
.param mu0 = 1.25663706e-6
.param c1 = 1.07 c2 = 2.29 c3 = 0 c4 = 0.19
.param lsheet = {mu0*turns**2*average*c1*(ln(c2/fill) + c3*fill + c4*fill**2)/2}

* the specification's q = 15 at 60 ghz
.param quality = 15
.param omega = {2*3.14159265*60e9}
.param rdc = {rsheet*length/width}

* skin effect of the track, current in a skin depth round the whole cross-section
.param skin = {sqrt(rsheet*thickness/(3.14159265*60e9*mu0))}
.param rconductor = {rdc*width*thickness/(width*thickness - (width - 2*skin)*(thickness - 2*skin))}

* winding over the topmetal1 underpass, and oxide under the track and along both its edges,
* split between the ends. every edge counts in full, which errs high where turns shield each other.
.param cwinding = {crossings*width**2*permittivity/underpass}
.param coxide = {(permittivity*length*width/height + 2*length*fringe)/2}

* substrate under each end's oxide, sized for the q in the spiral's connection
* the port admittance at 60 ghz is the series branch, the winding capacitance and share times
* each end's branch. of the two resistances that meet the q, the lower is taken, which keeps
* the oxide a capacitance at 60 ghz as the geometry gives it.
.param share = {differential > 0.5 ? 0.5 : 1}
.param xseries = {omega*lsheet}
.param gseries = {rconductor/(rconductor**2 + xseries**2)}
.param bseries = {xseries/(rconductor**2 + xseries**2) - omega*cwinding}
.param aoxide = {omega*coxide}
.param kq = {(bseries - quality*gseries)/(share*aoxide)}
.param reach = {quality**2 - 4*kq*(kq - 1)}
.param usub = {reach >= 0 ? (quality - sqrt(abs(reach)))/(2*kq) : 1}

* where the oxide is too small to carry the rest of the loss (one-turn spirals of a few ff),
* the substrate takes its most, at usub = 1, and current crowding in the track the rest
.param mq = {omega*cwinding + share*aoxide*(1 + quality)/2}
.param rneeded = {(sqrt(abs(quality**2 - 4*mq*(mq*xseries**2 - xseries))) - quality)/(2*mq)}
.param rcrowding = {reach >= 0 ? 0 : rneeded - rconductor}

* series ladder
* each section is r in parallel with l, its corner at 60 ghz / x, and rac scales the sections so
* that their real parts add up to the loss above dc at 60 ghz. the split form's weights fit the
* skin-effect resistance of a 6 to 8 um track from 10 to 200 ghz within 2.5 %. the series form's
* follow a square-root rise from 7.5 to 200 ghz within 1.5 % and carry the whole q = 15 loss.
.param x1 = {form > 0.5 ? 16 : 4} x2 = {form > 0.5 ? 4 : 1} x3 = {form > 0.5 ? 1 : 0.25} x4 = {form > 0.5 ? 0.25 : 0.125}
.param w1 = {form > 0.5 ? 0.36 : 0.52} w2 = {form > 0.5 ? 0.25 : 0.77} w3 = {form > 0.5 ? 0.64 : 1.92} w4 = {form > 0.5 ? 1.5 : 0.90}
.param rloss = {form > 0.5 ? omega*lsheet/quality : rconductor}
.param rac = {(rloss - rdc)/(w1*x1**2/(1 + x1**2) + w2*x2**2/(1 + x2**2) + w3*x3**2/(1 + x3**2) + w4*x4**2/(1 + x4**2))}
.param rskin1 = {w1*rac} rskin2 = {w2*rac} rskin3 = {w3*rac} rskin4 = {w4*rac}
.param lskin1 = {rskin1*x1/omega} lskin2 = {rskin2*x2/omega} lskin3 = {rskin3*x3/omega} lskin4 = {rskin4*x4/omega}

* the ladder's inductance falls with frequency, so the winding takes the rest of lsheet at 60 ghz.
* below the band the split form reads up to 4.5 % more than lsheet at 1 ghz, the series form
* about 40 % more.
.param lwinding = {lsheet - lskin1/(1 + x1**2) - lskin2/(1 + x2**2) - lskin3/(1 + x3**2) - lskin4/(1 + x4**2)}

* series branch
l0 p 1 {lwinding}
r0 1 2 {form > 0.5 ? rdc : rdc + rcrowding}
r1 2 3 {rskin1}
l1 2 3 {lskin1}
r2 3 4 {rskin2}
l2 3 4 {lskin2}
r3 4 5 {rskin3}
l3 4 5 {lskin3}
r4 5 n {rskin4}
l4 5 n {lskin4}

* shunt capacitance and substrate
* the series form keeps the oxide straight to the substrate node, 1 mohm standing in for the branch
cw p n {cwinding}
cp p subp {coxide}
rsubp subp sub {form > 0.5 ? 1e-3 : usub/aoxide}
cn n subn {coxide}
rsubn subn sub {form > 0.5 ? 1e-3 : usub/aoxide}
.ends inductor
