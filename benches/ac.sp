closed-loop gain of the channel from the microphone source
.include spice/lw_gainstage.spice
.include benches/testbench.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

xiref irefp vdd tb_iref_steady
* fastset=1 selects the elements' fast setting. Each setting is a run of its
* own, because after alterparam and reset the operating point of the second
* failed in 1 of 30 mismatch samples at ss_cold.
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
* the elements' inner nodes carry nanoamps and defeat gmin stepping at ss_cold
.nodeset v(tailf)=2.1 v(tailr)=2.1 v(rail)=1.7
.nodeset v(xgain.xprf.na)=0.4 v(xgain.xprf.nb)=0.4 v(xgain.xprf.pd)=1.25
.nodeset v(xgain.xprr.na)=0.4 v(xgain.xprr.nb)=0.4 v(xgain.xprr.pd)=1.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
ac dec 20 0.5 100k
let gain = v(out) / v(source)
wrdata ac.txt gain
.endc
.end
