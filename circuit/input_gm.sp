* degenerated input pair with split collectors
* each half of each side is two nx = 1 devices, one pair of collectors to the i path and
* one to the q path, so each half carries i_h = 1 ma. the kit draws every instance's
* area on its own, and the i/q split follows the area ratio of the halves, so two
* instances a half halve its variance.
.subckt input_gm in_p in_n i_p i_n q_p q_n vcc gnd vb_in vb_tail

* coupling, 0.6 pf is -4.4j ohm at 60 ghz
xcc_p b_p in_p gnd cap_rfcmim w=20u l=20u
xcc_n b_n in_n gnd cap_rfcmim w=20u l=20u

* termination, 50 ohm a side to a decoupled centre
* the centre terminates the common mode too, where the pair's capacitive tail would
* otherwise show a negative input resistance
xrt_p b_p centre gnd rppd w=4u l=0.5u
xrt_n b_n centre gnd rppd w=4u l=0.5u
xc_centre centre gnd gnd cap_rfcmim w=20u l=20u

* base bias through the centre, 1.1 kohm keeps vb_in's rail off the input
xrb vb_in centre gnd rppd w=0.5u l=2u

* split pair
* the kit's self-heating model sends the operating point to nan during gmin stepping, so
* every device takes selft = 0 with dtemp set to its own rise at tt (0.5 mw at 11.3 k/mw).
* the rise follows the corner by 1 k either way, and the 5 ns thermal time constant is
* long against every rf run.
xq_ip1 i_p b_p e_p gnd npn13G2 Nx=1 selft=0 dtemp=4.5
xq_ip2 i_p b_p e_p gnd npn13G2 Nx=1 selft=0 dtemp=4.5
xq_qp1 q_p b_p e_p gnd npn13G2 Nx=1 selft=0 dtemp=4.5
xq_qp2 q_p b_p e_p gnd npn13G2 Nx=1 selft=0 dtemp=4.5
xq_in1 i_n b_n e_n gnd npn13G2 Nx=1 selft=0 dtemp=4.5
xq_in2 i_n b_n e_n gnd npn13G2 Nx=1 selft=0 dtemp=4.5
xq_qn1 q_n b_n e_n gnd npn13G2 Nx=1 selft=0 dtemp=4.5
xq_qn2 q_n b_n e_n gnd npn13G2 Nx=1 selft=0 dtemp=4.5

* degeneration, 20 ohm external plus 7 ohm of emitter resistance a side, 3 um wide for
* the 2 ma it carries
xre_p e_p tail gnd rsil w=3u l=7.5u
xre_n e_n tail gnd rsil w=3u l=7.5u

* tail, 16 bias units as four nx = 2 devices
* each device runs at twice the unit's current density, so its vbe takes about 20 mv of
* the unit's 0.1 v degeneration and the tail keeps 0.35 v of vce at 2.375 v
xqt1 tail vb_tail t1 gnd npn13G2 Nx=2 selft=0 dtemp=3.2
xqt2 tail vb_tail t2 gnd npn13G2 Nx=2 selft=0 dtemp=3.2
xqt3 tail vb_tail t3 gnd npn13G2 Nx=2 selft=0 dtemp=3.2
xqt4 tail vb_tail t4 gnd npn13G2 Nx=2 selft=0 dtemp=3.2
xrt1 t1 gnd gnd rppd w=2.75u l=0.5u $ 73 ohm at 1 ma, the width setting the value because 0.5 um is the shortest rppd
xrt2 t2 gnd gnd rppd w=2.75u l=0.5u
xrt3 t3 gnd gnd rppd w=2.75u l=0.5u
xrt4 t4 gnd gnd rppd w=2.75u l=0.5u

* estimated loads of the nets inside the block
* each strap joins four devices' pins, and the collector straps run to the block's edge
cw_b_p b_p gnd 4f
cw_b_n b_n gnd 4f
cw_e_p e_p gnd 3f
cw_e_n e_n gnd 3f
cw_tail tail gnd 5f
cw_i_p i_p gnd 2f
cw_i_n i_n gnd 2f
cw_q_p q_p gnd 2f
cw_q_n q_n gnd 2f
.ends input_gm
