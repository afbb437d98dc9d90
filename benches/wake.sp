wake-up of the whole macro from power-down, sequencer in the loop
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* supplies ramp up at the start: the run begins with every node discharged,
* the deepest power-down state (vcm and both inputs at vss). With dip=1 vdd
* falls to 0 for 20 us while ready is high.
.param iref_delay=0 iref_on=1 dip=0 iref_plain=0
vdd vdd 0 pwl(0 0 2u {vdd} 100u {vdd} 101u {vdd*(1-dip)} 121u {vdd*(1-dip)} 122u {vdd})
vcore vcore 0 pwl(0 0 2u {vcore})

* hub: clock, reset and enable behind 50 ohm, enable launched just after a clock edge
xhub clk rst_n en tb_hub

* hub's reference current, switched on over 200 ns from the enable edge (or
* iref_delay later, or never), and collapsing with vdd as the hub's would.
* iref_plain=1 leaves out the hub's 1 pF, which holds the pin's far side at
* vdd in power-down and dumps about 2 pC into the bias when the pin connects.
virefon irefon 0 pwl(0 0 {20.52u+iref_delay} 0 {20.72u+iref_delay} {iref_on})
biref vdd hub i = 1u * v(irefon) * min(1, max(0, v(vdd) - 2))
rhub vdd hub 100meg
.if (iref_plain == 0)
chub vdd hub 1p
.endif
viref irefp hub 0

vmic source 0 0.8
xmic in source tb_microphone
xvth vth vcm tb_threshold

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener
xseq clk rst_n en det_in bias_ok_in seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake vcore tb_sequencer
* wiring on the sequencer's fast output, and loads on the macro's outputs
cfast seq_fast 0 20f
cready ready 0 20f
cwake wake 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e15
tran 20n 330u 0 0.25u uic
wrdata wake.txt v(en) v(ready) v(xdut.amp_rst) v(xdut.xafe.out) v(vcm) i(vdd)
.endc
.end
