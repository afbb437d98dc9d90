whole macro: bursts above and below the threshold after the fast window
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

* microphone: silent until FAST has fallen (8.23 ms at tt), then 5 khz bursts
* of three cycles at half and twice the threshold referred to the input; the
* marker is -1 during the burst below, +1 during the one above. The burst
* below comes first, because DET reloads the fast window, and the burst above
* starts 400 us after it, when its release is judged.
.param above={2*vth/100} below={0.5*vth/100} tone=5k
bmic source 0 v = 0.8
+ + below*sin(6.283185*tone*(time-8.28m))*(u(time-8.28m)-u(time-8.88m))
+ + above*sin(6.283185*tone*(time-9.28m))*(u(time-9.28m)-u(time-9.88m))
bmarker marker 0 v = -u(time-8.28m)+u(time-8.88m)+u(time-9.28m)-u(time-9.88m)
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
save v(marker) v(wake) v(ready) v(clk) v(seq_amp_rst) v(seq_fast) v(det_in)
option method=gear reltol=1e-4 rshunt=1e15
tran 50n 10290u 0 0.25u uic
wrdata burst_late.txt v(marker) v(wake) v(ready) v(clk) v(seq_amp_rst) v(seq_fast) v(det_in)
.endc
.end
