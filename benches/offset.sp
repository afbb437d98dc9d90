channel offset and release margin at the wake threshold from the listening operating point
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* three stages: 1, the operating point with the reset closed, which gives the
* vcm level and a starting guess for the rest; 2, a dc sweep of vguide from
* that point to the listening operating point; 3, the record.
.param stage=1 level=1.1
vguide guide 0 0

* reference node at the vcm level for the listening operating point. Each
* cmim unit has 55 mohm from its plate to an inner node, so one rounding step
* of a node voltage near 1 V (2.2e-16 V) is 4 fA through it, and the 101
* units on each summing node add up to the elements' own picoamps: with vss
* at 0 V the listening point came out 7 mV off, or not at all, and a record
* after the reset opened drifted by 0.6 mV/ms. The sweep first moves vss to
* -level, so the summing nodes rest near 0 V, and so does the record within
* its first 3 us.
.if (stage == 2)
breference 0 vss v = {level} * max(0, min(1, (v(guide) + 4) / 2))
.elseif (stage == 3)
vreference 0 vss pwl(0 0 1u 0 3u {level})
.else
vreference 0 vss 0
.endif
vdd vdd vss {vdd}
vcore vcore vss {vcore}

* no clock: the sequencer's outputs behind 50 ohm, bias on, fast low, written
* against vss because tb_awake ties its sources to node 0. The reset is
* closed for the first operating point, opened in the sweep at vguide = -0.5
* in one step (a drive stepped down through the core buffer's threshold
* stalled at ss_cold), and opened at 5 us in the record.
vbias drive_bias vss {vcore}
.if (stage == 1)
vrst drive_rst vss {vcore}
.elseif (stage == 2)
brst drive_rst vss v = {vcore} * (v(guide) < -0.5 ? 1 : 0)
.else
vrst drive_rst vss pwl(0 {vcore} 5u {vcore} 5.002u 0)
.endif
rbias drive_bias seq_bias_en 50
rrst drive_rst seq_amp_rst 50
rfast seq_fast vss 50
rready seq_ready vss 50
rwake seq_wake vss 50
rclk clk vss 50
rrstn rst_n vss 50
ren en vss 50
cdet det_in vss 5f
cok bias_ok_in vss 5f

xiref irefp vdd tb_iref_steady
xvth vth vcm tb_threshold

* microphone: +0.1 mV at 60 us gives the gain, a falling ramp of 2.6 mV/ms
* from 160 us drives the output up through the threshold (DET near 360 us),
* and from 440 us the same ramp rising brings it back through the falling
* trip. The loop settles with 16 to 21 us, so the gain is read 100 us after
* the step: 40 us after it, it was 7 to 15 % short.
.param step_at=60u ramp_at=160u turn_at=440u rate=2.6
.param turn_level={0.8001 - rate * (turn_at - ramp_at)}
vmic source vss pwl(0 0.8 {step_at} 0.8 {step_at + 1u} 0.8001 {ramp_at} 0.8001
+ {turn_at} {turn_level} 1m {turn_level + rate * (1m - turn_at)})
xmic in source tb_microphone

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd vss lw_listener

* guide across each element, in place of the reset. In the sweep 1 uS, which
* holds the summing nodes while the reset opens and then falls from vguide = 2
* to 6e-25 S at 44, so that the last point is the listening operating point.
* In the record 10 uS towards the voltages that that point left across the
* elements, which takes up what the reset injects when it opens at 5 us,
* released from 30 us with 1 us; the measurement checks that the output
* then rests at the operating point. With the reset open from the start,
* 8 to 15 of 30 operating points at ss_cold failed to converge.
.param feedback=0 replica=0
.param sweep_guide={stage == 2 ? 1e-6 : 0} record_guide={stage == 3 ? 1e-5 : 0}
.func guided() {sweep_guide * exp(-max(0, v(guide) - 2)) + record_guide * exp(-max(0, time - 30u) / 1u)}
bfeedback xdut.xafe.out xdut.xafe.gain_inn
+ i = guided() * (v(xdut.xafe.out) - v(xdut.xafe.gain_inn) - {feedback})
breplica vcm xdut.xafe.gain_inp
+ i = guided() * (v(vcm) - v(xdut.xafe.gain_inp) - {replica})

* starting guess, always with the reset closed and vss at 0 V: the bias lines
* and the elements' inner nodes, which carry nanoamps, at typical values for
* the first operating point and at its own values after it, and the logic at
* its levels. Without them 9 of 30 operating points at ss_cold failed even
* with the reset closed.
.param guess_vcm={level} guess_na={level - 0.77} guess_pd={level + 0.18}
.param guess_tail={level + 0.97} guess_rail={level + 0.6} guess_vbp={vdd - 0.8}
.param guess_vbpc={vdd - 1.4} guess_vbn=0.7 guess_vbnc=1.2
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

.option method=gear reltol=1e-4 gmin=1e-15 rshunt=1e18
.csparam turn={turn_at} core={vcore}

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
let det_low = $&core / 2 - vcm_level
set det_low = "$&det_low"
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
let across_feedback = v(xdut.xafe.out)[last] - v(xdut.xafe.gain_inn)[last]
let across_replica = v(vcm)[last] - v(xdut.xafe.gain_inp)[last]
alterparam feedback = $&across_feedback
alterparam replica = $&across_replica
alterparam stage = 3
reset

* the record ends once DET has fallen after the turn; 900 us is only the bound
save v(source) v(xdut.xafe.out) v(det_in) v(vth) v(vcm) v(vss)
stop when time > $&turn when v(det_in) < $det_low
tran 50n 900u 0 1u
let source_level = v(source) - v(vss)
let output = v(xdut.xafe.out) - v(vcm)
let detect = v(det_in) - v(vss)
let threshold = v(vth) - v(vcm)
wrdata offset.txt source_level output detect threshold
.endc
.end
