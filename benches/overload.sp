recovery of the channel from an overload burst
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

* microphone: three cycles of 1 khz at 30 mV peak from 300 us, which drive
* the output to both rails; polarity sets the sign of the last half-cycle
.param polarity=1
bmic source 0 v = 0.8 + {polarity} * 0.03 * sin(6.283185e3 * (time - 300u)) * (u(time - 300u) - u(time - 3300u))
xmic in source tb_microphone

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
tran 100n 5300u 0 0.5u uic
wrdata overload.txt v(xdut.xafe.out)
.endc
.end
