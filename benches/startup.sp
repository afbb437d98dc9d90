lullwake bias start-up from power-down with iref arriving

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

* pd and pdb stand-in until the level shifter is placed
vpd pdsrc 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rpd pdsrc pd 50
vpdb pdbsrc 0 pwl(0 0 5u 0 5.002u {vdd})
rpdb pdbsrc pdb 50

* hub reference
iref vdd irefp pwl(0 0 5u 0 5.2u 1u)
rhub vdd irefp 100meg
chub vdd irefp 1p

xpdsw irefp iref pd pdb force vcore vbp vbpc vbn vbnc vdd 0 lw_pdsw
xbias iref vbp vbpc vbn vbnc vcm bias_ok vcore vdd 0 lw_bias

* ota and comparator mirrors, 30 pmos and 20 nmos units
xpload pl vbp vdd vdd sg13_hv_pmos w=300u l=2u ng=30
xpcload plc vbpc pl vdd sg13_hv_pmos w=300u l=1u ng=30
vpload plc 0 {vdd-1.2}
xnload nl vbn 0 0 sg13_hv_nmos w=100u l=2u ng=20
xncload nlc vbnc nl 0 sg13_hv_nmos w=100u l=1u ng=20
vnload nlc 0 1.0
cwbp vbp 0 200f
cwbpc vbpc 0 200f
cwbn vbn 0 200f
cwbnc vbnc 0 200f

* sensed units
xpsense ps vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xpcsense psc vbpc ps vdd sg13_hv_pmos w=10u l=1u ng=1
vpsense psc 0 {vdd-1.2}
xnsense ns vbn 0 0 sg13_hv_nmos w=5u l=2u ng=1
xncsense nsc vbnc ns 0 sg13_hv_nmos w=5u l=1u ng=1
vnsense nsc 0 1.0

* replica cin' behind the reset switch
xrsw vcm cinp 0 rppd w=1e-6 l=7.5e-6 b=0
xcin cinp 0 cap_cmim w=100e-6 l=100e-6
cwvcm vcm 0 100f

cwok bias_ok 0 15f

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vpsense) i(vnsense) v(vcm) v(bias_ok) v(vcore)
tran 10n 30u

* settling, each signal against its value 25 us after the pd edge
meas tran ip_end find i(vpsense) at=30u
meas tran in_end find i(vnsense) at=30u
meas tran vcm_end find v(vcm) at=30u
let ep = abs(i(vpsense) / ip_end - 1)
let en = abs(i(vnsense) / in_end - 1)
let ev = abs(v(vcm) / vcm_end - 1)
meas tran tp when ep=0.01 cross=last
meas tran tn when en=0.01 cross=last
meas tran tv when ev=0.01 cross=last
let t_last = tp
if tn > t_last
  let t_last = tn
end
if tv > t_last
  let t_last = tv
end
let t_settle_us = (t_last - 5u) * 1e6
let ok_half = v(vcore)[0] / 2
meas tran t_ok when v(bias_ok)=ok_half rise=1
let t_bias_ok_us = (t_ok - 5u) * 1e6
let i_punit_ua = ip_end * 1e6
let i_nunit_ua = -in_end * 1e6
print t_settle_us t_bias_ok_us i_punit_ua i_nunit_ua vcm_end
.endc

.end
