onevane mixed-mode stability of the 16 states, 1 to 200 ghz at 100 points a decade
.include $ROOT/circuit/onevane.sp
.include $ROOT/bench/supply.sp

* four single-ended 50 ohm ports, driven one at a time
vport1 drive1 0 dc 0 ac 0
vport2 drive2 0 dc 0 ac 0
vport3 drive3 0 dc 0 ac 0
vport4 drive4 0 dc 0 ac 0
rport1 drive1 in_p 50
rport2 drive2 in_n 50
rport3 drive3 out_p 50
rport4 drive4 out_n 50

xdut in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane

* control levels, set for each state below
.param word_i=0 word_q=0
.include $ROOT/bench/controls.sp

* noopiter: plain newton from the junction guess never converges with the level shifters
* and bias loops, and gmin stepping goes better from the guess than from its last iterate
.options method=gear reltol=1e-4 noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save in_p in_n out_p out_n

* control words of states 0 to 15, bit 3(n-1) straight, +1 crossed, +2 dump
compose word_i values 73 73 265 289 292 290 274 146 146 146 274 290 292 289 265 73
compose word_q values 292 289 265 73 73 73 265 289 292 290 274 146 146 146 274 290
let level = @vdig[dc]

let k = 0
while k < 16
  let wi = word_i[$&k]
  let wq = word_q[$&k]
  let bit = level * (floor(wi / 1) - 2 * floor(wi / 2))
  alter vci0 dc = $&bit
  let bit = level * (floor(wi / 2) - 2 * floor(wi / 4))
  alter vci1 dc = $&bit
  let bit = level * (floor(wi / 4) - 2 * floor(wi / 8))
  alter vci2 dc = $&bit
  let bit = level * (floor(wi / 8) - 2 * floor(wi / 16))
  alter vci3 dc = $&bit
  let bit = level * (floor(wi / 16) - 2 * floor(wi / 32))
  alter vci4 dc = $&bit
  let bit = level * (floor(wi / 32) - 2 * floor(wi / 64))
  alter vci5 dc = $&bit
  let bit = level * (floor(wi / 64) - 2 * floor(wi / 128))
  alter vci6 dc = $&bit
  let bit = level * (floor(wi / 128) - 2 * floor(wi / 256))
  alter vci7 dc = $&bit
  let bit = level * (floor(wi / 256) - 2 * floor(wi / 512))
  alter vci8 dc = $&bit
  let bit = level * (floor(wq / 1) - 2 * floor(wq / 2))
  alter vcq0 dc = $&bit
  let bit = level * (floor(wq / 2) - 2 * floor(wq / 4))
  alter vcq1 dc = $&bit
  let bit = level * (floor(wq / 4) - 2 * floor(wq / 8))
  alter vcq2 dc = $&bit
  let bit = level * (floor(wq / 8) - 2 * floor(wq / 16))
  alter vcq3 dc = $&bit
  let bit = level * (floor(wq / 16) - 2 * floor(wq / 32))
  alter vcq4 dc = $&bit
  let bit = level * (floor(wq / 32) - 2 * floor(wq / 64))
  alter vcq5 dc = $&bit
  let bit = level * (floor(wq / 64) - 2 * floor(wq / 128))
  alter vcq6 dc = $&bit
  let bit = level * (floor(wq / 128) - 2 * floor(wq / 256))
  alter vcq7 dc = $&bit
  let bit = level * (floor(wq / 256) - 2 * floor(wq / 512))
  alter vcq8 dc = $&bit

  * column j of s from port j driven by 1 v through its 50 ohm, s = 2v less 1 on the driven port
  alter vport1 acmag = 1
  ac dec 100 1e9 200e9
  let s11 = 2 * v(in_p) - 1
  let s21 = 2 * v(in_n)
  let s31 = 2 * v(out_p)
  let s41 = 2 * v(out_n)
  wrdata port1_{$&k}.txt s11 s21 s31 s41
  destroy
  setplot const
  alter vport1 acmag = 0

  alter vport2 acmag = 1
  ac dec 100 1e9 200e9
  let s12 = 2 * v(in_p)
  let s22 = 2 * v(in_n) - 1
  let s32 = 2 * v(out_p)
  let s42 = 2 * v(out_n)
  wrdata port2_{$&k}.txt s12 s22 s32 s42
  destroy
  setplot const
  alter vport2 acmag = 0

  alter vport3 acmag = 1
  ac dec 100 1e9 200e9
  let s13 = 2 * v(in_p)
  let s23 = 2 * v(in_n)
  let s33 = 2 * v(out_p) - 1
  let s43 = 2 * v(out_n)
  wrdata port3_{$&k}.txt s13 s23 s33 s43
  destroy
  setplot const
  alter vport3 acmag = 0

  alter vport4 acmag = 1
  ac dec 100 1e9 200e9
  let s14 = 2 * v(in_p)
  let s24 = 2 * v(in_n)
  let s34 = 2 * v(out_p)
  let s44 = 2 * v(out_n) - 1
  wrdata port4_{$&k}.txt s14 s24 s34 s44
  destroy
  setplot const
  alter vport4 acmag = 0

  let k = k + 1
end
.endc
.end
