onevane idle operating point from a settled transient
.include $ROOT/circuit/onevane.sp
.include $ROOT/bench/supply.sp

* 100 ohm differential source and load
vsp sp 0 dc 0
vsn sn 0 dc 0
rsp sp in_p 50
rsn sn in_n 50
rlp out_p 0 50
rln out_n 0 50

xdut in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane

* state 0, the reset state
.param word_i=73 word_q=292
.include $ROOT/bench/controls.sp

* noopiter: at tt plain newton and the stepping from its iterate both fail, and the run
* fell back to a transient operating point; gmin stepping from the junction guess converges
.options method=gear reltol=1e-4 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

tran 1n 200n

* power at the pads, bond wires included
let vcc_pad = v(vcc_pad)
let icc = -i(vsup)
let vdig_pad = v(vdig_pad)
let idig = -i(vdig)
wrdata supply.txt vcc_pad icc vdig_pad idig

* every npn13G2, one vector for each set of devices on the same nodes
let vce_steer_sum_p_i_p = v(xdut.sum_p) - v(xdut.i_p)
let vce_steer_sum_p_i_n = v(xdut.sum_p) - v(xdut.i_n)
let vce_steer_sum_p_q_p = v(xdut.sum_p) - v(xdut.q_p)
let vce_steer_sum_p_q_n = v(xdut.sum_p) - v(xdut.q_n)
let vce_steer_sum_n_i_p = v(xdut.sum_n) - v(xdut.i_p)
let vce_steer_sum_n_i_n = v(xdut.sum_n) - v(xdut.i_n)
let vce_steer_sum_n_q_p = v(xdut.sum_n) - v(xdut.q_p)
let vce_steer_sum_n_q_n = v(xdut.sum_n) - v(xdut.q_n)
let vce_steer_vcc_i_p = v(vcc) - v(xdut.i_p)
let vce_steer_vcc_i_n = v(vcc) - v(xdut.i_n)
let vce_steer_vcc_q_p = v(vcc) - v(xdut.q_p)
let vce_steer_vcc_q_n = v(vcc) - v(xdut.q_n)
let vce_input_ip = v(xdut.gm_i_p) - v(xdut.xgm.e_p)
let vce_input_qp = v(xdut.gm_q_p) - v(xdut.xgm.e_p)
let vce_input_in = v(xdut.gm_i_n) - v(xdut.xgm.e_n)
let vce_input_qn = v(xdut.gm_q_n) - v(xdut.xgm.e_n)
let vce_input_tail1 = v(xdut.xgm.tail) - v(xdut.xgm.t1)
let vce_input_tail2 = v(xdut.xgm.tail) - v(xdut.xgm.t2)
let vce_input_tail3 = v(xdut.xgm.tail) - v(xdut.xgm.t3)
let vce_input_tail4 = v(xdut.xgm.tail) - v(xdut.xgm.t4)
let vce_output_p = v(xdut.xout.o_p) - v(xdut.xout.e_p)
let vce_output_n = v(xdut.xout.o_n) - v(xdut.xout.e_n)
let vce_output_tail1 = v(xdut.xout.tail) - v(xdut.xout.t1)
let vce_output_tail2 = v(xdut.xout.tail) - v(xdut.xout.t2)
let vce_output_tail3 = v(xdut.xout.tail) - v(xdut.xout.t3)
let vce_output_tail4 = v(xdut.xout.tail) - v(xdut.xout.t4)
let vce_output_tail5 = v(xdut.xout.tail) - v(xdut.xout.t5)
let vce_output_tail6 = v(xdut.xout.tail) - v(xdut.xout.t6)
let vce_output_tail7 = v(xdut.xout.tail) - v(xdut.xout.t7)
let vce_output_tail8 = v(xdut.xout.tail) - v(xdut.xout.t8)
let vce_bias_core_unit = v(xdut.xbias.base)
let vce_bias_core_ratio = v(xdut.xbias.xcore.drop) - v(xdut.xbias.ptat_top)
let vce_bias_copy = v(xdut.xbias.drop) - v(xdut.xbias.copy)
let vce_bias_follower = v(vcc) - v(xdut.xbias.ref_in)
let vce_bias_cascode = v(xdut.xbias.top) - v(xdut.xbias.xtail.mid)
let vce_bias_replica = v(xdut.xbias.xtail.mid) - v(xdut.xbias.xtail.emit)
let vce_bias_helper = v(xdut.xbias.xtail.drop) - v(xdut.vb_tail)
wrdata vce.txt vce_bias_core_unit vce_bias_core_ratio vce_bias_copy vce_bias_follower vce_bias_cascode vce_bias_replica vce_bias_helper vce_steer_sum_p_i_p vce_steer_sum_p_i_n vce_steer_sum_p_q_p vce_steer_sum_p_q_n vce_steer_sum_n_i_p vce_steer_sum_n_i_n vce_steer_sum_n_q_p vce_steer_sum_n_q_n vce_steer_vcc_i_p vce_steer_vcc_i_n vce_steer_vcc_q_p vce_steer_vcc_q_n vce_input_ip vce_input_qp vce_input_in vce_input_qn vce_input_tail1 vce_input_tail2 vce_input_tail3 vce_input_tail4 vce_output_p vce_output_n vce_output_tail1 vce_output_tail2 vce_output_tail3 vce_output_tail4 vce_output_tail5 vce_output_tail6 vce_output_tail7 vce_output_tail8

* input pair base-collector and the rails
let vbc_input_p = v(xdut.xgm.b_p) - v(xdut.gm_i_p)
let vbc_input_n = v(xdut.xgm.b_n) - v(xdut.gm_i_n)
let vb_on = v(xdut.vb_on)
let vb_off = v(xdut.vb_off)
wrdata rails.txt vcc vb_on vb_off vbc_input_p vbc_input_n
.endc
.end
