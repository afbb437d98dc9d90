power-down currents: vdd first, enable low, clock stopped, core supply removed
.include spice/lw_gainstage.spice
.include spice/lw_afe.spice
.include spice/lw_listener.spice
.include benches/testbench.spice

* supplies: vdd comes up with the core supply absent, which is removed again
* at 360 us while ready is high
vdd vdd 0 pwl(0 0 10u {vdd})
vcore vcore 0 pwl(0 0 70u 0 75u {vcore} 360u {vcore} 365u 0)

* hub, all at the core level: the clock stops from 200 to 310 us, the enable
* falls at 210.52 us while the clock is stopped
vclkraw clkraw 0 pulse(0 1 0.5u 2n 2n 0.498u 1u)
vclkgate clkgate 0 pwl(0 0 75u 0 75.01u {vcore} 200u {vcore} 200.01u 0 310u 0 310.01u {vcore} 360u {vcore} 365u 0)
bclk clock 0 v = v(clkraw) * v(clkgate)
rclk clock clk 50
vrstn reset 0 pwl(0 0 80u 0 80.002u {vcore} 360u {vcore} 365u 0)
rrstn reset rst_n 50
ven enable 0 pwl(0 0 160.52u 0 160.522u {vcore} 210.52u {vcore} 210.522u 0
+ 320.52u 0 320.522u {vcore} 360u {vcore} 365u 0)
ren enable en 50

* hub's reference current follows the enable
iref vdd hub pwl(0 0 160.52u 0 160.72u 1u 210.52u 1u 210.72u 0 320.52u 0 320.72u 1u 360u 1u 360.2u 0)
rhub vdd hub 100meg
chub vdd hub 1p
viref irefp hub 0

vmic source 0 0.8
xmic in source tb_microphone
xvth vth vcm tb_threshold

xdut in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd 0 lw_listener
xseq clk rst_n en det_in bias_ok_in seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake vcore tb_sequencer
cready ready 0 20f
cwake wake 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reltol 3e-4: at ff_hot the bias shifter switching as the enable falls with
* the clock stopped stalls the time step at 1e-4
option method=gear reltol=3e-4 rshunt=1e15
tran 50n 470u 0 0.5u uic
wrdata pd.txt i(vdd) i(viref) i(vcore) v(ready)
meas tran ready_before_clock_stop find v(ready) at=199u
meas tran ready_before_core_removed find v(ready) at=359u
.endc
.end
