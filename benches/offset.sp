channel offset at the wake threshold, referred to the input
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* supplies ramp up at the start, every node discharged
vdd vdd 0 pwl(0 0 2u {vdd})
vcore vcore 0 pwl(0 0 2u {vcore})

* no clock: the bias is enabled at 3 us and the reset opened at 40 us by
* bench sources through the macro's own output cells
xrelease seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake clk rst_n en det_in bias_ok_in tb_release

xiref irefp vdd tb_iref_steady
xvth vth vcm tb_threshold

* microphone: +0.1 mV at 100 us gives the gain, then from 300 us a falling
* ramp of 1 mV/ms drives the output up through the threshold
vmic source 0 pwl(0 0.8 100u 0.8 101u 0.8001 300u 0.8001 2300u 0.7981)
xmic in source tb_microphone

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
* the run ends once DET is well up; 1800 us is only the bound
stop when time > 310e-6 when v(det_in) > 0.9
tran 50n 1800u 0 1u uic
wrdata offset.txt v(source) v(xdut.xafe.out) v(det_in) v(vth) v(vcm)
.endc
.end
