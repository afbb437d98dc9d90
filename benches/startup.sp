lullwake bias start-up from power-down with iref arriving

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

* enable at the core level through the bias shifter, as in the macro
venable control 0 pwl(0 0 5u 0 5.002u {vcore})
renable control enable 50
xls enable en pd force vcore vdd 0 lw_ls

* hub reference
iref vdd irefp pwl(0 0 5u 0 5.2u 1u)
rhub vdd irefp 100meg
chub vdd irefp 1p

xpdsw irefp iref pd en force vcore vbp vbpc vbn vbnc vdd 0 lw_pdsw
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
tran 10n 30u
wrdata startup.txt v(en) i(vpsense) i(vnsense) v(vcm)
.endc
.end
