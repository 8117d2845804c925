onevane model block: input pair, from the 100 ohm source into held collectors
* the model command adds the corner, the cells and v_col, the collector level of the paths
* block, and takes the routes' and capacitors' values from the channel

xgm gm_in_p gm_in_n gm_i_p gm_i_n gm_q_p gm_q_n vcc 0 vb_in vb_tail input_gm

* input routes
xw_in_p in_p gm_in_p 0 route values=channel
xw_in_n in_n gm_in_n 0 route values=channel

* bias last, after every self-heating npn13g2, as in the channel
xbias vcc 0 vb_tail vb_in vb_on vb_off bias

* supplies through the bond wires, with the channel's decoupling
.include $ROOT/bench/supply.sp
xdec vcc vdd_dig 0 decoupling

* 100 ohm differential source
vin_p sp 0 dc 0 ac 0 sin(0 0 60e9)
vin_n sn 0 dc 0 ac 0 sin(0 0 60e9)
rin_p sp in_p 50
rin_n sn in_n 50

* collectors held at the level they have in the paths block
vc_ip gm_i_p 0 dc {v_col} ac 0
vc_in gm_i_n 0 dc {v_col} ac 0
vc_qp gm_q_p 0 dc {v_col} ac 0
vc_qn gm_q_n 0 dc {v_col} ac 0

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* one half's collector current per side
op
let half_current = -i(vc_ip)
let tail_voltage = v(xgm.tail)
wrdata front_op.txt half_current tail_voltage

* input admittance and transconductance
alter vin_p ac = 0.5
alter vin_n acphase = 180
alter vin_n ac = 0.5
ac lin 11 50e9 70e9
let vd = v(in_p) - v(in_n)
let iin = -(i(vin_p) - i(vin_n))/2
let ii = -(i(vc_ip) - i(vc_in))/2
let iq = -(i(vc_qp) - i(vc_qn))/2
wrdata front_in.txt vd iin ii iq
destroy

* collector output admittance, input on its source
alter vin_p ac = 0
alter vin_n ac = 0
alter vc_ip ac = 0.5
alter vc_in acphase = 180
alter vc_in ac = 0.5
ac lin 11 50e9 70e9
let ii = -(i(vc_ip) - i(vc_in))/2
wrdata front_out.txt ii
destroy
alter vc_ip ac = 0
alter vc_in ac = 0

* large signal, available power -24 to +4 dbm in 2 db steps
option method=trap
setplot const
let step = 0
while step < 15
  let pin_dbm = -24 + 2 * step
  let amplitude = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10)) / 2
  let negative = -amplitude
  alter @vin_p[sin] = [ 0 $&amplitude 60e9 ]
  alter @vin_n[sin] = [ 0 $&negative 60e9 ]
  tran 0.5p 300p 0 0.5p
  let vd = v(in_p) - v(in_n)
  let ii = -(i(vc_ip) - i(vc_in))/2
  wrdata front_tone_{$&step}.txt vd ii
  destroy
  setplot const
  let step = step + 1
end
.endc
.end
