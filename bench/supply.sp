* supplies through pad and bond wire, 0.5 nh and 0.2 ohm on each
* vsup and vdig keep their names, so a deck reads the supply currents from them
vsup vcc_pad 0 {vdd}
lbond_vcc vcc_pad vcc_wire 0.5n
rbond_vcc vcc_wire vcc 0.2
vdig vdig_pad 0 {vdd_dig}
lbond_dig vdig_pad vdig_wire 0.5n
rbond_dig vdig_wire vdd_dig 0.2
