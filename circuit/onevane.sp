* onevane receive channel: bias, input pair, quarter-wave section, steering array,
* base drivers and output stage, with the emitter-pair shunt inductors, the routes of the
* floor plan between the blocks and the supply decoupling
.subckt onevane in_p in_n out_p out_n vcc vdd_dig gnd
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8

* input pair and quarter-wave section
xgm gm_in_p gm_in_n gm_i_p gm_i_n gm_q_p gm_q_n vcc gnd vb_in vb_tail input_gm
xqw qa_p qa_n qw_p qw_n gnd quarter_wave

* emitter-pair shunt inductors, equal on both paths
* they resonate the emitter nodes at 60 ghz with the extracted buses and the routes, so
* the i and q paths both see the real common-base load and their phase slopes cancel.
xlsh_i sh_i_p sh_i_n gnd inductor outer=72u width=6u spacing=2u turns=2 differential=1
xlsh_q sh_q_p sh_q_n gnd inductor outer=72u width=6u spacing=2u turns=2 differential=1

* base drivers
xdi0 ctl_i0 bi0 vb_on vb_off vcc vdd_dig gnd base_driver
xdi1 ctl_i1 bi1 vb_on vb_off vcc vdd_dig gnd base_driver
xdi2 ctl_i2 bi2 vb_on vb_off vcc vdd_dig gnd base_driver
xdi3 ctl_i3 bi3 vb_on vb_off vcc vdd_dig gnd base_driver
xdi4 ctl_i4 bi4 vb_on vb_off vcc vdd_dig gnd base_driver
xdi5 ctl_i5 bi5 vb_on vb_off vcc vdd_dig gnd base_driver
xdi6 ctl_i6 bi6 vb_on vb_off vcc vdd_dig gnd base_driver
xdi7 ctl_i7 bi7 vb_on vb_off vcc vdd_dig gnd base_driver
xdi8 ctl_i8 bi8 vb_on vb_off vcc vdd_dig gnd base_driver
xdq0 ctl_q0 bq0 vb_on vb_off vcc vdd_dig gnd base_driver
xdq1 ctl_q1 bq1 vb_on vb_off vcc vdd_dig gnd base_driver
xdq2 ctl_q2 bq2 vb_on vb_off vcc vdd_dig gnd base_driver
xdq3 ctl_q3 bq3 vb_on vb_off vcc vdd_dig gnd base_driver
xdq4 ctl_q4 bq4 vb_on vb_off vcc vdd_dig gnd base_driver
xdq5 ctl_q5 bq5 vb_on vb_off vcc vdd_dig gnd base_driver
xdq6 ctl_q6 bq6 vb_on vb_off vcc vdd_dig gnd base_driver
xdq7 ctl_q7 bq7 vb_on vb_off vcc vdd_dig gnd base_driver
xdq8 ctl_q8 bq8 vb_on vb_off vcc vdd_dig gnd base_driver

* output stage
xout os_sum_p os_sum_n os_out_p os_out_n vcc gnd vb_on vb_tail output_stage

* steering array and bias, after every self-heating npn13G2
* ngspice evaluates the instances in reverse order, and a selft = 0 device takes the
* temperature rise of the device evaluated just before it, so the fixed dtemp devices
* of these two blocks must come last.
xarray i_p i_n q_p q_n sum_p sum_n vcc gnd vb_on vb_off
+ bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 bi8 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 vga_array
xbias vcc gnd vb_tail vb_in vb_on vb_off bias

* routes of the floor plan
* the sum nets leave the drawn array at its top and bottom edges and meet the output
* stage beside the array's middle, so their lengths differ as drawn
xw_in_p in_p gm_in_p gnd route length=20u
xw_in_n in_n gm_in_n gnd route length=20u
xw_i_p gm_i_p i_p gnd route length=40u
xw_i_n gm_i_n i_n gnd route length=40u
xw_qa_p gm_q_p qa_p gnd route length=30u
xw_qa_n gm_q_n qa_n gnd route length=30u
xw_q_p qw_p q_p gnd route length=40u
xw_q_n qw_n q_n gnd route length=40u
xw_sh_i_p i_p sh_i_p gnd route length=20u
xw_sh_i_n i_n sh_i_n gnd route length=20u
xw_sh_q_p q_p sh_q_p gnd route length=20u
xw_sh_q_n q_n sh_q_n gnd route length=20u
xw_sum_p sum_p os_sum_p gnd route length=30u
xw_sum_n sum_n os_sum_n gnd route length=20u
xw_out_p os_out_p out_p gnd route length=20u
xw_out_n os_out_n out_n gnd route length=20u

* base tracks from the drivers to the array's edge
cw_bi0 bi0 gnd 2f
cw_bi1 bi1 gnd 2f
cw_bi2 bi2 gnd 2f
cw_bi3 bi3 gnd 2f
cw_bi4 bi4 gnd 2f
cw_bi5 bi5 gnd 2f
cw_bi6 bi6 gnd 2f
cw_bi7 bi7 gnd 2f
cw_bi8 bi8 gnd 2f
cw_bq0 bq0 gnd 2f
cw_bq1 bq1 gnd 2f
cw_bq2 bq2 gnd 2f
cw_bq3 bq3 gnd 2f
cw_bq4 bq4 gnd 2f
cw_bq5 bq5 gnd 2f
cw_bq6 bq6 gnd 2f
cw_bq7 bq7 gnd 2f
cw_bq8 bq8 gnd 2f

* supply decoupling, damped against the bond wires
xdec vcc vdd_dig gnd decoupling
.ends onevane
