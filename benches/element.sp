element with its bias alone: current into the summing node against the drive
.include benches/testbench.spice

vdd vdd 0 {vdd}
vcore vcore 0 {vcore}

.param fastset=0
xiref irefp vdd tb_iref_steady
xbias irefp vbp vbpc vbn vbnc vcm tailf tailr rail pd force vcore vdd 0 tb_bias_on fast={fastset}

* main element driven about vcm, its summing node held at vcm; the replica
* loads the tail and rail as in the macro
vdrive a vcm 0
vsum b vcm 0
xmain a b tailf rail vdd 0 lw_pseudores
xreplica vcm inp tailr rail vdd 0 lw_pseudores
vreplica inp vcm 0

* starting guess for the elements' inner nodes, which carry nanoamps and
* defeat gmin stepping at ss_cold
.nodeset v(tailf)=2.1 v(tailr)=2.1 v(rail)=1.7
.nodeset v(xmain.na)=0.4 v(xmain.nb)=0.4 v(xmain.pd)=1.25
.nodeset v(xreplica.na)=0.4 v(xreplica.nb)=0.4 v(xreplica.pd)=1.25

* the element carries picoamps, so gmin and abstol sit far below them
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-5 abstol=1e-16 gmin=1e-15 rshunt=1e18
* each sweep leaves the operating point at zero drive and stops at 0.3 V,
* because at ss_cold the solver found no point with the drive more than
* 0.33 V low
dc vdrive 0 -0.3 -0.005
let sourced = i(vsum)
wrdata element_listen_down.txt sourced
dc vdrive 0 0.3 0.005
let sourced = i(vsum)
wrdata element_listen_up.txt sourced
alterparam fastset=1
reset
dc vdrive 0 -0.3 -0.005
let sourced = i(vsum)
wrdata element_fast_down.txt sourced
dc vdrive 0 0.3 0.005
let sourced = i(vsum)
wrdata element_fast_up.txt sourced
.endc
.end
