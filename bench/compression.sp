onevane input compression at 60 ghz in the 45 degree state, by transient
.include $ROOT/circuit/onevane.sp
.include $ROOT/bench/supply.sp

* 100 ohm differential source and load
* one transient runs every drive level. the tone rises over a raised-cosine ramp, so the
* coupling capacitors and the base bias settle from a clean start, and the first level is
* held until they have. each later level starts with a short raised-cosine edge and is held
* long enough for the bias to follow the new drive. every level is fitted at the end of its
* hold.
.param freq=60e9 ramp=1n first=3.25n hold=500p edge=100p fit=250p
.csparam tone_freq={freq}
.csparam tone_first={first}
.csparam tone_hold={hold}
.csparam tone_edge={edge}
.csparam tone_ramp={ramp}
.csparam tone_fit={fit}
.param emf0=0 emf1=0 emf2=0 emf3=0 emf4=0 emf5=0 emf6=0 emf7=0 emf8=0
.func rise(start, span) {time <= start ? 0 : time >= start + span ? 1 : (1 - cos(pi*(time - start)/span))/2}
benv envelope 0 v = emf0*rise(0, ramp)
+ + (emf1 - emf0)*rise(first, edge) + (emf2 - emf1)*rise(first + hold, edge)
+ + (emf3 - emf2)*rise(first + 2*hold, edge) + (emf4 - emf3)*rise(first + 3*hold, edge)
+ + (emf5 - emf4)*rise(first + 4*hold, edge) + (emf6 - emf5)*rise(first + 5*hold, edge)
+ + (emf7 - emf6)*rise(first + 6*hold, edge) + (emf8 - emf7)*rise(first + 7*hold, edge)
bsp sp 0 v = v(envelope)*sin(2*pi*freq*time)
bsn sn 0 v = -v(envelope)*sin(2*pi*freq*time)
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
* -3 dbm. the source above has one edge for each of these levels.
compose below values 24 21 14 12 10 8 6 4 2
let levels = length(below)
let level_dbm = -below
let level_start = tone_first + (vector(levels) - 1) * tone_hold
let level_flat = level_start + tone_edge
let level_finish = level_start + tone_hold
let level_start[0] = 0
let level_flat[0] = tone_ramp
let level_finish[0] = tone_first
let gain = vector(levels) * 0

* emf of one side
let step = 0
while step < levels
  let emf = sqrt(8 * 100 * 1e-3 * 10^(level_dbm[$&step] / 10)) / 2
  alterparam emf{$&step} = $&emf
  let step = step + 1
end
reset

* the simulation pauses at the end of each level. the levels above the 1 db point add
* nothing, so it stops for good after the first level whose gain lies 1.1 db under the mean
* of the two small-signal levels. the gain here is a rough one, from the trapezoidal
* integral over the last fit window; the post step fits each window again and fails if no
* level reaches the 1 db point.
let tstop = level_finish[levels - 1] + 5e-12
let step = 0
while step < levels
  let end_fit = level_finish[$&step]
  stop when time > $&end_fit
  if step eq 0
    tran 1p $&tstop 0 1p
  else
    resume
  end
  delete all

  let vsrc = v(sp) - v(sn)
  let vout = v(out_p) - v(out_n)
  let inside = (time ge (end_fit - tone_fit)) * (time le end_fit)
  let wt = 2 * pi * tone_freq * time
  let last = length(time) - 1
  let ss = integ(vsrc * sin(wt) * inside)
  let sc = integ(vsrc * cos(wt) * inside)
  let os = integ(vout * sin(wt) * inside)
  let oc = integ(vout * cos(wt) * inside)
  let gain[$&step] = db(sqrt(os[$&last]^2 + oc[$&last]^2) / sqrt(ss[$&last]^2 + sc[$&last]^2))
  let compressed = (step gt 1) * ((gain[0] + gain[1]) / 2 - gain[$&step] - 1.1)
  if compressed > 0
    break
  end
  let step = step + 1
end
wrdata tone.txt vsrc vout

* the schedule of the levels that ran, for the post step
let ran = step - (step eq levels)
set ran = "$&ran"
setplot new
let level = vector($ran + 1)
let pin_dbm = level_dbm[0, $ran]
let start = level_start[0, $ran]
let flat = level_flat[0, $ran]
let finish = level_finish[0, $ran]
wrdata schedule.txt pin_dbm start flat finish
.endc
.end
