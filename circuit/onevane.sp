* onevane receive channel: bias, input pair, quarter-wave section, steering array,
* base drivers and output stage, with the emitter-pair shunt inductors and the
* estimated wire loads between the blocks
.subckt onevane in_p in_n out_p out_n vcc vdd_dig gnd
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8

* input pair and quarter-wave section
xgm in_p in_n i_p i_n qa_p qa_n vcc gnd vb_in vb_tail input_gm
xqw qa_p qa_n q_p q_n gnd quarter_wave

* emitter-pair shunt inductors, equal on both paths
* they resonate about 20 ff of differential node capacitance at 60 ghz, the extracted
* buses included, so the i and q paths both see the real common-base load and their
* phase slopes cancel.
xlsh_i i_p i_n gnd inductor l=350p cpar=4f
xlsh_q q_p q_n gnd inductor l=350p cpar=4f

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
xout sum_p sum_n out_p out_n vcc gnd vb_on vb_tail output_stage

* steering array and bias, after every self-heating npn13G2
* ngspice evaluates the instances in reverse order, and a selft = 0 device takes the
* temperature rise of the device evaluated just before it, so the fixed dtemp devices
* of these two blocks must come last.
xarray i_p i_n q_p q_n sum_p sum_n vcc gnd vb_on vb_off
+ bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 bi8 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 vga_array
xbias vcc gnd vb_tail vb_in vb_on vb_off bias

* estimated wire loads outside the drawn array
* the array's extraction holds its own buses, straps and base tracks, so these are
* only the routes from the input pair, the pi section, the base drivers and the output
* stage to the array's edge
cw_ip i_p gnd 3f
cw_in i_n gnd 3f
cw_qap qa_p gnd 4f
cw_qan qa_n gnd 4f
cw_qp q_p gnd 3f
cw_qn q_n gnd 3f
cw_sp sum_p gnd 5f
cw_sn sum_n gnd 5f
cw_op out_p gnd 5f
cw_on out_n gnd 5f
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
.ends onevane
