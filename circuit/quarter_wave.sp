* lumped c-l-c pi section per side, 90 degrees at 60 ghz
* the common-base emitter load is 37.5 ohm real at 60 ghz (simulated, i_h = 1 ma, node
* resonated by the shunt inductor). l and c start from z0 = 37.5 ohm and were then set by
* the sparam bench so that state 4 over state 0 is 0 db and 90 degrees at 60 ghz, because
* the collector, wire and inductor capacitance on the end nodes adds to c.
.subckt quarter_wave a_p a_n b_p b_n gnd

* positive side, 55 ff and 105 ph (44 ohm)
xc_ap a_p gnd cap_cmim w=5.8u l=5.8u
xl_p a_p b_p gnd inductor l=105p cpar=4f
xc_bp b_p gnd cap_cmim w=5.8u l=5.8u

* negative side
xc_an a_n gnd cap_cmim w=5.8u l=5.8u
xl_n a_n b_n gnd inductor l=105p cpar=4f
xc_bn b_n gnd cap_cmim w=5.8u l=5.8u
.ends quarter_wave
