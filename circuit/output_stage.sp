* sum-node load and neutralised common-emitter output pair
.subckt output_stage sum_p sum_n out_p out_n vcc gnd vb_on vb_tail

* sum-node load
* the resistors share the real part with the inductor loss and the output base, and
* 53 ph puts the tank at 65 ghz at tt with the extracted array. the slow hbt corner adds
* collector capacitance and pulls it to 63 ghz, which makes up for part of its lower ft.
xls_p sum_p vcc gnd inductor l=53p cpar=4f
xls_n sum_n vcc gnd inductor l=53p cpar=4f
xrs sum_p sum_n gnd rppd w=1u l=10u $ 2.7 kohm differential

* coupling to the output bases, 0.6 pf
xcb_p sum_p g_p cap_cmim w=20u l=20u
xcb_n sum_n g_n cap_cmim w=20u l=20u
xrg_p vb_on g_p gnd rppd w=0.5u l=1.85u
xrg_n vb_on g_n gnd rppd w=0.5u l=1.85u

* common-emitter pair
* nx = 6 at 6 ma keeps the current density of the first cut, and the 50 % more current
* holds the output 1 db point at the fast cold corner, where the gain is highest
xq_p o_p g_p e_p gnd npn13G2 Nx=6
xq_n o_n g_n e_n gnd npn13G2 Nx=6
xre_p e_p tail gnd rsil w=4u l=1.5u $ 4.7 ohm
xre_n e_n tail gnd rsil w=4u l=1.5u

* neutralisation
* the cross-coupled 12 ff cancels most of the pair's base-collector capacitance, so the
* sum node no longer sees a miller load that follows the hbt corner. 16 ff, the full
* capacitance at tt, over-neutralises the fast corner and gave |s22| of 1.7 near 70 ghz.
xcn_p o_p g_n cap_cmim w=2.75u l=2.75u
xcn_n o_n g_p cap_cmim w=2.75u l=2.75u

* tail, 48 bias units as eight nx = 6 devices
xqt1 tail vb_tail t1 gnd npn13G2 Nx=6
xqt2 tail vb_tail t2 gnd npn13G2 Nx=6
xqt3 tail vb_tail t3 gnd npn13G2 Nx=6
xqt4 tail vb_tail t4 gnd npn13G2 Nx=6
xqt5 tail vb_tail t5 gnd npn13G2 Nx=6
xqt6 tail vb_tail t6 gnd npn13G2 Nx=6
xqt7 tail vb_tail t7 gnd npn13G2 Nx=6
xqt8 tail vb_tail t8 gnd npn13G2 Nx=6
xrt1 t1 gnd gnd rppd w=3u l=0.51u $ 67 ohm, a sixth of the 400 ohm unit
xrt2 t2 gnd gnd rppd w=3u l=0.51u
xrt3 t3 gnd gnd rppd w=3u l=0.51u
xrt4 t4 gnd gnd rppd w=3u l=0.51u
xrt5 t5 gnd gnd rppd w=3u l=0.51u
xrt6 t6 gnd gnd rppd w=3u l=0.51u
xrt7 t7 gnd gnd rppd w=3u l=0.51u
xrt8 t8 gnd gnd rppd w=3u l=0.51u

* collector load and back termination, 130 ohm a side
xlo_p o_p vcc gnd inductor l=150p cpar=4f
xlo_n o_n vcc gnd inductor l=150p cpar=4f
xro_p o_p vcc gnd rppd w=2u l=0.75u
xro_n o_n vcc gnd rppd w=2u l=0.75u

* output coupling, 0.6 pf
xco_p o_p out_p cap_cmim w=20u l=20u
xco_n o_n out_n cap_cmim w=20u l=20u
.ends output_stage
