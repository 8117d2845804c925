* one steering cell, six npn13G2 at i_h/4 each
* every device is nx = 1: the cell's emitter load must match its siblings', and the
* array's node capacitance is what the shunt inductor in onevane resonates.
.subckt vga_cell e_p e_n sum_p sum_n vcc gnd b_straight b_cross b_dump

* straight
xq_sp sum_p b_straight e_p gnd npn13G2 Nx=1
xq_sn sum_n b_straight e_n gnd npn13G2 Nx=1

* crossed, polarity swap
xq_cp sum_n b_cross e_p gnd npn13G2 Nx=1
xq_cn sum_p b_cross e_n gnd npn13G2 Nx=1

* dump to the supply
xq_dp vcc b_dump e_p gnd npn13G2 Nx=1
xq_dn vcc b_dump e_n gnd npn13G2 Nx=1
.ends vga_cell
