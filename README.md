# Lullwake Listener

Lullwake Listener is an always-listening acoustic wake-up front end, a hard
macro on IHP SG13G2 for a sensor-hub chip. A microphone drives a 40 dB
capacitive-feedback gain stage built around a two-stage OTA, compensated by a
Miller capacitor with a series nulling resistor. A continuous-time comparator
with 4 mV of hysteresis compares the amplified signal with the hub's threshold
and raises WAKE. A sequencer on the hub's 1.2 V core supply wakes the channel
from power-down in 15 us, and in power-down the macro draws nanoamps.

```
              VDD domain, 3.0 to 3.6 V                               VCORE domain, 1.2 V

 IN -- Cin --+------------ inn -+
             +-- Cf ------------+                              VTH
             +-- pseudo-R ------+                               |
             +-- reset sw ------+                               v
                          lw_ota ---- out -------------- lw_comp -- DET -----> lw_seq --> READY, WAKE
 VCM -- pseudo-R', sw', Cf' ----+                                                ^  ^   |
 VSS -- Cin' ------------ inp --+                          CLK, EN, RST_N -------+  |   | bias_en, amp_rst
                                                                                    |   |
 IREF --> lw_pdsw --> lw_bias --> vbp vbpc vbn vbnc VCM ---- bias_ok (VCORE) -------+   |
             ^  clamps, IREF switch, VCORE detector  <-- pd --- lw_ls <----------------+
                                      rst, rstb to both switches <-- lw_ls <-- inv <---+
```

## Results

All figures are from the schematic netlists with estimated wire loads, from
one `signoff run signoff/lullwake.toml` of the circuits and benches of commit
2842fac, which ended SIGNOFF OPEN (every failed item on the pending list),
except the last row, from `make overload-run` on the same circuits; the worst
corner is named. Nothing is drawn or extracted yet.

| Row | Limit | Worst (schematic) | Corner |
|---|---|---|---|
| Closed-loop gain at 1 kHz | 40 +- 0.5 dB | 39.92 dB | ss_hot |
| Input noise, 100 Hz to 20 kHz | at most 10 uVrms | 4.50 uVrms | ff_hot |
| OTA phase margin, reset follower at VCM = 1.3 V | at least 55 deg | 66.7 deg | ff_hot |
| OTA phase margin, 40 dB loop | at least 55 deg | 90.0 deg | ff_hot |
| OTA open-loop DC gain | at least 80 dB | 119.1 dB | ff_hot |
| Channel offset, mean +- 3 sigma, 30 samples | +-0.2 mV | +0.121 mV | ff_hot |
| Wake-up, EN to READY with the output settled | at most 20 us | 14.98 us | every corner |
| Active current | at most 200 uA at tt | 114 uA | tt |
| Power-down current, VDD and IREF pins | at most 100 nA | 5.8 nA | ff_hot |
| Core-supply leakage in power-down (reported) | none | 41 nA | ff_hot |
| Bias start-up to 1 % | at most 10 us | 3.1 us | ss_cold |
| Wrong decisions of the whole channel, vth 20 and 200 mV | 0 | 0 | every corner |
| Output error at READY, own row | +-5 mV | -2.93 mV | ss_cold |
| IREF 8 us late, IREF absent, VDD dip: own rows | see `signoff/lullwake.toml` | met | every corner |
| Noise frozen by the reset, input-referred estimate, own row | at most 66 uVrms | 51.8 uVrms | ff_hot |
| Output step when the reset opens, own row | +-10 mV | -3.56 mV | ff_hot |
| Rest level 2 ms after a 3-cycle 30 mV burst, own row | +-10 mV | -2.90 mV | ff_hot |
| 100 Hz tone above the threshold, then a burst: wrong decisions, own row | 0 | 0 | every corner |
| Level stored from a 0.75 vth tone at release, 20 ms on, own row | +-10 mV | 32.9 mV (open) | ss_cold |
| Rest level 20 ms after a 50 ms 30 mV burst, `make overload-run` outside CI | +-10 mV | -26.6 mV (open) | ss_hot |

The stretch rows read 4.5 uVrms of noise against 6 (met) and 15.0 us of
wake-up against 10 (missed). The tone stored at release and the level left by
a long overload are the macro's known limitations: the pseudo-resistors'
corner is not bounded from below. The model,
the sequencer's bench and its flow are not built yet. Everything still open is
listed in `signoff/pending`, which CI prints. The datasheet is
`doc/datasheet.rst`.

## Building and testing

The project needs the machine's `signoff` command, the project's sign-off:
only a run whose last line reads SIGNOFF PASS is signed off. It also uses
xschem, ngspice 45 with d_cosim, Verilator and the IHP SG13G2 kit under
`$PDK_ROOT`, which the machine image carries, and Python 3 with the packages
of `requirements.txt`.

Build the netlists and the sequencer's d_cosim model, then run the channel
bench at the typical corner and print its figures:

    make channel

Run the tests, the same command that `.ci/run` calls (unit tests of the
measurement code, then `signoff run` on `signoff/lullwake.toml`, about 20
minutes on 8 cores):

    make check

`make overload-run` runs the overload case of the plan's budget (a 50 ms
burst of 30 mV peak, recovery 20 ms after it, with the sequencer), which takes
about an hour a run and is not part of CI; the design notes record its
results.

`make plots` redraws the datasheet's curves from the last whole run.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted to `build/spice/` |
| `spice/` | the gain stage (written by `gen_gainstage.py`), the analog top and the macro's simulation top |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per sign-off bench, and the shared hub model |
| `lwmeas/` | measurements on the benches' tables, run after each deck |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `long/` | a configuration for the runs too long for CI, which includes the sign-off one |
| `tests/` | unit tests of the measurements, and the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
