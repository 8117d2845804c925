onevane input compression at 60 ghz in the 45 degree state, by transient
.include $ROOT/circuit/onevane.sp
.include $ROOT/bench/supply.sp

* 100 ohm differential source and load
* the tone rises over a raised-cosine ramp, so the coupling capacitors and the base bias
* settle from a clean start, and each level is fitted only after they have
.param amplitude=0.01 ramp=1n freq=60e9
.csparam tone_freq={freq}
bsp sp 0 v = amplitude*(time < ramp ? (1 - cos(pi*time/ramp))/2 : 1)*sin(2*pi*freq*time)
bsn sn 0 v = -amplitude*(time < ramp ? (1 - cos(pi*time/ramp))/2 : 1)*sin(2*pi*freq*time)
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
save v(sp) v(sn) v(out_p) v(out_n)

* available power in the 100 ohm differential source in dbm below 0, two small-signal
* levels then 2 db steps through the compression of every corner, which lies from -12 to
* -3 dbm
compose below values 24 21 14 12 10 8 6 4 2
let gain = vector(length(below))*0
let step = 0
while step < length(below)
  let pin_dbm = -below[$&step]
  let emf = sqrt(8 * 100 * 1e-3 * 10^(pin_dbm / 10)) / 2
  alterparam amplitude = $&emf
  reset
  tran 1p 3.25n 0 1p
  let vsrc = v(sp) - v(sn)
  let vout = v(out_p) - v(out_n)
  wrdata tone_{$&step}.txt vsrc vout

  * the levels above the 1 db point add nothing, so the sweep stops at the first level whose
  * gain lies 1.1 db under the mean of the two small-signal levels. the gain here is a rough
  * one, from a 1 ps grid over the last 250 ps (the post step's fit window, 15 periods of the
  * tone); the post step finds the 1 db point from the files, and fails if no level reaches it.
  linearize vsrc vout
  let last = length(time) - 2
  let first = last - 249
  let wt = 2 * pi * tone_freq * time[$&first, $&last]
  let ys = vsrc[$&first, $&last]
  let yo = vout[$&first, $&last]
  let as = sqrt(mean(ys * sin(wt))^2 + mean(ys * cos(wt))^2)
  let ao = sqrt(mean(yo * sin(wt))^2 + mean(yo * cos(wt))^2)
  let gain[$&step] = db(ao / as)
  destroy all
  setplot const
  let compressed = (step gt 1) * ((gain[0] + gain[1]) / 2 - gain[$&step] - 1.1)
  if compressed > 0
    break
  end
  let step = step + 1
end
.endc
.end
