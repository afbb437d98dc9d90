overload run of the budget: 50 ms of a 30 mV burst, recovery 20 ms after it
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* supplies ramp up at the start, every node discharged; hub signals as in the
* channel bench, with the sequencer in the loop so that DET holds the fast
* window open through the burst
vdd vdd 0 pwl(0 0 2u {vdd})
vcore vcore 0 pwl(0 0 2u {vcore})
xhub clk rst_n en tb_hub
xiref irefp vdd tb_iref_switched

* microphone: 50 cycles of 1 khz at 30 mV peak from 400 us to 50.4 ms, which
* drive the output to both rails; polarity sets the sign of the last
* half-cycle as in the overload bench (1: input low, output driven up)
.param polarity=1
bmic source 0 v = 0.8 + {polarity} * 0.03 * sin(6.283185e3 * (time - 400u)) * (u(time - 400u) - u(time - 50.4m))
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
save v(xdut.xafe.out) v(ready) v(wake) v(seq_fast) v(clk) v(det_in)
option method=gear reltol=1e-4 rshunt=1e15
tran 100n 70500u 0 0.25u uic
wrdata overload_run.txt v(xdut.xafe.out) v(ready) v(wake) v(seq_fast) v(clk) v(det_in)
.endc
.end
