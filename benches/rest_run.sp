rest level of the output released from power-down through the reset, against the listening operating point
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* three stages: 1, the operating point with the reset closed, which gives the
* vcm level and a starting guess for the rest; 2, a dc sweep of vguide from
* that point to the listening operating point; 3, the record from power-down
* with every node discharged, to the end of the fast window and three listen
* time constants of the lowest listen corner after it (10.7 Hz at ss_hot,
* 14.9 ms each)
.param stage=1 level=1.1 record=53m fast_end=8232u
vguide guide 0 0

* reference node at the vcm level for the listening operating point. Each cmim
* unit has 55 mohm from its plate to an inner node, so one rounding step of a
* node voltage near 1 V (2.2e-16 V) is 4 fA through it, and the 101 units on
* each summing node add up to the elements' own picoamps: with vss at 0 V the
* listening point came out 7 mV off, or not at all, and a record after the
* reset opened drifted by about 0.7 mV/ms. The sweep first moves vss to
* -level, so the summing nodes rest near 0 V; in the record vss slides to
* -level while the supplies ramp.
.if (stage == 2)
breference 0 vss v = {level} * max(0, min(1, (v(guide) + 4) / 2))
.elseif (stage == 3)
vreference 0 vss pwl(0 0 2u {level})
.else
vreference 0 vss 0
.endif
.if (stage == 3)
vdd vdd vss pwl(0 0 2u {vdd})
vcore vcore vss pwl(0 0 2u {vcore})
.else
vdd vdd vss {vdd}
vcore vcore vss {vcore}
.endif

* no clock: the sequencer's outputs behind 50 ohm, written against vss
* because tb_awake and tb_release tie their sources to node 0. For the
* operating points bias on and fast low, the reset closed and then opened in
* the sweep as in the rest bench. For the record as the sequencer drives
* them (tb_release's timing): the bias enabled at 3 us, the reset opened at
* 40 us, fast high from the bias enable until 8192 clocks after the release.
* These edges take 1 us, because at abstol 1e-15 with chgtol 1e-18 the record
* stopped with the time step too small within 2 ns edges; the macro's own
* output cells still give the shifters their edges.
.if (stage == 3)
vbias drive_bias vss pwl(0 0 3u 0 4u {vcore})
vrst drive_rst vss pwl(0 0 2u {vcore} 40u {vcore} 41u 0)
vfast drive_fast vss pwl(0 0 3u 0 4u {vcore} {fast_end} {vcore} {fast_end + 1u} 0)
.elseif (stage == 2)
vbias drive_bias vss {vcore}
brst drive_rst vss v = {vcore} * (v(guide) < -0.5 ? 1 : 0)
vfast drive_fast vss 0
.else
vbias drive_bias vss {vcore}
vrst drive_rst vss {vcore}
vfast drive_fast vss 0
.endif
rbias drive_bias seq_bias_en 50
rrst drive_rst seq_amp_rst 50
rfast drive_fast seq_fast 50
rready seq_ready vss 50
rwake seq_wake vss 50
rclk clk vss 50
rrstn rst_n vss 50
ren en vss 50
cdet det_in vss 5f
cok bias_ok_in vss 5f

* hub's reference current, threshold and the microphone, silent. In the
* record the threshold source and the microphone's level come up with the
* supplies, which a step at the start stopped.
xiref irefp vdd tb_iref_steady
.if (stage == 3)
vthreshold threshold vcm pwl(0 0 2u {vth})
vmic source vss pwl(0 0 2u 0.8)
.else
vthreshold threshold vcm {vth}
vmic source vss 0.8
.endif
rthreshold threshold vth 10k
xmic in source tb_microphone

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd vss lw_listener

* guide across each element in the sweep, as in the rest bench; it carries
* nothing in the record
.param sweep_guide={stage == 2 ? 1e-6 : 0}
.func guided() {sweep_guide * exp(-max(0, v(guide) - 2))}
bfeedback xdut.xafe.out xdut.xafe.gain_inn i = guided() * (v(xdut.xafe.out) - v(xdut.xafe.gain_inn))
breplica vcm xdut.xafe.gain_inp i = guided() * (v(vcm) - v(xdut.xafe.gain_inp))

* starting guess for the operating points, as in the rest bench. A record
* started with uic takes the starting guess as its initial state, so it has
* none.
.param guess_vcm={level} guess_na={level - 0.77} guess_pd={level + 0.18}
.param guess_tail={level + 0.97} guess_rail={level + 0.6} guess_vbp={vdd - 0.8}
.param guess_vbpc={vdd - 1.4} guess_vbn=0.7 guess_vbnc=1.2
.if (stage < 3)
.nodeset v(vcm)={guess_vcm} v(xdut.xafe.out)={guess_vcm}
.nodeset v(xdut.xafe.gain_inn)={guess_vcm} v(xdut.xafe.gain_inp)={guess_vcm}
.nodeset v(xdut.xafe.xgain.xprf.na)={guess_na} v(xdut.xafe.xgain.xprr.na)={guess_na}
.nodeset v(xdut.xafe.xgain.xprf.nb)={guess_na} v(xdut.xafe.xgain.xprr.nb)={guess_na}
.nodeset v(xdut.xafe.xgain.xprf.pd)={guess_pd} v(xdut.xafe.xgain.xprr.pd)={guess_pd}
.nodeset v(xdut.xafe.tailf)={guess_tail} v(xdut.xafe.tailr)={guess_tail}
.nodeset v(xdut.xafe.rail)={guess_rail}
.nodeset v(xdut.xafe.vbp)={guess_vbp} v(xdut.xafe.vbpc)={guess_vbpc}
.nodeset v(xdut.xafe.vbn)={guess_vbn} v(xdut.xafe.iref)={guess_vbn} v(xdut.xafe.vbnc)={guess_vbnc}
.nodeset v(seq_bias_en)={vcore} v(xdut.bias_en)={vcore} v(xdut.xbufbias.net1)=0
.nodeset v(seq_amp_rst)={vcore} v(xdut.amp_rst)={vcore} v(xdut.xbufrst.net1)=0
.nodeset v(xdut.xafe.amp_rst_n)=0
.nodeset v(seq_fast)=0 v(xdut.fast)=0 v(xdut.xbuffast.net1)={vcore}
.nodeset v(seq_ready)=0 v(ready)=0 v(xdut.xbufready.net1)={vcore}
.nodeset v(seq_wake)=0 v(wake)=0 v(xdut.xbufwake.net1)={vcore}
.nodeset v(xdut.det)=0 v(det_in)=0 v(xdut.xbufdet.net1)={vcore}
.nodeset v(xdut.bias_ok)={vcore} v(bias_ok_in)={vcore} v(xdut.xbufok.net1)=0
.nodeset v(xdut.xafe.force)=0 v(xdut.xafe.xlsbias.inb)=0 v(xdut.xafe.xlsbias.nq)=0
.nodeset v(xdut.xafe.xlsbias.q)={vdd} v(xdut.xafe.en)={vdd} v(xdut.xafe.pd)=0
.nodeset v(xdut.xafe.xlsrst.inb)={vcore} v(xdut.xafe.xlsrst.nq)={vdd} v(xdut.xafe.xlsrst.q)=0
.nodeset v(xdut.xafe.rstb)=0 v(xdut.xafe.rst)={vdd}
.nodeset v(xdut.xafe.xlsfast.inb)={vcore} v(xdut.xafe.xlsfast.nq)={vdd} v(xdut.xafe.xlsfast.q)=0
.nodeset v(xdut.xafe.fasth)=0 v(xdut.xafe.fastb)={vdd}
.endif

.option method=gear reltol=1e-4 gmin=1e-15 rshunt=1e18
.csparam stop={record}

* reset restores the options above, so abstol is loosened after each one for
* the dc analyses. With the reset open, rounding moves the summing nodes by
* microvolts between iterations, which the OTA's input pair turns into
* nanoamps, and at abstol 1e-12 the sweep stopped part way.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vcm level and starting guess with the reset closed
option abstol=1e-9
op
let vcm_level = v(vcm) - v(vss)
alterparam level = $&vcm_level
let guess_vcm = v(vcm) - v(vss)
alterparam guess_vcm = $&guess_vcm
let guess_na = v(xdut.xafe.xgain.xprf.na) - v(vss)
alterparam guess_na = $&guess_na
let guess_pd = v(xdut.xafe.xgain.xprf.pd) - v(vss)
alterparam guess_pd = $&guess_pd
let guess_tail = v(xdut.xafe.tailf) - v(vss)
alterparam guess_tail = $&guess_tail
let guess_rail = v(xdut.xafe.rail) - v(vss)
alterparam guess_rail = $&guess_rail
let guess_vbp = v(xdut.xafe.vbp) - v(vss)
alterparam guess_vbp = $&guess_vbp
let guess_vbpc = v(xdut.xafe.vbpc) - v(vss)
alterparam guess_vbpc = $&guess_vbpc
let guess_vbn = v(xdut.xafe.vbn) - v(vss)
alterparam guess_vbn = $&guess_vbn
let guess_vbnc = v(xdut.xafe.vbnc) - v(vss)
alterparam guess_vbnc = $&guess_vbnc
alterparam stage = 2
reset

* listening operating point
option abstol=1e-9
dc vguide -4 44 0.25
let last = length(v(vcm)) - 1
let rest_level = v(xdut.xafe.out)[last] - v(vcm)[last]
print rest_level > operating_point.txt
alterparam stage = 3
reset

* the record from power-down, at abstol 1e-15 and chgtol 1e-18, because its
* level rests on the summing nodes' femtoamps and on millivolts of charge on
* Cf
option abstol=1e-15 chgtol=1e-18
save v(xdut.xafe.out) v(vcm) v(seq_fast) v(vss)
tran 1u $&stop 0 20u uic
let output = v(xdut.xafe.out) - v(vcm)
let fast = v(seq_fast) - v(vss)
wrdata rest_run.txt output fast
.endc
.end
