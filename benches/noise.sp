input-referred noise of the channel, 100 hz to 20 khz, from the microphone source
.include spice/lw_gainstage.spice
.include benches/testbench.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

xiref irefp vdd tb_iref_steady
* fastset=1 selects the elements' fast setting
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
option method=gear reltol=1e-4 rshunt=1e15
noise v(out) vmic dec 40 100 20k
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let in_uvrms = inoise_total * 1e6
print in_uvrms
.endc
.end
