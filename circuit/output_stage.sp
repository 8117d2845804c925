* sum-node load and degenerated common-emitter output pair
.subckt output_stage sum_p sum_n out_p out_n vcc gnd vb_on vb_tail

* sum-node load: 90 ph resonates the 16 collectors and the output base on each node,
* with no dc drop. the output base is the main load, so the sum resistor is only a
* 1.1 kohm damper and most of the steered current reaches the base.
xls_p sum_p vcc gnd inductor l=90p cpar=4f
xls_n sum_n vcc gnd inductor l=90p cpar=4f
xrs sum_p sum_n gnd rppd w=0.5u l=1.8u

* coupling to the output bases, 0.6 pf
xcb_p sum_p g_p cap_cmim w=20u l=20u
xcb_n sum_n g_n cap_cmim w=20u l=20u
xrg_p vb_on g_p gnd rppd w=0.5u l=6u
xrg_n vb_on g_n gnd rppd w=0.5u l=6u

* common-emitter pair, nx = 4 at 4 ma is close to peak ft
* 11 ohm degeneration, 4 um wide for 4 ma, keeps the stage 3 db above its drive at the
* input p1db
xq_p o_p g_p e_p gnd npn13G2 Nx=4
xq_n o_n g_n e_n gnd npn13G2 Nx=4
xre_p e_p tail gnd rsil w=4u l=5.1u
xre_n e_n tail gnd rsil w=4u l=5.1u

* tail, 32 bias units as eight nx = 4 devices
xqt1 tail vb_tail t1 gnd npn13G2 Nx=4
xqt2 tail vb_tail t2 gnd npn13G2 Nx=4
xqt3 tail vb_tail t3 gnd npn13G2 Nx=4
xqt4 tail vb_tail t4 gnd npn13G2 Nx=4
xqt5 tail vb_tail t5 gnd npn13G2 Nx=4
xqt6 tail vb_tail t6 gnd npn13G2 Nx=4
xqt7 tail vb_tail t7 gnd npn13G2 Nx=4
xqt8 tail vb_tail t8 gnd npn13G2 Nx=4
xrt1 t1 gnd gnd rppd w=2u l=0.5u
xrt2 t2 gnd gnd rppd w=2u l=0.5u
xrt3 t3 gnd gnd rppd w=2u l=0.5u
xrt4 t4 gnd gnd rppd w=2u l=0.5u
xrt5 t5 gnd gnd rppd w=2u l=0.5u
xrt6 t6 gnd gnd rppd w=2u l=0.5u
xrt7 t7 gnd gnd rppd w=2u l=0.5u
xrt8 t8 gnd gnd rppd w=2u l=0.5u

* collector load and back termination, 67 ohm a side
xlo_p o_p vcc gnd inductor l=150p cpar=4f
xlo_n o_n vcc gnd inductor l=150p cpar=4f
xro_p o_p vcc gnd rppd w=2u l=0.25u
xro_n o_n vcc gnd rppd w=2u l=0.25u

* output coupling, 0.6 pf
xco_p o_p out_p cap_cmim w=20u l=20u
xco_n o_n out_n cap_cmim w=20u l=20u
.ends output_stage
