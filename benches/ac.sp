closed-loop response of the channel from the microphone source
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

vmic source 0 dc 0.8 ac 1
xmic in source tb_microphone
xiref irefp vdd tb_iref_steady
xvth vth vcm tb_threshold
xctl seq_bias_en seq_amp_rst seq_ready seq_wake vcore tb_awake

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener
rclk clk 0 50
rrstn rst_n 0 50
ren en 0 50
cdet det_in 0 5f
cok bias_ok_in 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
ac dec 20 1e-5 1meg
let gain = v(xdut.xafe.out) / v(source)
wrdata ac.txt gain
.endc
.end
