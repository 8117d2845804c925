onevane model: input compression at 60 ghz in every state, by transient
* the model command adds the compiled model and its fitted card, channel_card

.control
pre_osdi onevane.osdi
.endc

* 100 ohm differential source and load
vsp sp 0 dc 0 sin(0 0.01 60e9)
vsn sn 0 dc 0 sin(0 -0.01 60e9)
rsp sp in_p 50
rsn sn in_n 50
rlp out_p 0 50
rln out_n 0 50

vs0 state0 0 0
vs1 state1 0 0
vs2 state2 0 0
vs3 state3 0 0

nchan in_p in_n out_p out_n state0 state1 state2 state3 channel_card

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let level = 1.2

* available power -24 to +4 dbm in 2 db steps, as in the transistor bench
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
  let step = 0
  while step < 15
    let pin_dbm = -24 + 2 * step
    let amplitude = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10)) / 2
    let negative = -amplitude
    alter @vsp[sin] = [ 0 $&amplitude 60e9 ]
    alter @vsn[sin] = [ 0 $&negative 60e9 ]
    tran 0.5p 300p 0 0.5p
    let vsrc = v(sp) - v(sn)
    let vout = v(out_p) - v(out_n)
    wrdata tone_{$&k}_{$&step}.txt vsrc vout
    destroy
    setplot const
    let step = step + 1
  end
  let k = k + 1
end
.endc
.end
