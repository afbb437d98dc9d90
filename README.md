# Lullwake Listener

Lullwake Listener is an always-listening acoustic wake-up front end, a hard
macro on IHP SG13G2 for a sensor-hub chip. A microphone drives a 40 dB
capacitive-feedback gain stage built around a two-stage OTA, compensated by a
Miller capacitor with a series nulling resistor. A continuous-time comparator
with hysteresis compares the amplified signal with the hub's threshold and
raises WAKE. The pseudo-resistors across the feedback capacitors are
scaled transconductors with a listen setting (high-pass corner 10.8 to
16.8 Hz) and a fast setting (90 to 139 Hz) that the sequencer selects after
each release and while DET is high. A sequencer on the hub's 1.2 V core supply
wakes the channel from power-down in about 18 us, and in power-down the macro
draws nanoamps. The OTA
with its Miller network is drawn, and every bench of the channel simulates
its extracted netlist.

```
              VDD domain, 3.0 to 3.6 V                               VCORE domain, 1.2 V

 IN -- Cin --+------------ inn -+
             +-- Cf ------------+                              VTH
             +-- pseudo-R ------+                               |
             +-- reset sw ------+                               v
                          lw_ota ---- out -------------- lw_comp -- DET -----> lw_seq --> READY, WAKE
 VCM -- pseudo-R', sw', Cf' ----+                                                ^  ^   |
 VSS -- Cin' ------------ inp --+                          CLK, EN, RST_N -------+  |   | bias_en, amp_rst, fast
                                                                                    |   |
 IREF --> lw_pdsw --> lw_bias --> vbp vbpc vbn vbnc VCM ---- bias_ok (VCORE) -------+   |
             ^  clamps, IREF switch, VCORE detector  <-- pd --- lw_ls <----------------+
                                      rst, rstb to both switches <-- lw_ls <-- inv <---+
          lw_psbias -- tails, rail --> both pseudo-Rs <-- fast --- lw_ls <-- buf <----+
```

## Results

The channel's figures are from one `signoff run signoff/lullwake.toml` of
the circuits and benches of commit 9a7f5d4, in a clean clone by `.ci/run`,
except the last row, from `make overload-run` runs of an earlier release
outside CI (commit b61c701, with the 10/10 um element pair and the reset
and settle counts of 8 and 6 clocks). Every block is
simulated from its schematic netlist except the OTA, which is simulated from
its extracted layout (capacitance only); the worst corner is named.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Closed-loop gain at 1 kHz | 40 +- 0.5 dB | 39.74 dB | ff_hot |
| The same in the fast setting, own row | 40 +- 0.5 dB | 39.82 dB | ff_hot |
| Input noise, 100 Hz to 20 kHz | at most 10 uVrms | 4.56 uVrms | ff_hot |
| OTA phase margin, reset follower at VCM = 1.3 V | at least 55 deg | 65.0 deg | ff_hot |
| OTA phase margin, 40 dB loop | at least 55 deg | 90.4 deg | ss_hot |
| OTA open-loop DC gain, in the channel | at least 80 dB | 119.3 dB | ff_hot |
| Channel offset, mean +- 3 sigma, 30 samples | +-0.2 mV | 0.099 mV | ss_hot |
| Wake-up, EN to READY with the output settled | at most 20 us | 18.1 us | ff_hot |
| Active current | at most 200 uA at tt | 118 uA | tt |
| Power-down current, VDD and IREF pins | at most 100 nA | 12.2 nA | ff_hot |
| Core-supply leakage in power-down (reported) | none | 48 nA | ff_hot |
| Bias start-up to 1 % | at most 10 us | 3.1 us | ss_cold |
| Wrong decisions of the whole channel, vth 20 and 200 mV | 0 | 0 | every corner |
| Model against transistors, input noise (model bench) | +-1.5 dB | -0.27 dB | ss_cold |
| Sequencer bench and reset test | 0 failures, 0 unknowns | 0, 0 | |
| Sequencer flow: violations, setup and hold slack | 0, at least 0 ns | 0, 9.69 ns, 0.098 ns | slow and fast Liberty |
| Listen corner, own row, and in 30 samples at ss_hot and ss_cold | 9 to 20 Hz | 10.8 Hz, samples 9.77 to 18.0 Hz | ss_hot |
| Fast corner, own row, and in 30 samples at ss_hot and ss_cold | 80 to 150 Hz | 89.8 Hz, samples 81.9 to 147.0 Hz | ss_hot |
| Element's sourced against sunk limit, listen, own row | 0.9 to 1.1 | 1.048 | ss_hot |
| The same in 30 samples at ss_hot | 0.9 to 1.1 | 1.106 (open) | ss_hot |
| Element's sourced against sunk limit, fast, and in 30 samples at tt | 0.9 to 1.1 | 0.961, samples 0.912 | tt |
| Element's offset, sigma of 30 samples | at most 1.5 mV | 1.23 mV | ss_hot |
| Rest level at the listening operating point, own row | +-4 mV | -0.033 mV | ff_hot |
| Release margin at vth 20 mV, mean - 3 sigma of 30 samples, own row | at least 1.5 mV | 10.7 mV | ss_cold |
| Output error at READY, own row | +-5 mV | -2.31 mV | ss_cold |
| Output error at READY with IREF 8 us late, own row | +-5 mV | -2.31 mV | ss_cold |
| Plain IREF (no capacitor): deviation from the operating point from READY on, own row | +-5 mV | 3.78 mV | ss_cold |
| Plain IREF: EN to READY, own row | at most 20 us | 19.23 us | ss_hot |
| IREF absent, VDD dip: own rows | see `signoff/lullwake.toml` | READY as intended, 3.22 mV of error after the dip | every corner |
| Output step 60 us after the reset opens, own row | +-10 mV | 3.32 mV | ss_cold |
| Noise frozen by the reset, input-referred estimate, own row | at most 66 uVrms | 48.6 uVrms | ff_hot |
| Frozen noise at the output, 3 sigma, plus the error at READY (estimate), own row | at most 5 mV | 16.7 mV (open) | ff_hot |
| Rest level 2 ms after a 3-cycle 30 mV burst, own row | +-10 mV | 3.47 mV | ff_hot |
| 100 Hz tone above the threshold, then a burst: wrong decisions, own row | 0 | 0 | every corner |
| Level from a 0.75 vth tone at release, 2 ms after the fast window, own row | +-10 mV | -2.19 mV | ss_cold |
| DET edges after the fast window in that record, own row | 0 | 0 | every corner |
| Fast window in clocks, own rows | 8192 +- 2 | 8194 | every corner |
| Bursts at 2 and 0.5 vth after the fast window: wrong decisions, own row | 0 | 0 | every corner |
| Comparator chatter, 10 samples, 0.6 mVrms of noise, own row | 0 extra edges | 0 | every corner |
| Comparator chatter, 10 samples, 1 mVrms (the noise limit), own row | 0 extra edges | 4 in 3 samples (open) | ff_hot |
| Rest level 20 ms after a 50 ms 30 mV burst, `make overload-run` outside CI | +-10 mV | +6.79 mV | ff_hot |

The drawn OTA alone (`signoff run signoff/lw_ota.toml`) passes DRC and LVS
with netgen, its extracted open-loop gain is 119.6 to 123.1 dB over the
corners, and it covers 64052 um2 (361.6 by 177.1 um). The project's own rule
measurements find every N+ area within 19.1 um of a substrate tie.

The stretch rows read 4.56 uVrms of noise against 6 (met) and 18.1 us of
wake-up against 10 (missed, and out of reach while the release step settles
with a time constant of about 16 us at ff_hot). The input noise in the fast
setting is 5.25 uVrms at worst (reported). Everything still open is listed in
`signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`.

## Building and testing

The project needs the machine's `signoff` command, the project's sign-off:
only a run whose last line reads SIGNOFF PASS is signed off. It also uses
xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, KLayout
(its Python module in `$PYTHON_EXE`), Magic, netgen, OpenROAD with the stock
flow scripts in `$FLOW_HOME`, and the IHP SG13G2 kit with sg13g2_stdcell under
`$PDK_ROOT`, which the machine image carries, and Python 3 with the packages
of `requirements.txt`.

Install the Python packages of `requirements.txt`, build the netlists, the
drawn OTA and the sequencer's d_cosim model, then run
the channel bench at the typical corner and print its figures:

    make channel

Run the tests, the same command that `.ci/run` calls: unit tests of the
measurement code and the rule script, the project's rule measurements on the
drawn OTA (`make rules`), then `signoff run` on `signoff/lw_ota.toml` (the
drawn OTA: DRC, LVS, its extracted open-loop gain) and on
`signoff/lullwake.toml` (the channel, the sequencer's bench and reset test,
and its flow):

    make check

Records too long for CI are make targets whose results the design notes
record: `make overload-run` (the plan's overload case, a 50 ms burst of
30 mV peak with the sequencer in the loop, 50 to 80 minutes a run),
`make rest-run` (the output released from power-down through the reset with
no input, abstol 1e-15 and chgtol 1e-18, followed for three listen time
constants after the fast window at tt and ss_hot, an estimated ten minutes a
run, not yet run to its end),
`make -j5 crossings` (each block's shortest bench at the crossings of the
specification's ranges that the sign-off corners leave out) and
`make records` (the model's false-trigger rate and burst detection, from the
parameters that the model bench fitted at each corner of the last run).

`make plots` redraws the datasheet's curves from the last whole run and the
layout picture from the built GDS.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted to `build/spice/` |
| `spice/` | the gain stage (written by `gen_gainstage.py`), the analog top and the macro's simulation top |
| `layout/` | the OTA's layout script (KLayout, writes `build/gds/lw_ota.gds`), the project's rule measurements and the layout picture |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per sign-off bench, the shared hub model, and `seq/`, the sequencer's self-checking bench and reset test |
| `flow/` | the sequencer through the stock OpenROAD flow, and its timing |
| `lwmeas/` | measurements on the benches' tables, run after each deck |
| `lwmodel/` | the channel's Python model, its fitting bench and its long records |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `long/` | configurations for the runs too long for CI, which include the sign-off one |
| `tests/` | unit tests of the measurements and scripts, and the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
