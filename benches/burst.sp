whole macro: a low-pitched tone above the threshold, then a short burst
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* supplies ramp up at the start, every node discharged; hub signals as in the
* channel bench
vdd vdd 0 pwl(0 0 2u {vdd})
vcore vcore 0 pwl(0 0 2u {vcore})
xhub clk rst_n en tb_hub
xiref irefp vdd tb_iref_switched

* microphone: one cycle of 100 hz at 2.5 times the threshold referred to the
* input (1 mV peak at vth = 40 mV), which holds DET high for about 3.7 ms and
* so reloads the fast window; then three cycles of 5 khz at twice the
* threshold, which a level left by the tone would hide. The marker is +1
* during both.
.param tone={2.5*vth/100} burst={2*vth/100}
bmic source 0 v = 0.8
+ + tone*sin(6.283185*100*(time-100u))*(u(time-100u)-u(time-10.1m))
+ + burst*sin(6.283185*5k*(time-11.1m))*(u(time-11.1m)-u(time-11.7m))
bmarker marker 0 v = u(time-100u)-u(time-10.1m)+u(time-11.1m)-u(time-11.7m)
xmic in source tb_microphone
xvth vth vcm tb_threshold

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener
xseq clk rst_n en det_in bias_ok_in seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake vcore tb_sequencer
cready ready 0 20f
cwake wake 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(marker) v(wake) v(ready)
option method=gear reltol=1e-4 rshunt=1e15
tran 50n 12200u 0 0.25u uic
wrdata channel.txt v(marker) v(wake) v(ready)
.endc
.end
