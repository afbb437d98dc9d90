lw_ota open-loop dc gain
.include benches/testbench.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}
xiref irefp vdd tb_iref_steady
xbias irefp vbp vbpc vbn vbnc vcm tailf tailr rail pd force vcore vdd 0 tb_bias_on

xota vcm inn out vbp vbpc vbn vbnc vdd 0 lw_ota

* dc servo
* the 1 GH and 1 F pair closes the loop only below about 5 mHz, so the gain
* at 1 Hz is open loop
lservo out inn 1G
cservo inn ac 1
vac ac 0 0 ac 1

* load: cf, comparator input and wiring
xcf out 0 cap_cmim w=10e-6 l=10e-6 m=1
ccomp out 0 50f
cwire out 0 50f

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e15
op
ac lin 1 1 1
let gain = db(v(out) / (v(vcm) - v(inn)))
echo "dc_gain_db = $&gain"
.endc
.end
