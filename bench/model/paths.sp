onevane model block: steering array, base drivers and quarter-wave section
* the model command adds the corner and the cells, and takes the inductors', routes' and
* capacitors' values from the channel

xqw qa_p qa_n qw_p qw_n 0 quarter_wave

* routes from the input pair's collectors and the pi section to the emitter pairs
xw_i_p gm_i_p i_p 0 route values=channel
xw_i_n gm_i_n i_n 0 route values=channel
xw_qa_p gm_q_p qa_p 0 route values=channel
xw_qa_n gm_q_n qa_n 0 route values=channel
xw_q_p qw_p q_p 0 route values=channel
xw_q_n qw_n q_n 0 route values=channel

* emitter-pair shunt inductors on their feed routes
xw_sh_i_p i_p sh_i_p 0 route values=channel
xw_sh_i_n i_n sh_i_n 0 route values=channel
xw_sh_q_p q_p sh_q_p 0 route values=channel
xw_sh_q_n q_n sh_q_n 0 route values=channel
xlsh_i sh_i_p sh_i_n 0 inductor values=channel
xlsh_q sh_q_p sh_q_n 0 inductor values=channel

xdi0 ctl_i0 bi0 vb_on vb_off vcc vdd_dig 0 base_driver
xdi1 ctl_i1 bi1 vb_on vb_off vcc vdd_dig 0 base_driver
xdi2 ctl_i2 bi2 vb_on vb_off vcc vdd_dig 0 base_driver
xdi3 ctl_i3 bi3 vb_on vb_off vcc vdd_dig 0 base_driver
xdi4 ctl_i4 bi4 vb_on vb_off vcc vdd_dig 0 base_driver
xdi5 ctl_i5 bi5 vb_on vb_off vcc vdd_dig 0 base_driver
xdi6 ctl_i6 bi6 vb_on vb_off vcc vdd_dig 0 base_driver
xdi7 ctl_i7 bi7 vb_on vb_off vcc vdd_dig 0 base_driver
xdi8 ctl_i8 bi8 vb_on vb_off vcc vdd_dig 0 base_driver
xdq0 ctl_q0 bq0 vb_on vb_off vcc vdd_dig 0 base_driver
xdq1 ctl_q1 bq1 vb_on vb_off vcc vdd_dig 0 base_driver
xdq2 ctl_q2 bq2 vb_on vb_off vcc vdd_dig 0 base_driver
xdq3 ctl_q3 bq3 vb_on vb_off vcc vdd_dig 0 base_driver
xdq4 ctl_q4 bq4 vb_on vb_off vcc vdd_dig 0 base_driver
xdq5 ctl_q5 bq5 vb_on vb_off vcc vdd_dig 0 base_driver
xdq6 ctl_q6 bq6 vb_on vb_off vcc vdd_dig 0 base_driver
xdq7 ctl_q7 bq7 vb_on vb_off vcc vdd_dig 0 base_driver
xdq8 ctl_q8 bq8 vb_on vb_off vcc vdd_dig 0 base_driver

* base tracks
cw_bi0 bi0 0 values=channel
cw_bi1 bi1 0 values=channel
cw_bi2 bi2 0 values=channel
cw_bi3 bi3 0 values=channel
cw_bi4 bi4 0 values=channel
cw_bi5 bi5 0 values=channel
cw_bi6 bi6 0 values=channel
cw_bi7 bi7 0 values=channel
cw_bi8 bi8 0 values=channel
cw_bq0 bq0 0 values=channel
cw_bq1 bq1 0 values=channel
cw_bq2 bq2 0 values=channel
cw_bq3 bq3 0 values=channel
cw_bq4 bq4 0 values=channel
cw_bq5 bq5 0 values=channel
cw_bq6 bq6 0 values=channel
cw_bq7 bq7 0 values=channel
cw_bq8 bq8 0 values=channel

* the input pair's own collectors bias the array through 1 h feeds, open at 60 ghz, so
* that the drives below see no collector capacitance: the fit adds it from the input
* pair block
xgm in_p in_n col_ip col_in col_qp col_qn vcc 0 vb_in vb_tail input_gm
rin_p in_p 0 50
rin_n in_n 0 50
lfeed_ip col_ip gm_i_p 1
lfeed_in col_in gm_i_n 1
lfeed_qp col_qp gm_q_p 1
lfeed_qn col_qn gm_q_n 1

* array and bias last, after every self-heating npn13g2, as in the channel
xarray i_p i_n q_p q_n sum_p sum_n vcc 0 vb_on vb_off
+ bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 bi8 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8 vga_array
xbias vcc 0 vb_tail vb_in vb_on vb_off bias

* supplies through the bond wires, with the channel's decoupling
.include $ROOT/bench/supply.sp
xdec vcc vdd_dig 0 decoupling

* drives, one half's current into each path at the input pair's collectors
ii_p gm_i_p 0 dc 0 ac 0
ii_n gm_i_n 0 dc 0 ac 0
iq_p gm_q_p 0 dc 0 ac 0
iq_n gm_q_n 0 dc 0 ac 0

* sum nodes held at the supply
vs_p sum_p 0 dc {vdd} ac 0
vs_n sum_n 0 dc {vdd} ac 0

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

* i straight, i crossed, q straight and q crossed, each with the other path dumped
* the dumped path's residual is taken in the other path's straight state, and the
* sum-node load in both straight states
compose word_i values 73 146 292 292
compose word_q values 292 292 73 146
compose drive_i values 1 1 1 0
compose drive_q values 1 0 1 1
compose drive_s values 1 0 1 0
let level = @vdig[dc]

let k = 0
while k < 4
  let wi = word_i[$&k]
  let wq = word_q[$&k]
  let bit = level * (floor(wi / 1) - 2 * floor(wi / 2))
  alter vci0 dc = $&bit
  let bit = level * (floor(wq / 1) - 2 * floor(wq / 2))
  alter vcq0 dc = $&bit
  let bit = level * (floor(wi / 2) - 2 * floor(wi / 4))
  alter vci1 dc = $&bit
  let bit = level * (floor(wq / 2) - 2 * floor(wq / 4))
  alter vcq1 dc = $&bit
  let bit = level * (floor(wi / 4) - 2 * floor(wi / 8))
  alter vci2 dc = $&bit
  let bit = level * (floor(wq / 4) - 2 * floor(wq / 8))
  alter vcq2 dc = $&bit
  let bit = level * (floor(wi / 8) - 2 * floor(wi / 16))
  alter vci3 dc = $&bit
  let bit = level * (floor(wq / 8) - 2 * floor(wq / 16))
  alter vcq3 dc = $&bit
  let bit = level * (floor(wi / 16) - 2 * floor(wi / 32))
  alter vci4 dc = $&bit
  let bit = level * (floor(wq / 16) - 2 * floor(wq / 32))
  alter vcq4 dc = $&bit
  let bit = level * (floor(wi / 32) - 2 * floor(wi / 64))
  alter vci5 dc = $&bit
  let bit = level * (floor(wq / 32) - 2 * floor(wq / 64))
  alter vcq5 dc = $&bit
  let bit = level * (floor(wi / 64) - 2 * floor(wi / 128))
  alter vci6 dc = $&bit
  let bit = level * (floor(wq / 64) - 2 * floor(wq / 128))
  alter vcq6 dc = $&bit
  let bit = level * (floor(wi / 128) - 2 * floor(wi / 256))
  alter vci7 dc = $&bit
  let bit = level * (floor(wq / 128) - 2 * floor(wq / 256))
  alter vcq7 dc = $&bit
  let bit = level * (floor(wi / 256) - 2 * floor(wi / 512))
  alter vci8 dc = $&bit
  let bit = level * (floor(wq / 256) - 2 * floor(wq / 512))
  alter vcq8 dc = $&bit

  op
  let collector_level = v(gm_i_p)
  let half_current = i(lfeed_ip)
  wrdata paths_op_{$&k}.txt collector_level half_current

  * i path drive
  if drive_i[$&k] > 0
  alter ii_p ac = 0.5
  alter ii_n acphase = 180
  alter ii_n ac = 0.5
  ac lin 11 50e9 70e9
  let vi = v(gm_i_p) - v(gm_i_n)
  let isum = -(i(vs_p) - i(vs_n))/2
  wrdata drive_i_{$&k}.txt vi isum
  destroy
  alter ii_p ac = 0
  alter ii_n ac = 0
  end

  * q path drive
  if drive_q[$&k] > 0
  alter iq_p ac = 0.5
  alter iq_n acphase = 180
  alter iq_n ac = 0.5
  ac lin 11 50e9 70e9
  let vq = v(gm_q_p) - v(gm_q_n)
  let isum = -(i(vs_p) - i(vs_n))/2
  wrdata drive_q_{$&k}.txt vq isum
  destroy
  alter iq_p ac = 0
  alter iq_n ac = 0
  end

  * sum-node admittance of the array
  if drive_s[$&k] > 0
  alter vs_p ac = 0.5
  alter vs_n acphase = 180
  alter vs_n ac = 0.5
  ac lin 11 50e9 70e9
  let isum = -(i(vs_p) - i(vs_n))/2
  wrdata drive_s_{$&k}.txt isum
  destroy
  alter vs_p ac = 0
  alter vs_n ac = 0
  end

  setplot const
  let k = k + 1
end
.endc
.end
