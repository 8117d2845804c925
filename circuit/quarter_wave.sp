* lumped c-l-c pi section per side, 90 degrees at 60 ghz
* z0 = sqrt(l/c) is set to the simulated real part of the common-base emitter load
* at 60 ghz (about 43 ohm at i_h = 0.75 ma); l = z0/w, c = 1/(w z0). the end capacitors
* are trimmed by the collector and wire capacitance that sits on the same nodes.
.subckt quarter_wave a_p a_n b_p b_n gnd

* positive side
xc_ap a_p gnd cap_cmim w=5.8u l=5.8u
xl_p a_p b_p gnd inductor l=105p cpar=4f
xc_bp b_p gnd cap_cmim w=5.8u l=5.8u

* negative side
xc_an a_n gnd cap_cmim w=5.8u l=5.8u
xl_n a_n b_n gnd inductor l=105p cpar=4f
xc_bn b_n gnd cap_cmim w=5.8u l=5.8u
.ends quarter_wave
