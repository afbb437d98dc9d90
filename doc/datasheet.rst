Lullwake Listener datasheet
===========================

Lullwake Listener is a single-channel acoustic wake-up front end for a
sensor-hub chip, built as a hard macro on IHP SG13G2. An analog microphone
drives a capacitive-feedback gain stage of 40 dB around a two-stage Miller
OTA with a nulling resistor. A continuous-time comparator with 4 mV of
hysteresis compares the amplified signal with the hub's threshold and raises
WAKE. A sequencer in the 1.2 V core domain wakes the channel from power-down
in about 18 us on the hub's 1 MHz clock.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD, VSS
     - supply
     - analog
     - 3.0 to 3.6 V, nominal 3.3 V
   * - VCORE
     - supply
     - core
     - 1.08 to 1.32 V, nominal 1.2 V
   * - IN
     - input
     - analog
     - microphone output, DC level 0.5 to 1.2 V blocked by Cin
   * - IREF
     - input
     - analog
     - 1.0 uA into the pin while EN is high; disconnected in power-down
   * - VCM
     - output
     - analog
     - mid reference, 1.0 to 1.12 V over the corners, ground of the hub's
       threshold source, no DC load
   * - VTH
     - input
     - analog
     - threshold, VCM + vth with vth from 20 to 200 mV (0.2 to 2 mV at IN)
   * - CLK
     - input
     - core
     - 1 MHz clock
   * - RST_N
     - input
     - core
     - hub reset, asserted low, clears the sequencer at once
   * - EN
     - input
     - core
     - listen request, synchronous to CLK; low clears the sequencer at once
   * - READY
     - output
     - core
     - channel awake and settled
   * - WAKE
     - output
     - core
     - comparator decision, synchronised to CLK and gated by READY

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VCORE
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - IREF
     - 1.0 uA into the pin while EN is high
   * - vth (VTH - VCM)
     - 20 to 200 mV, nominal 40 mV
   * - CLK
     - 1 MHz
   * - Microphone
     - 400 ohm source impedance, DC level 0.5 to 1.2 V

Operation
---------

EN is sampled on the first clock edge, which enables the bias while the
amplifier's reset stays closed. The hub's IREF arrives with EN, and bias_ok
rises once a mirrored copy of it exceeds 0.14 to 0.46 uA. After two
synchroniser clocks the sequencer holds the reset for N_RST = 8 clocks, opens
it, and raises READY N_SETTLE = 6 clocks later. If bias_ok falls while the
channel is on, READY falls and the reset closes until the count has run
again.

The sequencer raises FAST for N_FAST = 8192 clocks from each release of the
reset, and again whenever DET has stayed high for N_HOLD = 16384 clocks,
while READY stays high and the reset stays open. FAST is meant to select a
faster setting of the pseudo-resistors. That setting is not in the macro yet,
so FAST drives nothing, and a DET held high no longer re-runs the reset.

EN or RST_N low clears every sequencer flop at once, so the channel drops to
power-down with the clock stopped. When VCORE falls below 0.40 to 0.62 V with
VDD present, a detector forces every level shifter to power-down, and it
releases them once VCORE is back above 0.59 to 0.83 V (DC sweeps of the
cell over the corners, the crossings and VDD from 3.0 to 3.6 V). The shifters
also fall to power-down by themselves with VCORE absent.

The sequencer's parameters:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - N_RST
     - 8
     - clocks of reset after bias_ok is seen
   * - N_SETTLE
     - 6
     - clocks from the reset opening to READY
   * - N_HOLD
     - 16384
     - clocks of DET high that raise FAST
   * - N_FAST
     - 8192
     - clocks of FAST after a release or a hold

Electrical characteristics
--------------------------

Figures are from one ``signoff run signoff/lullwake.toml`` of the circuits
and benches as committed, with every block simulated from its schematic
netlist except the OTA, which is simulated from its extracted layout
(capacitance only). The model's row is from ``signoff sim`` runs of the model
bench at each corner on the same circuits. The corners are tt (3.3 V, 27 C),
ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), with
the passives at their matching extremes and vth = 40 mV unless stated.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - Closed-loop gain at 1 kHz
     - 39.5 to 40.5
     - 39.87
     - 39.88
     - 39.85
     - 39.86
     - dB
   * - Input noise, 100 Hz to 20 kHz
     - 10
     - 3.63
     - 3.06
     - 4.31
     - 4.48
     - uVrms
   * - Phase margin, reset follower at VCM = 1.3 V
     - 55
     - 70.3
     - 73.3
     - 66.7
     - 65.2
     - deg
   * - Phase margin, 40 dB loop
     - 55
     - 90.6
     - 90.6
     - 90.5
     - 90.5
     - deg
   * - OTA open-loop DC gain, in the channel
     - 80
     - 122.8
     - 123.2
     - 120.3
     - 119.3
     - dB
   * - Offset at the threshold, worst of mean +- 3 sigma
     - 0.2
     - 0.084
     - 0.046
     - 0.051
     - 0.146
     - mV
   * - Noise frozen by the reset, referred to the input (estimate)
     - 66
     - 44.6
     - 38.0
     - 46.4
     - 53.0
     - uVrms
   * - Wake-up, EN to READY with the output settled
     - 20
     - 18.20
     - 17.98
     - 18.16
     - 17.99
     - us
   * - Output error at READY
     - +-5
     - 0.65
     - -1.67
     - -1.52
     - 4.32
     - mV
   * - Rest level 2 ms after a 3-cycle 30 mV burst, output last driven up
     - +-10
     - -3.01
     - -2.02
     - -2.98
     - -3.92
     - mV
   * - Rest level 2 ms after a 3-cycle 30 mV burst, output last driven down
     - +-10
     - -3.75
     - -2.88
     - -4.09
     - -5.10
     - mV
   * - Output step when the reset opens
     - +-10
     - -0.97
     - 2.34
     - 1.71
     - -6.21
     - mV
   * - Level stored from a 0.75 vth tone at release, 20 ms on, positive crest (open)
     - +-10
     - 18.0
     - 23.2
     - 18.4
     - 1.1
     - mV
   * - Level stored from a 0.75 vth tone at release, 20 ms on, negative crest (open)
     - +-10
     - -41.4
     - -36.1
     - -31.9
     - -18.0
     - mV
   * - Bias start-up to 1 %
     - 10
     - 2.6
     - 3.1
     - 2.9
     - 2.1
     - us
   * - Power-down current, VDD and IREF pins
     - 100
     - 3.90
     - 3.07
     - 2.54
     - 11.63
     - nA
   * - Core-supply current in power-down
     - reported
     - 0.68
     - 0.03
     - 0.58
     - 41.48
     - nA
   * - Model against transistors, integrated input noise
     - +-1.5
     - -0.11
     - -0.16
     - -0.15
     - -0.06
     - dB

The frozen noise is a random offset at each wake-up, estimated from a .noise
run of the reset follower (``sampled`` bench); ngspice's devices are silent
in transient, so no transient shows it.

The active current from VDD is 114 uA at tt (limit 200 uA). The channel
makes no wrong decision at any corner with vth of 20, 40 and 200 mV, and the
wake-up cases with IREF 8 us late, IREF absent and a 20 us VDD dip behave as
the sequencer intends at every corner (rows of ``signoff/lullwake.toml``).
READY rises six clocks after the reset opens, because with the extracted OTA
the step that the release leaves settles with a time constant of about 16 us
at ff_hot: the output is then 4.3 to 4.6 mV from its level there in those
cases, against 5 mV. In 30 mismatch samples at ff_hot a quarter of the parts
exceed 5 mV at READY (design review H1, open). The 10 us wake-up is out of
reach with this step, since about 4.2 us go to bias_ok and the
synchronisers.

The comparator's hysteresis is 4 mV, centred on the threshold. With 0.6 mVrms
of noise at its input, 1.34 times the channel's worst output noise, a slow
signal crossing the threshold gives exactly one DET edge a crossing in every
mismatch sample at every corner (row comparator_chatter). With 1 mVrms, the
noise limit referred to the output, 3 of 10 samples at ff_hot give two extra
edges (open).

A 100 Hz tone at 2.5 times the threshold holds DET high for about 3.7 ms of
each cycle: WAKE follows the tone, READY stays high, and a 5 kHz burst at
twice the threshold 1 ms after the tone is caught, at every corner
(``burst`` bench, row burst_100hz).

After three cycles of a 30 mV, 1 kHz burst that drives the output to both
rails, the rest level returns to within 5.2 mV of its level before the burst
in 2 ms at every corner, for either sign of the last half-cycle (``overload``
bench, row overload_recovery).

After the plan's overload case, 50 ms of a 30 mV, 1 kHz burst with the
sequencer in the loop, the rest level 20 ms later was within 3.1 mV of its
level before at tt and ss_cold, 7.1 mV at ff_hot, and 26.6 mV below it at
ss_hot, for either sign of the last half-cycle (``make overload-run`` on the
schematic OTA and the circuits of commit 2842fac, one run at each corner
outside CI). Run again on the circuits as committed, with the extracted OTA,
it leaves +25.3 mV at tt, +28.8 mV at ss_cold, -0.7 mV at ss_hot and +7.6 mV
at ff_hot at worst, so the case stays open.

Known limitation: sound present when the reset opens is stored on Cin, and
only the pseudo-resistors let it go. Their high-pass corner is not bounded
from below: the model bench fits 0.19 Hz at tt, 0.12 Hz at ss_cold, 1.6 Hz at
ss_hot and 10.6 Hz at ff_hot. A 1 kHz tone at 0.75 times the threshold with
its crest at the opening leaves the output swinging about a level 18 to
41 mV from VCM at tt, ss_cold and ss_hot 20 ms later, and up to 18 mV at
ff_hot (``tone`` bench, row tone_at_release, open). While it lasts, a stored
level of that size moves the effective threshold.

Model
-----

The Python model (``lwmodel``) describes the channel by its gain and
high-pass corner, an input noise density and a Gaussian offset with the
comparator's hysteresis. The model bench fits it at each corner from the
OTA's own .noise, the gain stage's AC response and five fixed-seed mismatch
samples of the OTA and comparator, and compares its integrated input noise
from 100 Hz to 20 kHz with the channel's .noise. The noise gain that it fits
is 1.39 to 1.49, because the input pair's gate capacitance (3.2 to 3.4 pF)
acts on both inputs through the replica network.

The model runs the records that transistors cannot (``make records``, model
figures). In silence the predicted false-trigger rate is below 1e-300 per
hour at every vth from 20 to 200 mV, because the trip level lies 46 to 475
standard deviations of the output noise above rest; the rate formula read 20
to 30 % above a counted 52 s record at 2 to 3 standard deviations. Three-cycle
tone bursts from 100 Hz to 4 kHz at random phase, through a -38 dBV/Pa
microphone, are detected half the time at 61.5 dB SPL and 99 % of the time at
62.8 dB SPL with vth = 40 mV at tt (55.7 and 57.2 dB SPL at 20 mV, 75.5 and
76.0 dB SPL at 200 mV); ss_hot, the worst corner, is at most 0.7 dB higher.

Layout
------

The OTA with its Miller network is drawn by ``layout/lw_ota.py`` from the
kit's PCells: a common-centroid input pair (ABBA over BAAB, dummies at both
ends of each row), interdigitated sinks and mirror with dummies, and Cc (four
54 um MIM units) and Rz beside the second stage. It covers 64052 um2
(361.6 by 177.1 um), is clean in the kit's DRC deck and matches its
schematic in netgen (``signoff run signoff/lw_ota.toml``). Its extracted
open-loop gain alone is 122.7 dB at tt, 123.1 dB at ss_cold, 120.1 dB at
ss_hot and 119.6 dB at ff_hot.

Curves
------

Closed-loop gain and phase from the microphone source at tt, inverting (``ac`` bench, schematic with the extracted OTA):

.. image:: plots/gain.png

Input-referred noise density at tt (``noise`` bench, schematic with the extracted OTA):

.. image:: plots/noise.png

Loop gain of the reset follower at VCM = 1.3 V, tt (``stb_follower`` bench,
schematic with the extracted OTA):

.. image:: plots/follower.png

Wake-up from power-down at tt (``wake`` bench, schematic with the extracted OTA):

.. image:: plots/wake.png

Bursts at twice and half the threshold at tt (``channel`` bench, schematic with the extracted OTA):

.. image:: plots/channel.png

False-trigger rate in silence against vth (model):

.. image:: plots/false_trigger.png

Detection of three-cycle tone bursts against their level (model):

.. image:: plots/detection.png

The drawn OTA (``build/gds/lw_ota.gds``):

.. image:: plots/layout.png
