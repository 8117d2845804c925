* lumped c-l-c pi section per side, 90 degrees at 60 ghz
* the common-base emitter load is 37.5 ohm real at 60 ghz (simulated, i_h = 1 ma, node
* resonated by the shunt inductor). l and c start from z0 = 37.5 ohm and were then set by
* the sparam bench with the array extracted and the spirals' substrate branches, so that
* state 4 lags state 0 by 90.0 degrees at tt. the mim corners move it by 2 degrees either way.
.subckt quarter_wave a_p a_n b_p b_n gnd

* positive side, 64 ff and 95 ph (38 ohm)
xc_ap a_p gnd cap_cmim w=6.5u l=6.5u
xl_p a_p b_p gnd inductor outer=60u width=8u spacing=2u turns=1
xc_bp b_p gnd cap_cmim w=6.5u l=6.5u

* negative side
xc_an a_n gnd cap_cmim w=6.5u l=6.5u
xl_n a_n b_n gnd inductor outer=60u width=8u spacing=2u turns=1
xc_bn b_n gnd cap_cmim w=6.5u l=6.5u
.ends quarter_wave
