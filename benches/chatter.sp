comparator chatter on a slow signal with the gain stage's output noise
.include benches/testbench.spice
.include benches/chatter_noise.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

xiref irefp vdd tb_iref_steady
xbias irefp vbp vbpc vbn vbnc vcm tailf tailr rail pd force vcore vdd 0 tb_bias_on
xvth vth vcm tb_threshold

* triangle about the threshold, 15 mV each way, with periods of 1 ms, 3 ms
* and twice 10 ms
vsig clean vcm pwl(0 {vth - 15m} 0.5m {vth + 15m} 1m {vth - 15m}
+ 2.5m {vth + 15m} 4m {vth - 15m} 9m {vth + 15m} 14m {vth - 15m}
+ 19m {vth + 15m} 24m {vth - 15m})

* 1 mVrms from 100 Hz to 20 kHz over the same 24 ms, seeded, times noise
.param noise=1
xnoise raw clean tb_chatter_noise
bnoise noisy clean v = {noise} * (v(raw) - v(clean))

* gain stage's closed-loop output impedance as the comparator's edges see it.
* An ac run of the channel with a current into out gives 1.4 to 1.6 kohm above
* 50 kHz at tt, ss_hot and ff_hot, and less at lower frequencies, where the
* loop gain rises.
rout noisy out 1.5k
cwout out 0 50f

* det loaded by the sequencer's input cell, as in lw_listener
xcomp out vth det pd vbp vbn vcore vdd 0 lw_comp
xbufdet det_in det vcore 0 sg13g2_buf_1
cdet det_in 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
tran 5u 24m
let signal = v(clean) - v(vcm)
wrdata chatter.txt signal v(out) v(vth) v(det)
.endc
.end
