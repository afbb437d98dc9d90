* hub and microphone models shared by the benches

* microphone: noiseless thevenin source behind its 400 ohm output
.subckt tb_microphone out source
rout source out 400
.ends tb_microphone

* hub's reference current, steady: 1 uA from vdd with 100 Mohm and 1 pF across
* the source; viref senses the pin current
.subckt tb_iref_steady irefp vdd
iref vdd hub 1u
rhub vdd hub 100meg
chub vdd hub 1p
viref irefp hub 0
.ends tb_iref_steady

* hub's reference current, switched on over 200 ns from the enable edge of
* tb_hub, with the same 100 Mohm and 1 pF
.subckt tb_iref_switched irefp vdd
iref vdd hub pwl(0 0 20.52u 0 20.72u 1u)
rhub vdd hub 100meg
chub vdd hub 1p
viref irefp hub 0
.ends tb_iref_switched

* hub's control pins behind 50 ohm: the 1 mhz clock, reset released at 2 us,
* and enable raised at 20.52 us, just after a clock edge. The clock's edges
* are tanh-shaped, 2.3 ns from 10 to 90 %, because the corners of a trapezoid
* are breakpoints that cut the time step at every edge, which made the long
* benches 2.6 times slower.
.subckt tb_hub clk rst_n en
bclk clock 0 v = {vcore}/2 * (1 + tanh(150 * sin(6.283185e6 * (time - 0.5u))))
rclk clock clk 50
vrstn reset 0 pwl(0 0 2u 0 2.002u {vcore})
rrstn reset rst_n 50
ven enable 0 pwl(0 0 20.52u 0 20.522u {vcore})
ren enable en 50
.ends tb_hub

* hub's threshold source, referred to the vcm pin behind 10 kohm
.subckt tb_threshold vth vcm
vth source vcm {vth}
rth source vth 10k
.ends tb_threshold

* steady controls for benches without a clock: the sequencer's outputs as
* levels behind 50 ohm, driving the macro's own output cells
.subckt tb_awake seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake vcore
vbias drive_bias 0 {vcore}
rbias drive_bias seq_bias_en 50
vrst drive_rst 0 0
rrst drive_rst seq_amp_rst 50
rfast seq_fast 0 50
rready seq_ready 0 50
rwake seq_wake 0 50
.ends tb_awake

* controls for benches without a clock that open the reset once: the bias
* enabled at 3 us and the reset opened at 40 us, as the sequencer's outputs
* behind 50 ohm, driving the macro's own output cells; the hub's pins held low
* and the macro's outputs to the sequencer loaded. FAST rises with the bias and
* falls at fast_end, 8192 clocks after the release unless a bench sets it.
.subckt tb_release seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake clk rst_n en det_in bias_ok_in
+ fast_end=8232u
vbias drive_bias 0 pwl(0 0 3u 0 3.002u {vcore})
rbias drive_bias seq_bias_en 50
vrst drive_rst 0 pwl(0 0 2u {vcore} 40u {vcore} 40.002u 0)
rrst drive_rst seq_amp_rst 50
vfast drive_fast 0 pwl(0 0 3u 0 3.002u {vcore} {fast_end} {vcore} {fast_end + 2n} 0)
rfast drive_fast seq_fast 50
rready seq_ready 0 50
rwake seq_wake 0 50
rclk clk 0 50
rrstn rst_n 0 50
ren en 0 50
cdet det_in 0 5f
cok bias_ok_in 0 5f
.ends tb_release

* the sequencer as its verilator model, between bridges; the macro's own
* output and input cells (in lw_listener) give the real edges
.subckt tb_sequencer clk rst_n en det bias_ok bias_en amp_rst fast ready wake vcore
aadc [clk rst_n en det bias_ok] [dclk drst_n den ddet dbias_ok] adc_in
.model adc_in adc_bridge(in_low={0.4*vcore} in_high={0.6*vcore})
aseq [dclk drst_n den ddet dbias_ok] [dbias_en damp_rst dfast dready dwake] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/lw_seq_cosim.so"
adac [dbias_en damp_rst dfast dready dwake] [bias_en amp_rst fast ready wake] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vcore} t_rise=0.2n t_fall=0.2n)
.ends tb_sequencer

* bias switched on, for block benches: the enable through its level shifter,
* and the elements' tails and rail in the listen (fast=0) or fast setting
.subckt tb_bias_on irefp vbp vbpc vbn vbnc vcm tailf tailr rail pd force vcore vdd vss fast=0
vctl control 0 {vcore}
rctl control enable 50
xls enable en pd force vcore vdd vss lw_ls
xpdsw irefp iref pd en force vcore vbp vbpc vbn vbnc vdd vss lw_pdsw
xbias iref vbp vbpc vbn vbnc vcm bias_ok vcore vdd vss lw_bias
cok bias_ok vss 15f
vfast setting 0 {fast*vcore}
rfast setting fastin 50
xlsfast fastin fasth fastb force vcore vdd vss lw_ls
xpsbias tailf tailr rail vbp fasth fastb vcm vdd vss lw_psbias
.ends tb_bias_on

* reset switch drive, closed or open, through the same shifter and inverter
* as in lw_afe
.subckt tb_reset rst rstb force vcore vdd vss closed=1
vctl control 0 {closed*vcore}
rctl control amp_rst 50
xinv amp_rst_n amp_rst vcore vss sg13g2_inv_1
xls amp_rst_n rstb rst force vcore vdd vss lw_ls
.ends tb_reset

* dc servo for the small-signal benches. With the reset open the summing
* nodes have no dc solution near their awake state in ngspice (leakage and
* gmin outweigh what the pseudo-resistors carry), so the operating point
* would rail the output. These inductors hold inn to out and inp to vcm at dc,
* as the reset leaves them, and are open from far below 1 hz upwards.
.subckt tb_servo out inn inp vcm
lfeedback out inn 1e15
lreplica vcm inp 1e15
.ends tb_servo
