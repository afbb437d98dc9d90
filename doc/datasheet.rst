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
``signoff run signoff/lullwake.toml`` of the circuits and benches of commit
2842fac. No layout is drawn or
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
     - 39.95
     - 39.95
     - 39.92
     - 39.94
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
     - 71.9
     - 75.1
     - 68.1
     - 66.7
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
     - 0.064
     - 0.031
     - 0.039
     - 0.121
     - mV
   * - Offset at the threshold, mean - 3 sigma
     - -0.2
     - -0.022
     - -0.041
     - -0.030
     - 0.008
     - mV
   * - Noise frozen by the reset, referred to the input (estimate)
     - 66
     - 43.8
     - 37.3
     - 45.5
     - 51.8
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
     - -0.75
     - -2.93
     - -2.52
     - 2.85
     - mV
   * - Rest level 2 ms after a 3-cycle 30 mV burst, output last driven up
     - +-10
     - -0.42
     - 0.21
     - -1.43
     - -1.18
     - mV
   * - Rest level 2 ms after a 3-cycle 30 mV burst, output last driven down
     - +-10
     - -0.96
     - -0.84
     - -2.66
     - -2.90
     - mV
   * - Output step when the reset opens
     - +-10
     - 0.78
     - 3.34
     - 2.49
     - -3.56
     - mV
   * - Level stored from a 0.75 vth tone at release, 20 ms on, positive crest (open)
     - +-10
     - 29.2
     - 32.9
     - 28.3
     - 7.9
     - mV
   * - Level stored from a 0.75 vth tone at release, 20 ms on, negative crest (open)
     - +-10
     - -29.2
     - -25.6
     - -22.4
     - -11.2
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
     - 0.53
     - 0.39
     - 0.79
     - 5.76
     - nA
   * - Core-supply current in power-down
     - reported
     - 0.68
     - 0.03
     - 0.58
     - 41.48
     - nA

The frozen noise is a random offset at each wake-up, estimated from a .noise
run of the reset follower (``sampled`` bench); ngspice's devices are silent
in transient, so no transient shows it.

The active current from VDD is 114 uA at tt (limit 200 uA). The channel
makes no wrong decision at any corner with vth of 20, 40 and 200 mV, and the
wake-up cases with IREF 8 us late, IREF absent and a 20 us VDD dip behave as
the sequencer intends at every corner (rows of ``signoff/lullwake.toml``).

A 100 Hz tone at 2.5 times the threshold holds DET high for about 3.7 ms of
each cycle, well short of N_HOLD (16.4 ms): WAKE follows the tone, READY
stays high, and a 5 kHz burst at twice the threshold 1 ms after the tone is
caught, at every corner (``burst`` bench, row burst_100hz).

After three cycles of a 30 mV, 1 kHz burst that drives the output to both
rails, the rest level returns to within 2.9 mV of its level before the burst
in 2 ms at every corner, for either sign of the last half-cycle (``overload``
bench, row overload_recovery).

After the plan's overload case, 50 ms of a 30 mV, 1 kHz burst with the
sequencer in the loop, the rest level 20 ms later is within 3.1 mV of its
level before at tt and ss_cold, 7.1 mV at ff_hot, and 26.6 mV below it at
ss_hot, for either sign of the last half-cycle (``make overload-run``,
schematic, one run at each corner outside CI, listed as open). The clipped output averages
0.2 to 0.4 V above VCM during the burst, the pseudo-resistors carry that
into Cf, and the level left below VCM decays only through them.

Known limitation: sound present when the reset opens is stored on Cin. A
1 kHz tone at 0.75 times the threshold with its crest at the opening leaves
the output swinging about a level 22 to 33 mV from VCM at tt, ss_cold and
ss_hot 20 ms later, and 8 to 11 mV at ff_hot (``tone`` bench, row
tone_at_release, open). Only the pseudo-resistors let that level go, and
their high-pass corner is not bounded from below: at tt the stored level
falls from 30.4 to 29.2 mV between 5 and 20 ms after release, a time
constant of about 0.4 s (``tone`` at tt, schematic, ``signoff sim`` records of
5 and 20 ms). While it lasts, a stored level of that size moves the effective
threshold by up to 0.75 times vth in either direction.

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
