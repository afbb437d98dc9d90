Lullwake Listener datasheet
===========================

Lullwake Listener is a single-channel acoustic wake-up front end for a
sensor-hub chip, built as a hard macro on IHP SG13G2. An analog microphone
drives a capacitive-feedback gain stage of 40 dB around a two-stage Miller
OTA with a nulling resistor. A continuous-time comparator with 4 mV of
hysteresis compares the amplified signal with the hub's threshold and raises
WAKE. A sequencer in the 1.2 V core domain wakes the channel from power-down
in 15 us on the hub's 1 MHz clock.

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

Operation
---------

EN is sampled on the first clock edge, which enables the bias while the
amplifier's reset stays closed. The hub's IREF arrives with EN, and bias_ok
rises once a mirrored copy of it exceeds 0.14 to 0.46 uA. After two
synchroniser clocks the sequencer holds the reset for N_RST = 8 clocks, opens
it, and raises READY N_SETTLE = 3 clocks later. If bias_ok falls while the
channel is on, READY falls and the reset closes until the count has run
again. If DET stays high for N_HOLD = 16384 clocks, the reset runs again.

EN or RST_N low clears every sequencer flop at once, so the channel drops to
power-down with the clock stopped. With VCORE absent the level shifters fall
to power-down by themselves and hold the bias lines clamped.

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
     - 3
     - clocks from the reset opening to READY
   * - N_HOLD
     - 16384
     - clocks of DET high that re-run the reset

Electrical characteristics
--------------------------

Figures are from the schematic netlists with estimated wire loads, from one
``signoff run signoff/lullwake.toml`` of this revision. No layout is drawn or
extracted yet. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C),
ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), with the passives at their
matching extremes and vth = 40 mV unless stated.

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
     - 39.94
     - 39.95
     - 39.91
     - 39.90
     - dB
   * - Input noise, 100 Hz to 20 kHz
     - 10
     - 3.66
     - 3.08
     - 4.33
     - 4.50
     - uVrms
   * - Phase margin, reset follower at VCM = 1.3 V
     - 55
     - 75.0
     - 78.9
     - 72.0
     - 69.3
     - deg
   * - Phase margin, 40 dB loop
     - 55
     - 90.1
     - 90.2
     - 90.1
     - 90.0
     - deg
   * - OTA open-loop DC gain
     - 80
     - 122.8
     - 123.2
     - 120.2
     - 119.1
     - dB
   * - Offset at the threshold, mean + 3 sigma
     - 0.2
     - 0.030
     - 0.032
     - 0.040
     - 0.033
     - mV
   * - Offset at the threshold, mean - 3 sigma
     - -0.2
     - -0.023
     - -0.021
     - -0.012
     - -0.021
     - mV
   * - Noise frozen by the reset, referred to the input (estimate)
     - 66
     - 44.5
     - 38.3
     - 46.4
     - 52.4
     - uVrms
   * - Wake-up, EN to READY with the output settled
     - 20
     - 14.98
     - 14.98
     - 14.98
     - 14.98
     - us
   * - Output error at READY
     - +-5
     - -1.6
     - -1.6
     - -0.8
     - -1.2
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
     - 0.52
     - 0.38
     - 0.77
     - 5.7
     - nA
   * - Core-supply current in power-down
     - reported
     - 0.68
     - 0.03
     - 0.58
     - 41
     - nA

The frozen noise is a random offset at each wake-up, estimated from a .noise
run of the reset follower (``sampled`` bench, ``signoff sim`` at each corner);
ngspice's devices are silent in transient, so no transient shows it.

The active current from VDD is 114 uA at tt (limit 200 uA). The channel
makes no wrong decision at any corner with vth of 20, 40 and 200 mV, and the
wake-up cases with IREF 8 us late, IREF absent and a 20 us VDD dip behave as
the sequencer intends at every corner (rows of ``signoff/lullwake.toml``).

The pseudo-resistors' high-pass corner is not bounded from below: at tt it
lies below 0.01 Hz (AC run of an earlier netlist). With the reset open the
summing nodes are held only by the pseudo-resistors, and the output's level
over tens of milliseconds after wake-up has not been simulated yet. The
sequencer's N_HOLD reset catches only a shift upwards. Both are listed as
open.

After three cycles of a 30 mV, 1 kHz burst that drives the output to both
rails, the rest level returns to within 4.4 mV of its level before the burst
in 2 ms at every corner, for either sign of the last half-cycle (``overload``
bench, row overload_recovery).

Curves
------

Closed-loop gain from the microphone source at tt (``ac`` bench, schematic):

.. image:: plots/gain.png

Input-referred noise density at tt (``noise`` bench, schematic):

.. image:: plots/noise.png

Loop gain of the reset follower at VCM = 1.3 V, tt (``stb_follower`` bench,
schematic):

.. image:: plots/follower.png

Wake-up from power-down at tt (``wake`` bench, schematic):

.. image:: plots/wake.png

Bursts at twice and half the threshold at tt (``channel`` bench, schematic):

.. image:: plots/channel.png
