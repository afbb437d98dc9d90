Lullwake Listener datasheet
===========================

Lullwake Listener is a single-channel acoustic wake-up front end for a
sensor-hub chip, built as a hard macro on IHP SG13G2. An analog microphone
drives a capacitive-feedback gain stage of 40 dB around a two-stage Miller
OTA with a nulling resistor. A continuous-time comparator with hysteresis
compares the amplified signal with the hub's threshold and raises WAKE. A sequencer in the 1.2 V core domain wakes the channel from power-down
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
     - listen request, synchronous to CLK; low clears the sequencer at once.
       Raise EN only once VDD is within 3.0 to 3.6 V (see Operation)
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
synchroniser clocks the sequencer holds the reset for N_RST = 10 clocks,
opens it, and raises READY N_SETTLE = 4 clocks later. If bias_ok falls while the
channel is on, READY falls and the reset closes until the count has run
again.

Raise EN only once VDD is within 3.0 to 3.6 V. An EN raised while VDD ramps
can open the reset at too low a VDD and leave the output far from VCM with
READY high for milliseconds. Take EN low and high again once VDD is in
range.

The pseudo-resistors across Cf and Cf' are scaled transconductors. Each
conducts K tanh(v/2nUT) between its driven end and its summing node, alike
in both directions, so a large signal stores no level on Cf. K is a copy of
the bias divided by 2304, about 1 pA in the listen setting and 8.5 times that
in the fast one, which sets the high-pass corner at 10.8 to 16.8 Hz (listen)
and 90 to 139 Hz (fast) over the corners.

FAST selects the fast setting. The sequencer holds it high while the reset is
closed, so the fast setting is in place when the reset opens, and for
N_FAST = 8192 clocks (8.2 ms) after the release and after the last clock on
which DET was high. The channel keeps listening in the fast setting with
READY high. The window bleeds what the release stores (a tone's
instantaneous level, the frozen noise and the switches' residue), and a long
overload holds it open until the last crest has passed.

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
     - 10
     - clocks of reset after bias_ok is seen
   * - N_SETTLE
     - 4
     - clocks from the reset opening to READY
   * - N_FAST
     - 8192
     - clocks of FAST after the release and after the last clock with DET
       high

Electrical characteristics
--------------------------

Figures are from one ``signoff run signoff/lullwake.toml`` of the circuits
and benches of commit 9a7f5d4 in a clean clone by ``.ci/run``, with every
block simulated from its schematic netlist except the OTA, which is simulated
from its extracted layout (capacitance only). The model's row is from the
model bench in the same run. The corners are tt (3.3 V, 27 C), ss_cold
(3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), with the
passives at their matching extremes and vth = 40 mV unless stated. IREF
comes from the hub model of the benches (1 uA with 100 Mohm and 1 pF across
the source) unless the row says plain (1 uA with 100 Mohm and no capacitor).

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
     - 39.78
     - 39.82
     - 39.78
     - 39.74
     - dB
   * - Closed-loop gain at 1 kHz, fast setting
     - 39.5 to 40.5
     - 39.88
     - 39.95
     - 39.88
     - 39.82
     - dB
   * - High-pass corner, listen setting
     - 9 to 20
     - 15.1
     - 16.8
     - 10.8
     - 13.4
     - Hz
   * - High-pass corner, fast setting
     - 80 to 150
     - 124.4
     - 138.5
     - 89.8
     - 111.3
     - Hz
   * - Input noise, 100 Hz to 20 kHz
     - 10
     - 3.76
     - 3.19
     - 4.40
     - 4.56
     - uVrms
   * - Input noise, 100 Hz to 20 kHz, fast setting (reported)
     - 
     - 4.48
     - 3.92
     - 4.91
     - 5.25
     - uVrms
   * - Phase margin, reset follower at VCM = 1.3 V
     - 55
     - 70.1
     - 73.2
     - 66.6
     - 65.0
     - deg
   * - Phase margin, 40 dB loop
     - 55
     - 90.4
     - 90.5
     - 90.4
     - 90.4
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
     - 0.098
     - 0.098
     - 0.099
     - 0.096
     - mV
   * - Release margin at vth = 20 mV, mean - 3 sigma
     - 1.5
     - 10.8
     - 10.7
     - 10.7
     - 11.1
     - mV
   * - Rest level at the listening operating point
     - +-4
     - -0.012
     - -0.007
     - -0.011
     - -0.033
     - mV
   * - Element's sourced against sunk limit, listen
     - 0.9 to 1.1
     - 0.951
     - 0.960
     - 1.048
     - 1.007
     - 
   * - Element's sourced against sunk limit, fast
     - 0.9 to 1.1
     - 0.961
     - 0.975
     - 1.003
     - 0.962
     - 
   * - Noise frozen by the reset, referred to the input (estimate)
     - 66
     - 41.7
     - 36.0
     - 43.3
     - 48.6
     - uVrms
   * - Noise frozen by the reset at the output, 3 sigma plus the error at READY (estimate)
     - 5
     - 13.14 (open)
     - 13.10 (open)
     - 15.10 (open)
     - 16.69 (open)
     - mV
   * - Wake-up, EN to READY with the output settled
     - 20
     - 17.99
     - 18.01
     - 18.08
     - 18.14
     - us
   * - Output error at READY
     - +-5
     - -0.69
     - -2.31
     - -2.18
     - 2.22
     - mV
   * - Output error at READY, IREF 8 us late
     - +-5
     - -0.66
     - -2.31
     - -2.18
     - 2.19
     - mV
   * - Wake-up, EN to READY, plain IREF
     - 20
     - 19.23
     - 19.22
     - 19.23
     - 19.07
     - us
   * - Largest deviation from the operating point from READY to 300 us after EN, plain IREF
     - +-5
     - 1.46
     - 3.78
     - 3.27
     - -2.36
     - mV
   * - Output step 60 us after the reset opens
     - +-10
     - 1.08
     - 3.32
     - 2.76
     - -2.75
     - mV
   * - Rest level 2 ms after a 3-cycle 30 mV burst, output last driven up
     - +-10
     - -0.41
     - -2.91
     - -1.26
     - 2.69
     - mV
   * - Rest level 2 ms after a 3-cycle 30 mV burst, output last driven down
     - +-10
     - 0.31
     - -2.36
     - -0.45
     - 3.47
     - mV
   * - Level from a 0.75 vth tone at release, 2 ms after the fast window, positive crest
     - +-10
     - -1.74
     - -1.09
     - 0.73
     - 0.02
     - mV
   * - Level from a 0.75 vth tone at release, 2 ms after the fast window, negative crest
     - +-10
     - -1.70
     - -2.19
     - 0.05
     - -0.55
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
     - 4.17
     - 3.26
     - 2.92
     - 12.22
     - nA
   * - Core-supply current in power-down
     - reported
     - 0.81
     - 0.04
     - 0.68
     - 48.34
     - nA
   * - Model against transistors, integrated input noise
     - +-1.5
     - -0.20
     - -0.27
     - -0.21
     - -0.14
     - dB

The frozen noise is a random offset at each wake-up, estimated from a .noise
run of the reset follower (``sampled`` bench); ngspice's devices are silent
in transient, so no transient shows it. A difference frozen between the
summing nodes reaches the output about 99 times larger, 3.60 to 4.82 mVrms
over the corners (``frozen`` bench). With the nominal error at READY, the
output is then more than 5 mV from its operating point at READY in about
24 % of wake-ups at tt, 25 % at ss_cold, 30 % at ss_hot and 35 % at ff_hot,
so the wake-up row fails in that share of wake-ups (open). Such a step bleeds with the fast setting's time constant of
1.2 to 1.8 ms, and until then it moves the threshold by up to three quarters
at vth = 20 mV. The kT/C noise of the two summing nodes alone, about 17 pF
each, gives about 2.2 mVrms at the output.

The active current from VDD is 118 uA at tt (limit 200 uA). The channel
makes no wrong decision at any corner with vth of 20, 40 and 200 mV, and the
wake-up cases with IREF absent and a 20 us VDD dip behave as the sequencer
intends at every corner (rows of ``signoff/lullwake.toml``), except that a
VDD dip gives one WAKE pulse before READY falls. The reset follower needs
12.7 to 13.1 us from EN to settle at ss_hot with a plain IREF, most of it for
the OTA to start,
so the reset stays closed for ten clocks after bias_ok and READY rises four
clocks after it opens. The operating point that the deviation row refers to
is the rest bench's listening operating point at the same corner, and from
READY on the output then moves only by the switches' release step and VCM's
later fall of about 0.5 mV. The 10 us wake-up is out of reach
with the present release step, since about 4.2 us go to bias_ok and the
synchronisers.

The high-pass corner stays inside its windows in 30 fixed-seed mismatch
samples at ss_hot and ss_cold, where its nominal figure is lowest and
highest: 9.77 to 18.0 Hz in the listen setting and 81.9 to 147.0 Hz in the
fast one. The element's sourced and sunk limits differ by up to 10.6 % in
the same samples at ss_hot (open).

The comparator's hysteresis is centred on the threshold. It is 3.8 to 4.2 mV
over the corners, each figure the mean of five fixed-seed mismatch samples
of lw_comp with its bias (model bench). With 0.6 mVrms
of noise at its input, 1.34 times the channel's worst output noise, a slow
signal crossing the threshold gives exactly one DET edge a crossing in every
mismatch sample at every corner (row comparator_chatter). With 1 mVrms, the
noise limit referred to the output, 3 of 10 samples at ff_hot give up to four extra
edges (open).

A 100 Hz tone at 2.5 times the threshold holds DET high for about 3.7 ms of
each cycle, which reloads the fast window: WAKE follows the tone, READY stays
high, and a 5 kHz burst at twice the threshold 1 ms after the tone is caught
in the fast setting, at every corner
(``burst`` bench, row burst_100hz).

After three cycles of a 30 mV, 1 kHz burst that drives the output to both
rails, the rest level returns to within 3.5 mV of its level before the burst
in 2 ms at every corner, for either sign of the last half-cycle (``overload``
bench, row overload_recovery).

After the plan's overload case, 50 ms of a 30 mV, 1 kHz burst with the
sequencer in the loop, the rest level 20 ms later is within 2.9 mV of its
level before at tt, ss_cold and ss_hot and within 6.8 mV at ff_hot, for
either sign of the last half-cycle (``make overload-run``, one run at each
corner outside CI, schematic with the extracted OTA, at commit b61c701; not
run again with the 20/5 um element pair and the present reset counts).

After the fast window has ended, a 5 kHz burst at twice the threshold is
caught and one at half of it is not, at every corner (``burst_late`` bench).

Sound present when the reset opens is stored on Cin and bled by the fast
setting. Such a sound can trip DET inside the fast window, and WAKE follows
it, because masking WAKE there would lengthen the wake-up. A 1 kHz tone at
0.75 times the threshold with its crest at the opening is, for example, at
up to 1.5 times the threshold half a period later. DET never toggles after
the window from the stored level. A sustained sound above the threshold keeps
the channel in the fast setting. A low-pitched sound (below about 150 Hz)
that lies above the threshold only in the listen setting wakes the hub again
each time the window ends, because the fast setting's corner attenuates it
below the threshold while the window is open.

Model
-----

The Python model (``lwmodel``) describes the channel by its gain and
high-pass corner, an input noise density and a Gaussian offset with the
comparator's hysteresis. The model bench fits it at each corner from the
OTA's own .noise, the gain stage's AC response and five fixed-seed mismatch
samples of the OTA and comparator, and compares its integrated input noise
from 100 Hz to 20 kHz with the channel's .noise. The noise gain that it fits
is 1.40 to 1.50, because the input pair's gate capacitance (3.2 to 3.3 pF)
acts on both inputs through the replica network.

The model runs the records that transistors cannot (``make records`` on the
parameters that the model bench fitted in the whole run, model figures). In
silence the predicted false-trigger rate is below 1e-300 per hour at every
vth from 20 to 200 mV, because the trip level lies 46 to 509 standard
deviations of the output noise above rest; the rate formula read 20 to 27 %
above a counted 2 s record at 2 to 3 standard deviations. Three-cycle tone
bursts from 100 Hz to 4 kHz at random phase, through a -38 dBV/Pa
microphone, are detected half the time at 61.5 dB SPL and 99 % of the time at
62.8 dB SPL with vth = 40 mV at tt (55.7 and 57.0 dB SPL at 20 mV, 75.4 and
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

Closed-loop gain from the microphone source at tt in both settings of the
pseudo-resistors, and the phase in the listen setting (``ac`` bench at
fastset 0 and 1, schematic with the extracted OTA):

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
