onevane model block: sum-node load and output stage into 100 ohm
* the model command adds the corner and the cells, and takes the routes' and capacitors'
* values from the channel

xout os_sum_p os_sum_n os_out_p os_out_n vcc 0 vb_on vb_tail output_stage

* routes from the array's sum nets and to the output
xw_sum_p sum_p os_sum_p 0 route values=channel
xw_sum_n sum_n os_sum_n 0 route values=channel
xw_out_p os_out_p out_p 0 route values=channel
xw_out_n os_out_n out_n 0 route values=channel

* bias last, after every self-heating npn13g2, as in the channel
xbias vcc 0 vb_tail vb_in vb_on vb_off bias

* supplies through the bond wires, with the channel's decoupling
.include $ROOT/bench/supply.sp
xdec vcc vdd_dig 0 decoupling

* sum nets driven at the supply level, at the array's edge
vs_p sum_p 0 dc {vdd} ac 0 sin({vdd} 0 60e9)
vs_n sum_n 0 dc {vdd} ac 0 sin({vdd} 0 60e9)

* 100 ohm differential load, also the reverse drive
rlp out_p lp 50
rln out_n ln 50
vlp lp 0 dc 0 ac 0
vln ln 0 dc 0 ac 0

* noopiter: plain newton from the junction guess never converges with the level shifters
* and bias loops, and gmin stepping goes better from the guess than from its last iterate
.options method=gear reltol=1e-4 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* one side's collector current
op
let side_current = @q.xout.xq_p.qnpn13g2[ic]
wrdata output_op.txt side_current

* input admittance and voltage gain into the load
alter vs_p ac = 0.5
alter vs_n acphase = 180
alter vs_n ac = 0.5
ac lin 11 50e9 70e9
let vs = v(sum_p) - v(sum_n)
let isum = -(i(vs_p) - i(vs_n))/2
let vo = v(out_p) - v(out_n)
wrdata output_fwd.txt vs isum vo
destroy

* output admittance, sum nodes held
alter vs_p ac = 0
alter vs_n ac = 0
alter vlp ac = 0.5
alter vln acphase = 180
alter vln ac = 0.5
ac lin 11 50e9 70e9
let vo = v(out_p) - v(out_n)
let io = -(i(vlp) - i(vln))/2
wrdata output_rev.txt vo io
destroy
alter vlp ac = 0
alter vln ac = 0

* large signal, 10 to 800 mv differential on the sum nodes in 15 steps
option method=trap
setplot const
let level = @vsup[dc]
let step = 0
while step < 15
  let amplitude = 0.005 * 80^(step / 14)
  alter @vs_p[sin] = [ $&level $&amplitude 60e9 ]
  let negative = -amplitude
  alter @vs_n[sin] = [ $&level $&negative 60e9 ]
  tran 0.5p 300p 0 0.5p
  let vs = v(sum_p) - v(sum_n)
  let vo = v(out_p) - v(out_n)
  wrdata output_tone_{$&step}.txt vs vo
  destroy
  setplot const
  let step = step + 1
end
.endc
.end
