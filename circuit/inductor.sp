* spiral inductor, lumped
* the kit has no inductor model for ngspice, so every spiral in the channel is
* this subcircuit: series r sets q = 15 at 60 ghz, and the substrate capacitance
* is split between the two ends.
.subckt inductor p n sub l=100p cpar=4f
.param rloss = '2*3.14159265*60e9*l/15'
l1 p mid {l}
r1 mid n {rloss}
c1 p sub {cpar/2}
c2 n sub {cpar/2}
.ends inductor
