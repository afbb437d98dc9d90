lw_ota alone, open-loop dc gain, biased from bench sources

vdd vdd 0 {vdd}

* bias as lw_bias makes it: 2 ua through a wide-swing pmos pair for vbp,
* 2 ua into a long pmos diode for vbpc, 10 ua into an nmos diode for vcm
xmp1 np1 vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xmp2 vbp vbpc np1 vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
ibp vbp 0 2u
xmpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 m=1
ibpc vbpc 0 2u
xmnv vcm vcm 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
icm vdd vcm 10u

* vbn and vbnc reach no device in lw_ota; they sit at lw_bias's levels
vbn vbn 0 0.8
vbnc vbnc 0 1.1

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
