* degenerated input pair with split collectors
* each half of each side is two nx = 1 devices, one pair of collectors to the i path and
* one to the q path, so each half carries i_h = 1 ma. the kit draws every instance's
* area on its own, and the i/q split follows the area ratio of the halves, so two
* instances a half halve its variance.
.subckt input_gm in_p in_n i_p i_n q_p q_n vcc gnd vb_in vb_tail

* coupling, 0.6 pf is -4.4j ohm at 60 ghz
xcc_p in_p b_p cap_cmim w=20u l=20u
xcc_n in_n b_n cap_cmim w=20u l=20u

* termination, 100 ohm differential
xrt b_p b_n gnd rppd w=2u l=0.5u

* base bias, 2.2 kohm is high against the termination
xrb_p vb_in b_p gnd rppd w=0.5u l=4u
xrb_n vb_in b_n gnd rppd w=0.5u l=4u

* split pair
xq_ip1 i_p b_p e_p gnd npn13G2 Nx=1
xq_ip2 i_p b_p e_p gnd npn13G2 Nx=1
xq_qp1 q_p b_p e_p gnd npn13G2 Nx=1
xq_qp2 q_p b_p e_p gnd npn13G2 Nx=1
xq_in1 i_n b_n e_n gnd npn13G2 Nx=1
xq_in2 i_n b_n e_n gnd npn13G2 Nx=1
xq_qn1 q_n b_n e_n gnd npn13G2 Nx=1
xq_qn2 q_n b_n e_n gnd npn13G2 Nx=1

* degeneration, 20 ohm external plus 7 ohm of emitter resistance a side, 3 um wide for
* the 2 ma it carries
xre_p e_p tail gnd rsil w=3u l=7.5u
xre_n e_n tail gnd rsil w=3u l=7.5u

* tail, 16 bias units as four nx = 4 devices
xqt1 tail vb_tail t1 gnd npn13G2 Nx=4
xqt2 tail vb_tail t2 gnd npn13G2 Nx=4
xqt3 tail vb_tail t3 gnd npn13G2 Nx=4
xqt4 tail vb_tail t4 gnd npn13G2 Nx=4
xrt1 t1 gnd gnd rppd w=2u l=0.5u
xrt2 t2 gnd gnd rppd w=2u l=0.5u
xrt3 t3 gnd gnd rppd w=2u l=0.5u
xrt4 t4 gnd gnd rppd w=2u l=0.5u
.ends input_gm
