onevane model: the verilog-a channel in the 16 states, 50 to 70 ghz
* the model command adds the compiled model and its fitted card, channel_card

.control
pre_osdi onevane.osdi
.endc

* 100 ohm differential source and load, as in the s-parameter bench
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp in_p 50
rsn sn in_n 50
rlp out_p 0 50
rln out_n 0 50

* state pins at the logic level
vs0 state0 0 0
vs1 state1 0 0
vs2 state2 0 0
vs3 state3 0 0

nchan in_p in_n out_p out_n state0 state1 state2 state3 channel_card

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let level = 1.2

let k = 0
while k < 16
  let bit = level * (floor(k / 1) - 2 * floor(k / 2))
  alter vs0 dc = $&bit
  let bit = level * (floor(k / 2) - 2 * floor(k / 4))
  alter vs1 dc = $&bit
  let bit = level * (floor(k / 4) - 2 * floor(k / 8))
  alter vs2 dc = $&bit
  let bit = level * (floor(k / 8) - 2 * floor(k / 16))
  alter vs3 dc = $&bit
  ac lin 21 50e9 70e9
  let s21 = 2 * (v(out_p) - v(out_n))
  wrdata model_{$&k}.txt s21
  destroy
  let k = k + 1
end
.endc
.end
