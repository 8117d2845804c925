onevane input compression at 60 ghz in the 45 degree state, by transient
.include $ROOT/circuit/onevane.sp

* supplies
vsup vcc 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* 100 ohm differential source and load
vsp sp 0 dc 0 sin(0 0.01 60e9)
vsn sn 0 dc 0 sin(0 -0.01 60e9)
rsp sp in_p 50
rsn sn in_n 50
rlp out_p 0 50
rln out_n 0 50

xdut in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane

* state 2 (45 degrees) through a logic cell's output resistance
vci0 di0 0 {vdd_dig*1}
vci1 di1 0 0
vci2 di2 0 0
vci3 di3 0 {vdd_dig*1}
vci4 di4 0 0
vci5 di5 0 0
vci6 di6 0 0
vci7 di7 0 0
vci8 di8 0 {vdd_dig*1}
vcq0 dq0 0 {vdd_dig*1}
vcq1 dq1 0 0
vcq2 dq2 0 0
vcq3 dq3 0 {vdd_dig*1}
vcq4 dq4 0 0
vcq5 dq5 0 0
vcq6 dq6 0 0
vcq7 dq7 0 0
vcq8 dq8 0 {vdd_dig*1}
rci0 di0 ctl_i0 1k
rci1 di1 ctl_i1 1k
rci2 di2 ctl_i2 1k
rci3 di3 ctl_i3 1k
rci4 di4 ctl_i4 1k
rci5 di5 ctl_i5 1k
rci6 di6 ctl_i6 1k
rci7 di7 ctl_i7 1k
rci8 di8 ctl_i8 1k
rcq0 dq0 ctl_q0 1k
rcq1 dq1 ctl_q1 1k
rcq2 dq2 ctl_q2 1k
rcq3 dq3 ctl_q3 1k
rcq4 dq4 ctl_q4 1k
rcq5 dq5 ctl_q5 1k
rcq6 dq6 ctl_q6 1k
rcq7 dq7 ctl_q7 1k
rcq8 dq8 ctl_q8 1k

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* available power -24 to -2 dbm in 2 db steps, 100 ohm differential source
* trapezoidal integration at 0.5 ps keeps the 60 ghz tone within 0.1 db of the ac gain,
* where gear integration needs 0.2 ps
let step = 0
while step < 12
  let pin_dbm = -24 + 2 * step
  let amplitude = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10)) / 2
  let negative = -amplitude
  alter @vsp[sin] = [ 0 $&amplitude 60e9 ]
  alter @vsn[sin] = [ 0 $&negative 60e9 ]
  tran 0.5p 300p 0 0.5p
  let vsrc = v(sp) - v(sn)
  let vout = v(out_p) - v(out_n)
  wrdata tone_{$&step}.txt vsrc vout
  destroy
  setplot const
  let step = step + 1
end
.endc
.end
