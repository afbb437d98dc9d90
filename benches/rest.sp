rest level of the output long after release, no input
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* settings 0 is the record; 1 halves the largest step, 2 tightens reltol and
* chgtol tenfold, 3 lowers gmin and raises rshunt. The figure counts only
* where the other three move it by less than 1 mV. At reltol 1e-4 the output
* drifted 20 mV in 40 ms, and not at 1e-5, so the record starts from 1e-5.
.param settings=0
.csparam largest_step={settings == 1 ? 10u : 20u}
.csparam relative={settings == 2 ? 1e-6 : 1e-5}
.csparam charge={settings == 2 ? 1e-19 : 1e-18}
.csparam smallest_g={settings == 3 ? 1e-18 : 1e-15}
.csparam shunt={settings == 3 ? 1e20 : 1e18}

* supplies ramp up at the start, every node discharged
vdd vdd 0 pwl(0 0 2u {vdd})
vcore vcore 0 pwl(0 0 2u {vcore})

* no clock: bias at 3 us, reset opened at 40 us
xrelease seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake clk rst_n en det_in bias_ok_in tb_release

xiref irefp vdd tb_iref_steady
xvth vth vcm tb_threshold

* microphone silent
vmic source 0 0.8
xmic in source tb_microphone

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener

* the summing nodes carry femtoamps over this record. gmin and rshunt are set
* far below their defaults, which would outweigh the pseudo-resistors, and so
* is abstol, because with the default 1 pA the summing nodes drifted by
* millivolts in a way that changed from run to run.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xafe.out) v(vcm) v(det_in)
option method=gear abstol=1e-15
option reltol=$&relative chgtol=$&charge gmin=$&smallest_g rshunt=$&shunt
tran 1u 200m 0 $&largest_step uic
wrdata rest.txt v(xdut.xafe.out) v(vcm) v(det_in)
.endc
.end
