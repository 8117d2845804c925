* base driver: level shifter, gate inverters, two pmos switches and the base capacitor
.subckt base_driver ctl base vb_on vb_off vcc vdd_dig gnd

* input inverter on vdd_dig
xmp_in ctl_n ctl vdd_dig vdd_dig sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ well on its own supply; wide, as 1.08 v leaves little overdrive at ss, -20 c
xmn_in ctl_n ctl gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives only the reset pull-down

* level shifter to vcc
* sized for speed, as the shifter's delay adds to every beam switch
xmn_set high_n ctl gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ twice the pull-up current with 1.08 v on the gate at ss, -20 c
xmn_reset high ctl_n gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ same as set
xmp_set high_n high vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak, so the nmos wins
xmp_reset high high_n vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as set

* switch gates
* break before make: each shifter node falls fast and rises only after the other has fallen,
* so the switch that opens always moves before the one that closes
xmp_gon gate_on high vcc vcc sg13_hv_pmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ strong, opens the vb_on switch fast
xmn_gon gate_on high gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ weak, closes it late
xmp_goff gate_off high_n vcc vcc sg13_hv_pmos w=8u l=0.4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ strong, opens the vb_off switch fast
xmn_goff gate_off high_n gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ weak, closes it late

* base switches
xmp_bon base gate_on vb_on vcc sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u $ 390 ohm at ss, -20 c: settles the base in about 1.5 ns
xmp_boff base gate_off vb_off vcc sg13_hv_pmos w=40u l=0.4u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 410 ohm at ss, -20 c, wider for its 0.35 v less gate drive

* rf ground
xc_base base gnd gnd cap_rfcmim w=20u l=20u $ 0.6 pf, 4 ohm at 60 ghz, bottom plate on gnd to keep its substrate path off the base
.ends base_driver
