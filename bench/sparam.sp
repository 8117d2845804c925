onevane s-parameters of the 16 states, 57 to 64 ghz
.include $ROOT/circuit/onevane.sp

* supplies
vsup vcc 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* 100 ohm differential source and load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp in_p 50
rsn sn in_n 50
rlp out_p 0 50
rln out_n 0 50

xdut in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane

* registered control levels through a logic cell's output resistance
vci0 di0 0 0
vci1 di1 0 0
vci2 di2 0 0
vci3 di3 0 0
vci4 di4 0 0
vci5 di5 0 0
vci6 di6 0 0
vci7 di7 0 0
vci8 di8 0 0
vcq0 dq0 0 0
vcq1 dq1 0 0
vcq2 dq2 0 0
vcq3 dq3 0 0
vcq4 dq4 0 0
vcq5 dq5 0 0
vcq6 dq6 0 0
vcq7 dq7 0 0
vcq8 dq8 0 0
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

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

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
  ac lin 8 57e9 64e9
  let s21 = 2 * (v(out_p) - v(out_n))
  wrdata s21_{$&k}.txt s21
  destroy
  setplot const
  let k = k + 1
end
.endc
.end
