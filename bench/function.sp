onevane function through the decoder, 16 loads and strobes, 60 ghz tone at the end of each state
.include $ROOT/circuit/onevane.sp

* t0 is state 0's strobe edge; state k holds from t0 + k*hold, its tone in the last 0.5 ns
* tone is the peak differential emf, -33 dbm available
* the hold must exceed the slowest base settling after a strobe plus the 0.5 ns tone, so
* that every tone starts on settled bases, and be a whole number of clock periods. one
* period suffices: each edge strobes the state loaded on the edge before and loads the
* next. settling is measured against the end of each state, so it reads short when the
* hold barely covers the rails' tail.
.param t0=17.5n hold=5n period=5n tone=20m freq=60e9

.include $ROOT/bench/supply.sp

xchan in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane

* control pins: 200 mhz clock, inputs change on falling edges
* each state is loaded on the rising edge one period before its strobe edge, so
* next_state moves to state k on the falling edge before that load
vclk clk_src 0 pulse(0 {vdd_dig} {t0-2*period} 50p 50p {period/2-50p} {period})
* rst_n falls after time 0 because icarus sees no edge on a level that is low from the start
vrst rst_n_src 0 pwl(0 {vdd_dig} 1n {vdd_dig} 1.05n 0 {t0-13.5n} 0 {t0-13.45n} {vdd_dig})
vload load_src 0 pulse(0 {vdd_dig} {t0-1.5*period} 50p 50p {period-100p} {hold})
vstrobe strobe_src 0 pulse(0 {vdd_dig} {t0-period/2} 50p 50p {period-100p} {hold})
vstate0 state0_src 0 pulse(0 {vdd_dig} {t0+hold-1.5*period} 50p 50p {hold-50p} {2*hold})
vstate1 state1_src 0 pulse(0 {vdd_dig} {t0+2*hold-1.5*period} 50p 50p {2*hold-50p} {4*hold})
vstate2 state2_src 0 pulse(0 {vdd_dig} {t0+4*hold-1.5*period} 50p 50p {4*hold-50p} {8*hold})
vstate3 state3_src 0 pulse(0 {vdd_dig} {t0+8*hold-1.5*period} 50p 50p {8*hold-50p} {16*hold})

rclk clk_src clk 1k
rrst rst_n_src rst_n 1k
rload load_src load 1k
rstrobe strobe_src strobe 1k
rstate0 state0_src state0 1k
rstate1 state1_src state1 1k
rstate2 state2_src state2 1k
rstate3 state3_src state3 1k
cclk clk 0 10f
crst rst_n 0 10f
cload load 0 10f
cstrobe strobe 0 10f
cstate0 state0 0 10f
cstate1 state1 0 10f
cstate2 state2 0 10f
cstate3 state3 0 10f

aclk [clk rst_n load state3 state2 state1 state0 strobe]
+ [clk_d rst_n_d load_d state3_d state2_d state1_d state0_d strobe_d] pin
.model pin adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p

* decoder; vectors go msb first
adecoder [clk_d rst_n_d load_d state3_d state2_d state1_d state0_d strobe_d]
+ [i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decoder.vvp"] delay=100p

* control word through a logic cell's drive
adrive [i0_d i1_d i2_d i3_d i4_d i5_d i6_d i7_d i8_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d]
+ [di0 di1 di2 di3 di4 di5 di6 di7 di8 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8] drive
.model drive dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2} t_rise=50p t_fall=50p
rdi0 di0 ctl_i0 1k
rdi1 di1 ctl_i1 1k
rdi2 di2 ctl_i2 1k
rdi3 di3 ctl_i3 1k
rdi4 di4 ctl_i4 1k
rdi5 di5 ctl_i5 1k
rdi6 di6 ctl_i6 1k
rdi7 di7 ctl_i7 1k
rdi8 di8 ctl_i8 1k
rdq0 dq0 ctl_q0 1k
rdq1 dq1 ctl_q1 1k
rdq2 dq2 ctl_q2 1k
rdq3 dq3 ctl_q3 1k
rdq4 dq4 ctl_q4 1k
rdq5 dq5 ctl_q5 1k
rdq6 dq6 ctl_q6 1k
rdq7 dq7 ctl_q7 1k
rdq8 dq8 ctl_q8 1k

* tone gate, repeated every state, raised-cosine ramps
vgate gate 0 pwl(0 0 {t0} 0 {t0+hold-500p} 0 {t0+hold-450p} 1 {t0+hold-50p} 1 {t0+hold} 0) r={t0}
vpace pace 0 pwl(0 0 1 0)
bsource_p source_p 0 v = tone/4*(1 - cos(pi*v(gate)))*sin(2*pi*freq*time)
bsource_n source_n 0 v = -tone/4*(1 - cos(pi*v(gate)))*sin(2*pi*freq*time)
rsource_p source_p in_p 50
rsource_n source_n in_n 50
rload_p out_p 0 50
rload_n out_n 0 50

* xtrtol keeps trtol at its analog default of 7; the xspice bridges would drop it to 1 and
* lengthen the run by half
.options method=gear reltol=1e-4 noinit xtrtol=7

.control
set num_threads=1
shell python3 -c "import time; open('wall_start.txt', 'w').write(repr(time.time()))"
* pacer corners every 4 ps during each tone: the cut after each breakpoint keeps the step
* under 1 ps there, while the step stays long between tones
let gate = @vgate[pwl]
let edges = 126
let index = vector(32*edges)
let point = floor(index/2)
let state = floor(point/edges)
let corner = point - edges*state
let pace = (1 - index + 2*point) * (gate[4] + (gate[10] - gate[2])*state + 4p*corner)
alter @vpace[pwl] = pace

save v(source_p) v(source_n) v(out_p) v(out_n) v(vcc)
+ v(xchan.bi0) v(xchan.bi1) v(xchan.bi2) v(xchan.bi3) v(xchan.bi4) v(xchan.bi5) v(xchan.bi6) v(xchan.bi7) v(xchan.bi8)
+ v(xchan.bq0) v(xchan.bq1) v(xchan.bq2) v(xchan.bq3) v(xchan.bq4) v(xchan.bq5) v(xchan.bq6) v(xchan.bq7) v(xchan.bq8)
let hold = gate[10] - gate[2]
let stop = gate[2] + 16*hold
tran 1p $&stop 0 200p

let vsrc = v(source_p) - v(source_n)
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata function.txt vsrc vout

* every base net over the whole run, as a strobe also kicks the bases it leaves alone
* through the shared vb_on and vb_off rails
let bi0 = v(xchan.bi0)
let bi1 = v(xchan.bi1)
let bi2 = v(xchan.bi2)
let bi3 = v(xchan.bi3)
let bi4 = v(xchan.bi4)
let bi5 = v(xchan.bi5)
let bi6 = v(xchan.bi6)
let bi7 = v(xchan.bi7)
let bi8 = v(xchan.bi8)
let bq0 = v(xchan.bq0)
let bq1 = v(xchan.bq1)
let bq2 = v(xchan.bq2)
let bq3 = v(xchan.bq3)
let bq4 = v(xchan.bq4)
let bq5 = v(xchan.bq5)
let bq6 = v(xchan.bq6)
let bq7 = v(xchan.bq7)
let bq8 = v(xchan.bq8)
wrdata settle.txt bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 bi8 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8

* on-chip supply, for the ripple after each strobe
let vcc = v(vcc)
wrdata vcc.txt vcc
shell python3 -c "import time; print('function_wall_s', chr(61), round(time.time() - float(open('wall_start.txt').read()), 1))"
.endc
.end
