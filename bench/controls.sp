* control word through a logic cell's output resistance
* bit k of word_i drives ctl_ik and bit k of word_q drives ctl_qk, and each deck sets both
* words with .param
vci0 di0 0 {vdd_dig*(floor(word_i/1) - 2*floor(word_i/2))}
vci1 di1 0 {vdd_dig*(floor(word_i/2) - 2*floor(word_i/4))}
vci2 di2 0 {vdd_dig*(floor(word_i/4) - 2*floor(word_i/8))}
vci3 di3 0 {vdd_dig*(floor(word_i/8) - 2*floor(word_i/16))}
vci4 di4 0 {vdd_dig*(floor(word_i/16) - 2*floor(word_i/32))}
vci5 di5 0 {vdd_dig*(floor(word_i/32) - 2*floor(word_i/64))}
vci6 di6 0 {vdd_dig*(floor(word_i/64) - 2*floor(word_i/128))}
vci7 di7 0 {vdd_dig*(floor(word_i/128) - 2*floor(word_i/256))}
vci8 di8 0 {vdd_dig*(floor(word_i/256) - 2*floor(word_i/512))}
vcq0 dq0 0 {vdd_dig*(floor(word_q/1) - 2*floor(word_q/2))}
vcq1 dq1 0 {vdd_dig*(floor(word_q/2) - 2*floor(word_q/4))}
vcq2 dq2 0 {vdd_dig*(floor(word_q/4) - 2*floor(word_q/8))}
vcq3 dq3 0 {vdd_dig*(floor(word_q/8) - 2*floor(word_q/16))}
vcq4 dq4 0 {vdd_dig*(floor(word_q/16) - 2*floor(word_q/32))}
vcq5 dq5 0 {vdd_dig*(floor(word_q/32) - 2*floor(word_q/64))}
vcq6 dq6 0 {vdd_dig*(floor(word_q/64) - 2*floor(word_q/128))}
vcq7 dq7 0 {vdd_dig*(floor(word_q/128) - 2*floor(word_q/256))}
vcq8 dq8 0 {vdd_dig*(floor(word_q/256) - 2*floor(word_q/512))}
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
