* one steering cell, six npn13G2 at i_h/4 each
* every device is nx = 1: the cell's emitter load must match its siblings', and the
* array's node capacitance is what the shunt inductor in onevane resonates.
* the kit's self-heating model stalls the operating point on the off devices, so every
* device takes selft = 0 with dtemp = 3.7 k, the rise of an on device (0.32 mw, rth of
* 11.3 k/w). an off device then runs a little hot, which overstates its leakage.
.subckt vga_cell e_p e_n sum_p sum_n vcc gnd b_straight b_cross b_dump

* straight
xq_sp sum_p b_straight e_p gnd npn13G2 Nx=1 selft=0 dtemp=3.7
xq_sn sum_n b_straight e_n gnd npn13G2 Nx=1 selft=0 dtemp=3.7

* crossed, polarity swap
xq_cp sum_n b_cross e_p gnd npn13G2 Nx=1 selft=0 dtemp=3.7
xq_cn sum_p b_cross e_n gnd npn13G2 Nx=1 selft=0 dtemp=3.7

* dump to the supply
xq_dp vcc b_dump e_p gnd npn13G2 Nx=1 selft=0 dtemp=3.7
xq_dn vcc b_dump e_n gnd npn13G2 Nx=1 selft=0 dtemp=3.7
.ends vga_cell
