onevane beam switching through the decoder, 60 ghz tone through states 0, 8, 12 and 13
.include $ROOT/circuit/onevane.sp

* t0 is the clock edge of the first strobe, and strobe k falls on t0 + k*hold
* the reset leaves state 0, then the strobes give first, second and third in turn
* 0 to 8 turns i cells 1 to 3 from straight to crossed, 8 to 12 moves three cells a path
* (i cells 1 to 3 crossed to dump, q cells 1 to 3 dump to crossed), and 12 to 13 turns
* i cell 1 from dump to straight
* the hold must be a whole number of clock periods, one or more, because each state's
* bits change on the falling edge before its load edge, one period ahead of its strobe
* tone is the peak differential emf, -33 dbm available
* state 0 from the reset is within 0.05 db and 0.1 degree of its end value 9 ns after the
* reset at tt, so t0 leaves it 10 ns
.param t0=10n hold=10n period=5n first=8 second=12 third=13
.param tone=20m freq=60e9 ramp=1n lead=2n max_step=0.5p
.csparam t0={t0} hold={hold} period={period} first={first} second={second} third={third}
.csparam max_step={max_step}
.func bit(state, weight) {floor(state/weight) - 2*floor(state/(2*weight))}

.include $ROOT/bench/supply.sp

xchan in_p in_n out_p out_n vcc vdd_dig 0
+ ctl_i0 ctl_i1 ctl_i2 ctl_i3 ctl_i4 ctl_i5 ctl_i6 ctl_i7 ctl_i8
+ ctl_q0 ctl_q1 ctl_q2 ctl_q3 ctl_q4 ctl_q5 ctl_q6 ctl_q7 ctl_q8 onevane

* control pins: 200 mhz clock from the first load edge, inputs change on falling edges
* rst_n falls after time 0 because icarus sees no edge on a level that is low from the start
vclk clk_src 0 pulse(0 {vdd_dig} {t0-period} 50p 50p {period/2-50p} {period})
vrst rst_n_src 0 pwl(0 {vdd_dig} 0.1n {vdd_dig} 0.15n 0 1n 0 1.05n {vdd_dig})
vload load_src 0 pulse(0 {vdd_dig} {t0-1.5*period} 50p 50p {period-50p} {hold})
vstrobe strobe_src 0 pulse(0 {vdd_dig} {t0-period/2} 50p 50p {period-50p} {hold})
vstate0 state0_src 0 pwl(0 {vdd_dig*bit(first, 1)}
+ {t0+hold-1.5*period} {vdd_dig*bit(first, 1)} {t0+hold-1.5*period+50p} {vdd_dig*bit(second, 1)}
+ {t0+2*hold-1.5*period} {vdd_dig*bit(second, 1)} {t0+2*hold-1.5*period+50p} {vdd_dig*bit(third, 1)})
vstate1 state1_src 0 pwl(0 {vdd_dig*bit(first, 2)}
+ {t0+hold-1.5*period} {vdd_dig*bit(first, 2)} {t0+hold-1.5*period+50p} {vdd_dig*bit(second, 2)}
+ {t0+2*hold-1.5*period} {vdd_dig*bit(second, 2)} {t0+2*hold-1.5*period+50p} {vdd_dig*bit(third, 2)})
vstate2 state2_src 0 pwl(0 {vdd_dig*bit(first, 4)}
+ {t0+hold-1.5*period} {vdd_dig*bit(first, 4)} {t0+hold-1.5*period+50p} {vdd_dig*bit(second, 4)}
+ {t0+2*hold-1.5*period} {vdd_dig*bit(second, 4)} {t0+2*hold-1.5*period+50p} {vdd_dig*bit(third, 4)})
vstate3 state3_src 0 pwl(0 {vdd_dig*bit(first, 8)}
+ {t0+hold-1.5*period} {vdd_dig*bit(first, 8)} {t0+hold-1.5*period+50p} {vdd_dig*bit(second, 8)}
+ {t0+2*hold-1.5*period} {vdd_dig*bit(second, 8)} {t0+2*hold-1.5*period+50p} {vdd_dig*bit(third, 8)})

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

* continuous tone, one raised-cosine ramp that ends lead before the first strobe
vgate gate 0 pwl(0 0 {t0-lead-ramp} 0 {t0-lead} 1)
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
save v(source_p) v(source_n) v(out_p) v(out_n)

* max_step caps the step over the whole run. every clock edge is a breakpoint, and the
* restart after it kicks the tone's fit for about 100 ps, by 0.5 degree and 0.03 db under
* a 1 ps cap (the tone alone holds the step near 0.75 ps) and by 0.13 degree and 0.004 db
* under 0.5 ps at tt. 0.5 ps keeps the kicks well inside the settling tolerance for about
* a fifth more cpu time, and reads the gain 0.6 db higher.
let stop = t0 + 3*hold
tran 1p $&stop 0 $&max_step

let vsrc = v(source_p) - v(source_n)
let vout = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata switching.txt vsrc vout

* strobe edges, the end of each hold and the states either side, for the post
setplot new
let transition = vector(3)
setscale transition
let strobe = t0 + hold*transition
let end = strobe + hold
compose after values $&first $&second $&third
compose before values 0 $&first $&second
let clock = period + 0*transition
wrdata strobes.txt strobe end before after clock
shell python3 -c "import time; print('switching_wall_s', chr(61), round(time.time() - float(open('wall_start.txt').read()), 1))"
.endc
.end
