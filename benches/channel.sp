whole macro: wake-up, then bursts above and below the threshold
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* supplies ramp up at the start: the run begins with every node discharged,
* the deepest power-down state (vcm and both inputs at vss)
vdd vdd 0 pwl(0 0 2u {vdd})
vcore vcore 0 pwl(0 0 2u {vcore})

* hub: clock, reset and enable behind 50 ohm, enable launched just after a clock edge
xhub clk rst_n en tb_hub

* hub's reference current, switched on over 200 ns from the enable edge
xiref irefp vdd tb_iref_switched

* microphone: 5 khz bursts of three cycles, twice and half the threshold
* referred to the input; the marker is +1 during bursts above, -1 below
.param above={2*vth/100} below={0.5*vth/100} tone=5k
bmic source 0 v = 0.8
+ + above*sin(6.283185*tone*(time-100u))*(u(time-100u)-u(time-700u))
+ + below*sin(6.283185*tone*(time-1100u))*(u(time-1100u)-u(time-1700u))
+ - above*sin(6.283185*tone*(time-2100u))*(u(time-2100u)-u(time-2700u))
bmarker marker 0 v = u(time-100u)-u(time-700u)-u(time-1100u)+u(time-1700u)+u(time-2100u)-u(time-2700u)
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
option method=gear reltol=1e-4 rshunt=1e15
tran 50n 3200u 0 0.25u uic
wrdata channel.txt v(marker) v(wake) v(ready)
.endc
.end
