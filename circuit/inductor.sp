* octagonal spiral inductor on topmetal2, from its drawn geometry
* the kit has no inductor model for ngspice. outer is the size across the flats. the sizes
* have no usable defaults, so an instance without its width or turns stops the netlist.
.subckt inductor p n sub outer=0 width=0 spacing=0 turns=0

* topmetal2 in the kit's stack
.param rsheet = 0.011 $ ohm/sq, RPSQ in libs.tech/parasitics/itf/sg13g2_typ.itf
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

* loss, the specification's q = 15 at 60 ghz
.param omega = {2*3.14159265*60e9}
.param rdc = {rsheet*length/width}
.param rseries = {omega*lsheet/15}

* skin-effect ladder
* each section is r in parallel with l, its corner at 60 ghz / x. the lowest corner is where the
* skin depth falls to half of topmetal2's 3 um, and the weights follow a square-root rise from
* 7.5 to 200 ghz within 1.5 %. rac scales them to the loss above dc at 60 ghz.
.param x1 = 16 x2 = 4 x3 = 1 x4 = 0.25
.param w1 = 0.36 w2 = 0.25 w3 = 0.64 w4 = 1.5
.param rac = {(rseries - rdc)/(w1*x1**2/(1 + x1**2) + w2*x2**2/(1 + x2**2) + w3*x3**2/(1 + x3**2) + w4*x4**2/(1 + x4**2))}
.param rskin1 = {w1*rac} rskin2 = {w2*rac} rskin3 = {w3*rac} rskin4 = {w4*rac}
.param lskin1 = {rskin1*x1/omega} lskin2 = {rskin2*x2/omega} lskin3 = {rskin3*x3/omega} lskin4 = {rskin4*x4/omega}

* the ladder's inductance falls with frequency, so the winding takes the rest of lsheet at 60 ghz.
* below the band the spiral reads more than lsheet, about 40 % more at 1 ghz.
.param lwinding = {lsheet - lskin1/(1 + x1**2) - lskin2/(1 + x2**2) - lskin3/(1 + x3**2) - lskin4/(1 + x4**2)}

* winding over the topmetal1 underpass, and oxide under the track and along both its edges,
* split between the ends. every edge counts in full, which errs high where turns shield each other.
.param cwinding = {crossings*width**2*permittivity/underpass}
.param coxide = {(permittivity*length*width/height + 2*length*fringe)/2}

* series branch
l0 p 1 {lwinding}
r0 1 2 {rdc}
r1 2 3 {rskin1}
l1 2 3 {lskin1}
r2 3 4 {rskin2}
l2 3 4 {lskin2}
r3 4 5 {rskin3}
l3 4 5 {lskin3}
r4 5 n {rskin4}
l4 5 n {lskin4}

* shunt capacitance
cw p n {cwinding}
cp p sub {coxide}
cn n sub {coxide}
.ends inductor
