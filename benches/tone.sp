whole macro: a tone below the threshold playing when the reset opens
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

* microphone: a steady 1 khz background at 0.75 times the threshold referred
* to the input (0.3 mV peak at vth = 40 mV), which must not wake the hub once
* the fast window has ended. Its crest falls on the release at tt (amp_rst
* falls at 34.58 us); crest = 1 or -1 picks the sign.
.param crest=1 level={0.75*vth/100} release=34.58u
bmic source 0 v = 0.8 + {crest} * level * cos(6.283185e3 * (time - release))
xmic in source tb_microphone
xvth vth vcm tb_threshold

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener
xseq clk rst_n en det_in bias_ok_in seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake vcore tb_sequencer
cready ready 0 20f
cwake wake 0 20f

* the record ends 2 ms after FAST first falls, which DET inside the window
* delays; 16 ms is only a stop for a window that never ends. Resume only a
* paused run, because resume after the end starts the run again.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(seq_amp_rst) v(seq_fast) v(det_in) v(vcm) v(xdut.xafe.out)
option method=gear reltol=1e-4 rshunt=1e15
stop when time > 1m when v(seq_fast) < 0.5
tran 50n 16m 0 0.25u uic
let paused = time[length(time) - 1]
if paused < 16m
let finish = paused + 2.01m
delete all
stop when time > $&finish
resume
end
wrdata tone.txt v(clk) v(seq_amp_rst) v(seq_fast) v(det_in) v(vcm) v(xdut.xafe.out)
.endc
.end
