noise that the reset freezes on the summing nodes, from the reset follower
.include spice/lw_gainstage.spice
.include benches/testbench.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

xiref irefp vdd tb_iref_steady
xbias irefp vbp vbpc vbn vbnc vcm tailf tailr rail pd force vcore vdd 0 tb_bias_on
xreset rst rstb force vcore vdd 0 tb_reset closed=1

vmic source 0 dc 0.8 ac 1
xmic in source tb_microphone
xvth vth vcm tb_threshold

xgain in out out inn inp vcm rst rstb vbp vbpc vbn vbnc tailf tailr rail vdd 0 lw_gainstage
xcomp out vth det pd vbp vbn vcore vdd 0 lw_comp
cdet det 0 5f

* probe, not circuit: cin (inn to in) and cin' (inp to vss) keep the charge that
* the reset leaves, so the noise of their voltage difference is frozen. Only
* noise above the band counts: slower noise is still there after release and
* cancels against its sample.
bprobe frozen 0 v = v(inn) - v(in) - v(inp)

* gmin below the default: with 1e-12 the operating point fails at ff_hot
* the elements' inner nodes carry nanoamps and defeat gmin stepping at ss_cold
.nodeset v(tailf)=2.1 v(tailr)=2.1 v(rail)=1.7
.nodeset v(xgain.xprf.na)=0.4 v(xgain.xprf.nb)=0.4 v(xgain.xprf.pd)=1.25
.nodeset v(xgain.xprr.na)=0.4 v(xgain.xprr.nb)=0.4 v(xgain.xprr.pd)=1.25

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e15 gmin=1e-15
noise v(frozen) vmic dec 20 20k 100g
setplot noise2
let frozen_in_uvrms = onoise_total * 1e6
print frozen_in_uvrms
.endc
.end
