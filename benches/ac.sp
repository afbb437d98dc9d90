closed-loop gain of the channel from the microphone source, both element settings
.include spice/lw_gainstage.spice
.include benches/testbench.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

xiref irefp vdd tb_iref_steady
.param fastset=0
xbias irefp vbp vbpc vbn vbnc vcm tailf tailr rail pd force vcore vdd 0 tb_bias_on fast={fastset}
xreset rst rstb force vcore vdd 0 tb_reset closed=0

vmic source 0 dc 0.8 ac 1
xmic in source tb_microphone
xvth vth vcm tb_threshold

xgain in out out inn inp vcm rst rstb vbp vbpc vbn vbnc tailf tailr rail vdd 0 lw_gainstage
xcomp out vth det pd vbp vbn vcore vdd 0 lw_comp
xservo out inn inp vcm tb_servo
cdet det 0 5f

* starting guess for the operating point, near vcm
.nodeset v(out)=1.1 v(inn)=1.1 v(inp)=1.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
ac dec 20 0.5 100k
let gain = v(out) / v(source)
wrdata ac.txt gain
alterparam fastset=1
reset
ac dec 20 5 100k
let gain = v(out) / v(source)
wrdata ac_fast.txt gain
.endc
.end
