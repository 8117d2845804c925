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

* state 2 (45 degrees)
.param word_i=265 word_q=265
.include $ROOT/bench/controls.sp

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
