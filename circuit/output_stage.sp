* sum-node load and neutralised common-emitter output pair
* sum_outer is the outer size of each sum-node spiral and cm_length the length of the
* centre-tap resistor, the common-mode damping of the sum node
.subckt output_stage sum_p sum_n out_p out_n vcc gnd vb_on vb_tail sum_outer=37u cm_length=4.5u

* sum-node load
* one-turn spirals, 8 um wide at 2 um spacing, 40 ph each at 37 um. with the extracted
* array and the routes they centre the tank near 61 ghz at tt. the resistor shares the
* real part with the spirals' loss, the output bases and the array.
xls_p sum_p centre gnd inductor outer={sum_outer} width=8u spacing=2u turns=1
xls_n sum_n centre gnd inductor outer={sum_outer} width=8u spacing=2u turns=1
xrs sum_p sum_n gnd rppd w=1u l=5.5u $ 1.5 kohm differential
xrcm centre vcc gnd rsil w=4u l={cm_length} $ 10 ohm, damps the tank in common mode only

* coupling to the output bases, 0.6 pf
* 600 ohm to vb_on also damps the bases in common mode
xcb_p g_p feed_p gnd cap_rfcmim w=20u l=20u
xcb_n g_n feed_n gnd cap_rfcmim w=20u l=20u
xrg_p vb_on g_p gnd rppd w=0.5u l=0.9u
xrg_n vb_on g_n gnd rppd w=0.5u l=0.9u

* common-emitter pair
* nx = 8 at 8 ma keeps the current density of the first cut. the current holds the output
* 1 db point at fast_cold, where the gain is highest, and the gain at slow_hot.
* 3.6 ohm base stoppers damp the pair's common mode near 150 ghz.
* selft = 0 with the rise at tt (8.8 mw at 1.75 k/mw), as in input_gm, on the tail too.
xrbs_p g_p b_p gnd rsil w=4u l=0.8u
xrbs_n g_n b_n gnd rsil w=4u l=0.8u
xq_p o_p b_p e_p gnd npn13G2 Nx=8 selft=0 dtemp=15.4
xq_n o_n b_n e_n gnd npn13G2 Nx=8 selft=0 dtemp=15.4
xre_p e_p emitters gnd rsil w=8u l=2.7u $ 3.5 ohm, 8 um wide for the 2 ma/um limit of rsil at fast_hot
xre_n e_n emitters gnd rsil w=8u l=2.7u

* neutralisation
* the cross-coupled 16 ff cancels most of the pair's base-collector capacitance, so the
* sum node sees no miller load that follows the hbt corner. the full capacitance at tt
* over-neutralises the fast corner.
xcn_p o_p b_n cap_cmim w=3.15u l=3.15u
xcn_n o_n b_p cap_cmim w=3.15u l=3.15u

* tail damping
* a capacitive tail gives the pair a negative common-mode resistance, which rang with the
* base coupling and the feed route near 140 ghz. the tail devices' collector capacitance
* would swamp the damper there, so they sit behind 25 ohm and the emitters see 5 ohm
* through 0.6 pf. the emitter node carries no differential current.
xrtd emitters damp gnd rsil w=4u l=1.6u
xctd damp gnd gnd cap_rfcmim w=20u l=20u
xrti emitters tail gnd rppd w=28u l=2.4u $ 0.4 v at 16 ma, 28 um wide for the 1.2 ma/um limit of rppd at fast_hot

* tail, 64 bias units as eight nx = 8 devices
xqt1 tail vb_tail t1 gnd npn13G2 Nx=8 selft=0 dtemp=2.9
xqt2 tail vb_tail t2 gnd npn13G2 Nx=8 selft=0 dtemp=2.9
xqt3 tail vb_tail t3 gnd npn13G2 Nx=8 selft=0 dtemp=2.9
xqt4 tail vb_tail t4 gnd npn13G2 Nx=8 selft=0 dtemp=2.9
xqt5 tail vb_tail t5 gnd npn13G2 Nx=8 selft=0 dtemp=2.9
xqt6 tail vb_tail t6 gnd npn13G2 Nx=8 selft=0 dtemp=2.9
xqt7 tail vb_tail t7 gnd npn13G2 Nx=8 selft=0 dtemp=2.9
xqt8 tail vb_tail t8 gnd npn13G2 Nx=8 selft=0 dtemp=2.9
xrt1 t1 gnd gnd rppd w=4u l=0.51u $ 50 ohm, an eighth of the 400 ohm unit
xrt2 t2 gnd gnd rppd w=4u l=0.51u
xrt3 t3 gnd gnd rppd w=4u l=0.51u
xrt4 t4 gnd gnd rppd w=4u l=0.51u
xrt5 t5 gnd gnd rppd w=4u l=0.51u
xrt6 t6 gnd gnd rppd w=4u l=0.51u
xrt7 t7 gnd gnd rppd w=4u l=0.51u
xrt8 t8 gnd gnd rppd w=4u l=0.51u

* collector load and back termination, 130 ohm a side
* two-turn spirals, 152 ph at 54 um, fed from vcc at their common end
* below the band the port looks through the coupling into the spirals alone, so 3 ohm at
* the common end damps the common mode there. it carries no differential current. a larger
* drop lowers the collectors, and the added cbc moves the neutralisation off at 60 ghz.
xlo_p o_p load_centre gnd inductor outer=54u width=8u spacing=2u turns=2
xlo_n o_n load_centre gnd inductor outer=54u width=8u spacing=2u turns=2
xrlc load_centre vcc gnd rsil w=16u l=5.6u $ 16 um wide for both collectors' current at fast_hot
xro_p o_p vcc gnd rppd w=2u l=0.75u
xro_n o_n vcc gnd rppd w=2u l=0.75u

* output coupling, 0.6 pf
xco_p o_p out_p gnd cap_rfcmim w=20u l=20u
xco_n o_n out_n gnd cap_rfcmim w=20u l=20u

* routes from the sum-node spirals, at the array's corners, to the pair between them
xw_feed_p sum_p feed_p gnd route length=30u
xw_feed_n sum_n feed_n gnd route length=30u

* estimated loads of the nets inside the block
* the collector nets also carry the neutralisation feeds and the inductor taps
cw_sum_p sum_p gnd 3f
cw_sum_n sum_n gnd 3f
cw_g_p g_p gnd 3f
cw_g_n g_n gnd 3f
cw_o_p o_p gnd 4f
cw_o_n o_n gnd 4f
cw_e_p e_p gnd 2f
cw_e_n e_n gnd 2f
cw_emitters emitters gnd 4f
cw_tail tail gnd 6f
.ends output_stage
