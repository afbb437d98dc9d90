ota phase margin in the 40 dB loop
.include spice/lw_gainstage.spice
.include benches/testbench.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

xiref irefp vdd tb_iref_steady
xbias irefp vbp vbpc vbn vbnc vcm tailf tailr rail pd force vcore vdd 0 tb_bias_on
xreset rst rstb force vcore vdd 0 tb_reset closed=0

vmic source 0 0.8
xmic in source tb_microphone
xvth vth vcm tb_threshold

* probe between the ota output (y) and the network (x)
xgain in x y inn inp vcm rst rstb vbp vbpc vbn vbnc tailf tailr rail vdd 0 lw_gainstage
vprobe x y dc 0 ac 0
iprobe 0 x dc 0 ac 0
xcomp x vth det pd vbp vbn vcore vdd 0 lw_comp
xservo x inn inp vcm tb_servo
cdet det 0 5f


* starting guess for the operating point, near vcm
.nodeset v(x)=1.1 v(y)=1.1 v(inn)=1.1 v(inp)=1.1
* the elements' inner nodes carry nanoamps and defeat gmin stepping at ss_cold
.nodeset v(tailf)=2.1 v(tailr)=2.1 v(rail)=1.7
.nodeset v(xgain.xprf.na)=0.4 v(xgain.xprf.nb)=0.4 v(xgain.xprf.pd)=1.25
.nodeset v(xgain.xprr.na)=0.4 v(xgain.xprr.nb)=0.4 v(xgain.xprr.pd)=1.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
op
alter vprobe acmag = 1
ac dec 40 100 100meg
wrdata stb_voltage.txt v(x) v(y)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 100meg
wrdata stb_current.txt i(vprobe)
.endc
.end
