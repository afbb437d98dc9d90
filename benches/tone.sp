sub-threshold tone present when the reset opens
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* supplies ramp up at the start, every node discharged
vdd vdd 0 pwl(0 0 2u {vdd})
vcore vcore 0 pwl(0 0 2u {vcore})

* no clock: the bias is enabled at 3 us and the reset opened at 40 us by
* bench sources through the macro's own output cells (tb_release)
xrelease seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake clk rst_n en det_in bias_ok_in tb_release

xiref irefp vdd tb_iref_steady
xvth vth vcm tb_threshold

* microphone: a steady 1 khz background at 0.75 times the threshold referred
* to the input (0.3 mV peak at vth = 40 mV), which must not wake the hub. Its
* crest falls on the reset's opening at 40 us; crest = 1 or -1 picks the sign.
.param crest=1 level={0.75*vth/100}
bmic source 0 v = 0.8 + {crest} * level * cos(6.283185e3 * (time - 40u))
xmic in source tb_microphone

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xafe.out)
option method=gear reltol=1e-4 rshunt=1e15
tran 100n 20100u 0 0.5u uic
wrdata tone.txt v(xdut.xafe.out)
.endc
.end
