* supply decoupling of vcc and vdd_dig
* each rail's bond wire (0.5 nh) rings with the capacitance on chip, so each rail keeps a
* small undamped part and puts its bulk behind a resistor sized from that wire and part
.subckt decoupling vcc vdd_dig gnd

* vcc, undamped, in a row under the output stage
* five 20 um rf mims, 3 pf, whose plate and feed inductance resonates them near 60 ghz.
* vcc is the rf return of the output collectors, the sum-node centre tap and the dump
* devices, so this part has no resistor. wide feeds keep the inductance low.
xrf1 vcc gnd gnd cap_rfcmim w=20u l=20u wfeed=18.8u
xrf2 vcc gnd gnd cap_rfcmim w=20u l=20u wfeed=18.8u
xrf3 vcc gnd gnd cap_rfcmim w=20u l=20u wfeed=18.8u
xrf4 vcc gnd gnd cap_rfcmim w=20u l=20u wfeed=18.8u
xrf5 vcc gnd gnd cap_rfcmim w=20u l=20u wfeed=18.8u

* vcc, damped bulk of 30 pf
* the undamped 3 pf and about 4 pf of the channel's own load against 0.5 nh give 8.5 ohm,
* and with a bulk 4.3 times larger the least peak needs about 5 ohm, a little more evening
* the corners. the bulk is mim alone, because thick-oxide nmos under it slowed the
* start-up bench's 10 ms ramp from about a minute to over 20 minutes.
xrbulk vcc bulk gnd rsil w=10u l=6.5u $ 5.4 ohm at tt, 4.1 to 7.2 ohm over the corners
xbulk1 bulk gnd cap_cmim w=71u l=71u
xbulk2 bulk gnd cap_cmim w=71u l=71u
xbulk3 bulk gnd cap_cmim w=71u l=71u
xbulk4 bulk gnd cap_cmim w=71u l=71u

* vdd_dig, 0.5 pf undamped beside the level shifters and 2 pf behind 22 ohm
* sqrt(0.5 nh / 0.5 pf) is 32 ohm, and with a bulk 4 times the undamped part the least
* peak comes at about 20 ohm, which holds q near 1 at every corner
xdig vdd_dig gnd cap_cmim w=18u l=18u
xrdig vdd_dig dig_bulk gnd rsil w=2u l=5u $ 22 ohm at tt, 17 to 29 ohm over the corners
xdig_bulk dig_bulk gnd cap_cmim w=36u l=36u
.ends decoupling
