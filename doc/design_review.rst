Design review
=============

The plan was reviewed twice before it was built, and the changes made while the
first cut was built were reviewed once more. Each finding below has a failing
case worked through by hand or by a short simulation, a severity, the fix (or
the reason there is none) and the run that covers it. Bench names refer to the
benches of ``signoff/lullwake.toml``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A minimum transmission gate has about 10 kohm at ss_cold with VCM at
       1.3 V. Into about 19.6 pF on the summing node it makes a pole at
       0.74 MHz inside the reset follower, and a 6 MHz OTA keeps about
       10 degrees of margin.
     - high
     - OTA GBW held at 1 to 2 MHz. The switch is an NMOS T-switch, 3.0 kohm
       at its weakest corner (ss_hot, VCM = 1.3 V), a pole 2.9 times above
       the follower's crossover, which still leaves 68 degrees.
     - ``stb_follower`` with VCM forced to 1.3 V, row pm_follower
   * - R2
     - With VDD up and VCORE at 0 the shifter latches keep any state, so the
       bias can stay on. EN falling with CLK stopped leaves bias_en high.
     - high
     - VCORE detector forcing the shifters, shifter leakers (C3), EN and
       RST_N gate the sequencer outputs after the flops and clear every flop.
     - ``pd`` (VDD first, EN low, clock stopped, VCORE removed), row pd_current
   * - R3
     - READY is open loop: IREF late by 8 us, IREF absent or a VDD dip while
       READY is high leave the reset open on a channel that is not biased.
     - high
     - bias_ok from a mirrored copy of IREF, counted after synchronisation,
       READY dropped and the reset closed when bias_ok falls.
     - ``wake_iref_late``, ``wake_iref_absent``, ``wake_vdd_dip`` (listed as
       pending until they are built)
   * - R4
     - At vth = 5 mV with 10 mV of hysteresis the release point is VCM
       itself, so WAKE sticks.
     - high
     - 4 mV of hysteresis, vth from 20 to 200 mV.
     - ``channel`` at vth = 20 and 200 mV, rows function and function_tt
   * - R5
     - Half of 10 mV of hysteresis plus the residue break the offset mean,
       and a rising ramp at the source reads the trip the wrong way for an
       inverting stage.
     - high
     - 4 mV of hysteresis, falling ramp, offset taken at the output and
       divided by the gain measured in the same deck, no clock.
     - ``offset`` (30 fixed-seed samples a corner), row offset
   * - R6
     - A 2 uA VCM stack needs about 9 us to lift Cin' out of power-down, so
       VCM still moves at release.
     - medium
     - VCM stack fed with 10 uA, wake bench starts with every node discharged.
     - ``wake``, row wake
   * - R7
     - The hub's 100 Mohm into an IREF pin clamped to VSS draws 36 nA at
       ff_hot.
     - medium
     - The pin is disconnected by a switch in power-down, the inner node
       clamped.
     - ``pd`` prints iref_pd_na and counts it in idd_pd_na
   * - R8
     - A loud burst leaves unequal charge behind the pseudo-resistors and the
       step decays over milliseconds to seconds.
     - medium
     - The sequencer re-runs the reset after N_HOLD clocks of DET high.
     - the overload run, not built yet (listed as pending)
   * - R9
     - A noise model of the OTA alone misses the noise gain and the
       pseudo-resistor term by about 2.6 dB.
     - medium
     - The model adds both terms and the source's thermal noise.
     - row model_noise, the model is not built yet (listed as pending)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - vth = 40 mV, a 100 Hz tone of 1 mV peak keeps DET high for 3.7 ms.
       With N_HOLD = 2048 the sequencer takes it for an overload and resets
       near the crest, which leaves 99 mV of offset decaying for 160 ms.
     - high
     - N_HOLD = 16384 clocks (16.4 ms), longer than a half-cycle at 100 Hz
       and still inside the 20 ms recovery.
     - ``burst`` (one cycle of 100 Hz at 2.5 vth, then a 5 kHz burst at
       2 vth, sequencer in the loop), row burst_100hz: no wrong decision at
       any corner. A copy with N_HOLD = 2048 gives 2 wrong decisions at tt
       (``signoff sim`` of the bench, run once outside CI)
   * - S2
     - A tone present when the reset opens is stored on Cin as an offset, and
       the pseudo-resistor corner, bounded only from above, can be far below
       1 Hz at tt and cold, so the error lasts seconds.
     - high
     - None yet. A pseudo-resistor whose corner a bias holds between about
       9 and 20 Hz at every corner is the planned remedy: a stored level of
       0.75 vth decays to vth/4 within the 20 ms recovery budget only above
       8.7 Hz. It changes the plan, so it is reviewed before it is built.
     - ``tone`` (a 1 kHz tone at 0.75 vth with its crest at the opening,
       both signs), row tone_at_release: 29.2 mV at tt and 32.9 mV at
       ss_cold against 10 mV, open and listed as pending
   * - S3
     - An overload whose last half-cycle leaves the output below VCM never
       starts the N_HOLD count, so only the pseudo-resistor restores it.
     - medium
     - None yet. A pseudo-resistor corner bounded from below (S2), or a
       low-side detector that also starts the N_HOLD count (see C-F2); each
       changes the plan and is reviewed before it is built.
     - ``overload`` (three cycles, both final polarities, every corner),
       row overload_recovery: met, 2.9 mV at worst. ``make overload-run``
       (50 ms burst, both final polarities, every corner, outside CI): both
       polarities leave about -26 mV at ss_hot 20 ms on, against 10 mV,
       open and listed as pending
   * - S4
     - READY high, the hub stops CLK, lowers EN, restarts later. The flops
       still hold the listening state, so READY is high while the amplifier
       restarts with the reset open.
     - high
     - Every sequencer flop, the synchronisers included, is cleared while EN
       or RST_N is low.
     - ``pd`` (READY read before the clock stops), the sequencer bench when
       it is built (listed as pending)
   * - S5
     - The output can meet 5 mV at READY while still moving towards a larger
       final error, because the loop's time constant is about 19 us.
     - medium
     - t_wake runs to the later of READY and the output's last entry into
       +-5 mV, watched for 100 us after READY. A run whose output is outside
       the band at the end of the watch gives no figure.
     - ``wake``, row wake, and the tests of ``lwmeas.wake``
   * - S6
     - The OTA noise frozen on the summing node when the reset opens is
       multiplied by about 120 at the output: 2.3 to 3.2 mVrms, most of the
       5 mV.
     - medium
     - Estimated with a .noise run of the reset follower: the voltage across
       Cin less that across Cin', from 20 kHz upwards (slower noise cancels
       against its sample), is 38 to 52 uVrms at the corners, or about 4 to
       5 mVrms at the output. It is a random offset at every wake-up. A row
       holds it to 66 uVrms, so that its 3 sigma fits the offset row's
       0.2 mV.
     - ``sampled``, row sampled_noise
   * - S6b
     - The frozen step is an error at READY, which bleeds only over
       milliseconds: 3.6 to 4.9 mVrms at the output, 3 sigma plus the error
       12.9 to 16.6 mV against 5 mV.
     - high
     - Not fixed: the summing nodes' kT/C alone is 2.2 mVrms there.
     - row frozen_at_ready (listed)

Review of the changes made for the first build
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C-F1
     - bias_ok was an inverter on VCORE driven by a node pulled up from VDD.
       With VDD at 0 that node sits at 0 V, so bias_ok reads good. A VDD dip
       while READY is high, or VCORE before VDD, leaves the reset open.
     - high
     - The node is now pulled up by a copy of IREF from VDD and pulled down
       by a weak sink whose gates sit on VCORE, and two inverters on VCORE
       buffer it. With VDD at 0 and VCORE present, bias_ok is low.
     - ``wake``, rows wake_vdd_dip and wake_vdd_dip_error
   * - C-F2
     - N_HOLD only acts on residues that keep DET high. A residue below VCM,
       or a positive one that decays below the release point before the
       count ends, is left to the pseudo-resistor.
     - medium
     - None yet, the same remedy as S3.
     - ``make overload-run``: misses at ss_hot (S3), open and listed
   * - C-F3
     - The reference of the wake figure, an operating point of an awake copy
       with the reset open, is set by leakage into the summing nodes and does
       not converge at ff_hot.
     - medium
     - The reference is the output's own level 100 to 120 us after READY.
       The charge-injection residue then shows in the offset row, whose rest
       point is read after the reset opens.
     - ``wake``, ``offset``
   * - C-F4
     - READY decoded from two state bits can glitch when both bits change.
     - low
     - READY and WAKE come from flops, still gated after the flops.
     - ``wake``, ``channel``
   * - C-C1
     - A power-down window that opens at a transition averages recharge
       current into the leakage figure.
     - low
     - Every window of the pd bench opens at least 30 us after the last
       transition.
     - ``pd``

Changes found sound in that review: the asynchronous clear and its release
near a clock edge, the shifter leakers at every corner (2.0 to 5.2 uA per
shifter when on, at most 0.2 nA in power-down, falling to power-down by
itself below 0.45 to 0.68 V of VCORE), the reset drive's polarity through the
inverter, and the replica Cf'.

Review of the changes made while building
-----------------------------------------

Three changes were made while the first cut was built: an NMOS-only reset
switch in place of the transmission gate (C8), the pseudo-resistor wells moved
from the middle node to the driven side (C9), and a DC servo in the
small-signal benches (C10). A further review found the following.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D-F1
     - With the wells on the driven side the summing node's diffusion sits
       in a well at the OTA output, a junction that conducts once the output
       falls about 0.4 V below inn. A 30 mV burst at tt left the output at
       the 3.3 V rail 8 ms later, and 4 mV bursts walked the rest level up.
       The operating-point pull that C9 was meant to cure was an artefact:
       the kit's hv PMOS has no well-to-substrate element.
     - high
     - Wells back on the middle node, as planned. The operating point is
       left to the benches' servo.
     - ``overload`` at both polarities, row overload_recovery
   * - D-F2
     - The single NMOS switch, gate at 0 V, leaks about 20 pA from the
       summing node at ff_hot whenever the output clips to VSS, so a loud
       burst leaves the output 262 mV high.
     - medium
     - T-switch: two 5 um halves, the middle held at VCM while open, so the
       half on the summing node sees no drain voltage (35 fA at ff_hot with
       the output at 0 V).
     - ``overload``, row overload_recovery
   * - D-F3
     - The charge residue at release is about 1.8 mV at the output against
       a budget of 1 mV, which leaves little of the offset mean budget.
     - medium
     - None yet: the offset row is met with the residue included (mean
       +- 3 sigma within -0.023 and +0.040 mV), and the budget is the plan's,
       not the specification's.
     - ``offset``, row offset, ``wake``, row wake_error
   * - D-F4
     - The servo hides the DC level and any large-signal fault from the
       small-signal rows.
     - medium
     - The overload bench runs without a servo. A long post-wake transient
       to find the real awake level is not built (listed as pending).
     - ``overload``
   * - D-F5
     - The switch is weakest at ss_hot, not ss_cold: 2.26 kohm there for
       the single device.
     - low
     - The T-switch is judged at ss_hot: 3.0 kohm at VCM = 1.3 V, a pole 2.9
       times above the follower's crossover (the plan's budget is 3 times),
       68 degrees of margin.
     - ``stb_follower`` at every corner, row pm_follower

Checked and found sound in that review: the switch's on-resistance at
ss_cold, the follower's margin at ss_cold and ss_hot, the junction leakage
of the NMOS switch at 1 V (the replica cancels it), and the servo's effect on
the small-signal figures (below 1e-4 at the high-pass corner, noiseless).

Changes made after the reviews
------------------------------

The reset switch is an NMOS T-switch (D-F2). In an n-well at VDD a PMOS half
leaked several pA into the summing node at ff_hot, more than the
pseudo-resistor carries, and a single NMOS leaks once the output clips to VSS.
The pseudo-resistor's wells are on its middle node, as planned (D-F1). This
departs from the plan's CMOS transmission gate, and the switch cell has a VCM
port for its clamp.

Review of the T-switch
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E-F1
     - With two 5 um halves the output stepped 8 to 36 mV when the reset
       opened (36 mV at ff_hot with VCM at 0.9 V), because the feedback
       switch's driven side is the moving OTA output while the replica's is
       VCM. At vth = 20 mV the output would rest above the threshold.
     - high
     - The half on the summing node is 2 um, the driven half 6 um, and the
       dummy is at minimum width, because a half-size dummy overcorrected:
       -3.6 to +3.3 mV over the corners in the offset bench's nominal runs,
       68 degrees of follower margin at ss_hot.
     - ``offset``, row release_residue; ``channel`` at vth = 20 mV
   * - E-F2
     - The reset stores about 97 % of the OTA's offset, so 3 mV of OTA offset
       adds about 10 mV to the release step with the 5 um halves.
     - low
     - Scales down with the narrower half; a random term that the offset
       row's mismatch samples include.
     - ``offset``, row offset
   * - E-F3
     - The switch cell's ports (a, b, rst, rstb, vcm, vss) differ from the
       plan's transmission gate, so a cell placed from the plan would tie the
       clamp to VDD.
     - low
     - The gain stage is the only user, and its generator wires VCM.
     - ``spice/gen_gainstage.py``

Checked and found sound: leakage at ff_hot with the driven side at either
rail (32 to 43 fA, equal on both switches, so the replica cancels it), the
clamp holding the middle within a microvolt of VCM, the follower's margin at
ss_hot and tt, and the 5 ns overlap of rst and rstb at the edges, which
disturbs nothing because the middle already sits at VCM.

Review of revision 3
--------------------

Revision 3 of the plan replaces the pseudo-resistor with a balanced element
whose bias bounds its high-pass corner, with a fast setting that the
sequencer selects after each release. The review of that revision found five
faults by hand calculation, and the plan was fixed for each. The sequencer's
part (FAST) is built. The element and its bias were built and simulated, and
failed in the ways listed in the next table, so the macro still carries the
first cut's pseudo-resistor and each row below stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - Gates on one bias line referred to VCM make a rectifier: with the
       output above VCM the element conducts without limit, below it
       saturates. A 30 mV, 1 kHz overload moves about 400 fC a crest and
       leaves the output at VSS for 0.3 to 0.8 s.
     - high
     - The plan's fix: each element's gates follow its own middle node, so
       it conducts K tanh(v/2UT) in either direction. Built but not in the
       macro (B2, B3).
     - rows function and overload_recovery, ``make overload-run`` (open)
   * - T2
     - A saturating element bleeds a large level at K/Cf = 2 UT 2 pi fc,
       not exponentially: 24.7 mV/ms at ss_cold with a 90 Hz fast corner.
     - high
     - The fast setting is held to a bleed rate of 20 mV/ms as well as a
       corner. The built element gave 33 to 39 mV/ms (K of 4.9 to 5.8 pA on a
       nominal Cf of 150 fF, DC sweep of the cell at the four corners).
     - rows hp_corner_fast and tone_at_release, not in CI until the element
       is in the macro
   * - T3
     - A residue above vth holds DET high, so FAST waits N_HOLD and the
       output is still far off 20 ms later.
     - medium
     - N_HOLD stays at 16384 clocks, and FAST replaces the hard re-reset in
       the sequencer.
     - ``make overload-run`` (open)
   * - T4
     - A 1 kHz tone at 0.75 vth with its crest at the release reaches 1.15
       to 1.31 vth half a period later in the fast setting, so WAKE can fire
       inside the fast window although the tone is below the threshold.
     - medium
     - Masking WAKE through the fast window would break the 20 us wake-up,
       so the datasheet will state the case. DET must not toggle after the
       fast window.
     - ``tone``, DET edges after the fast window (not built)
   * - T5
     - With FAST raised after every pause in DET, voiced speech keeps the
       channel in the fast setting, and with a 200 Hz corner a 100 Hz burst
       at twice the threshold reaches only 0.89 vth.
     - medium
     - FAST only after a release and after N_HOLD (built in lw_seq), and a
       fast corner of at most 150 Hz.
     - ``seq`` bench; rows function, function_tt and burst_100hz with
       bursts after the fast window (not built)

The balanced element as first built
-----------------------------------

The element was built as two 1 by 20 um hv PMOS halves whose gates follow the
middle node through an NMOS follower and an equal NMOS diode on one source
(their body effects cancel) and a PMOS translinear loop (a diode down, a
follower up, a diode down to the gates), so that K is a scaled copy of bias
currents with the PMOS threshold cancelled. A bias cell copied IREF into three
lines and switched seven more units into the K line for the fast setting. Its
corners were 11.1 to 13.0 Hz (listen) and 90 to 108 Hz (fast) at tt, ss_hot
and ff_hot (``ac``, schematic with the extracted OTA, whole signoff run), and
10.1 to 16.0 Hz in 30 mismatch samples at tt, within the plan's windows; the
ss_cold run found no operating point (B4).
It then failed in the channel as follows, and was taken out of the macro.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - One cycle of 100 Hz at 2.5 vth from 0.1 to 10.1 ms after release,
       then a 5 kHz burst at 2 vth at 11.1 ms: the burst is missed at tt.
       In the fast setting the element bleeds the tone's first half-cycle at
       its saturated rate, and the listen setting that follows the fast
       window at 8.2 ms keeps most of that charge, so the output rests about
       44 mV below VCM when the burst comes. A behavioural model of the
       element gives 26 mV with an 80 Hz fast corner and 64 mV with 150 Hz.
     - high
     - None yet. Ending the fast window only once DET has been low for a
       while, or a lower fast corner with tighter matching, each changes the
       plan and is reviewed before it is built.
     - ``burst``, row burst_100hz
   * - B2
     - The element's translinear loop needs its sources about 0.1 V above
       the middle node, which follows the higher end. The OTA output reaches
       VDD to within 1 mV in an overload, and there K rises 2 times at
       VDD - 0.1 V and 10 times at VDD (DC sweep of the cell). Three cycles
       of a 30 mV, 1 kHz overload left the output 345 to 409 mV below its
       level before, at every corner.
     - high
     - None built. A clamp that holds the OTA output about 0.6 V below VDD
       (an hv PMOS from the output to VSS with its gate on vbpc) is
       proposed.
     - ``overload``, row overload_recovery
   * - B3
     - From power-down the bias lines slew at nanoamps into picofarads of
       20 um long gates, so the K line reached its level only about 140 us
       after EN at ff_hot. Meanwhile the element's nodes floated, its middle
       node was carried up to 2.8 V with its gates, and the output moved by
       7 mV after READY: wake-up of 61 us at ff_hot and 75 us at ss_hot,
       against 20 us, and -7.7 mV of error with IREF 8 us late at ff_hot.
     - high
     - None built. The plan asks the bias to rest near its working level in
       power-down; the middle node also needs an anchor while the reset is
       closed.
     - ``wake``, rows wake and wake_iref_late
   * - B4
     - The bias lines' diode loops carry nanoamps, and the operating point
       of the ``ac``, ``noise`` and ``stb_loop`` benches failed at ss_cold.
     - low
     - A starting guess for the three lines (.nodeset) made a copy of the
       ``ac`` deck converge at ss_cold (ngspice run of the copy).
     - ``ac``, ``noise``, ``stb_loop``

Review of the balanced element as built
---------------------------------------

A reviewer who had no part in the element read the specification, revision 3
and a description of the element as built, with the output clamp proposed for
B2, and ran short simulations of the cells. The findings stand against that
element, which is not in the macro. They set what its next version must
answer before it is built again.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - The middle node rises quickly with the higher end but falls only
       through the element's own current, about 2K over roughly 17 fF, a
       time constant near 0.3 ms in the listen setting. With 100 mV peak at
       1 kHz across one element at tt the mean current was +0.50 pA against
       a K of 0.68 pA, and it never reversed, so the element rectifies at
       ordinary levels: about 0.9 mV/ms of drift with a tone at vth, more
       at larger levels. This is also behind B1.
     - high
     - None built. A hard reset after an overload (a detector on the output
       leaving VCM by about 0.5 V for a set count), or a swing across the
       element reduced by a capacitive tee, each changes the plan; a row
       on the element alone (its mean current with a tone at vth and at
       2.5 vth, at most a few % of K) would cover it.
     - ``overload``, ``burst``; a row on the element alone, not built
   * - G2
     - The bias lines float in power-down and slew afterwards (B3): vn at
       its level about 80 us after EN, vp about 150 us, vk about 130 us at
       ff_hot, and the middle nodes still 84 mV above VCM 1.19 ms later.
     - high
     - None built. A larger start-up current while the reset is closed, the
       K line brought up no later than the others, and the K line's
       readiness folded into bias_ok.
     - ``wake``, rows wake and wake_iref_late
   * - G3
     - Corner spread and mismatch together: the listen corner at ss_hot
       (11.1 Hz) with the 30-sample spread seen at tt (x0.78 to x1.23)
       reaches 8.6 Hz, below 9 Hz, and the fast corner 71 Hz, below 80 Hz
       (calculated from the runs). The product of the two spreads, x1.9,
       is wider than the fast window's x1.875.
     - medium
     - Larger element and translinear devices to cut the mismatch of K.
     - rows hp_corner and hp_corner_fast, with mismatch at every corner
   * - G4
     - The proposed clamp of B2 holds the output below VDD - 0.6 V only at
       about W/L = 80, and the element's saturated current still rises
       with the output well below that (0.84 pA at 2.0 V and 1.19 pA at
       3.0 V at ff_hot, against 0.78 pA at 0.3 V). In a copy of the overload
       bench with the clamp, the shift was -153 mV at tt and -174 mV at
       ff_hot against 10 mV.
     - high
     - Not built. If a clamp is kept, it is referred to VCM on both sides
       (about VCM +- 0.5 V), after G1 is fixed.
     - ``overload``, row overload_recovery

Checked and found sound by the reviewer: the clamp's leakage, offset and
noise, the element's sizing against its K, the bleed rate of the fast setting
(about 30 mV/ms at its lowest K), the chain's headroom with the output at VSS,
the charge of the FAST edges (about 0.2 mV at the output, cancelled by the
replica), power-down current, stability, and the sequencer's modes.

Finding on the rest level
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - Released at tt with no input, the first cut's output rose to +47 mV
       above VCM within 0.3 s and DET went high (20 us step, gmin 1e-15 or
       1e-18, rshunt 1e18, default abstol and reltol 1e-4).
     - high
     - The bias-controlled element was built and withdrawn (B1 to B4). A
       40 ms record at tt with abstol 1e-15 fell to -21.5 mV at reltol 1e-4
       but stayed within 1.9 mV of VCM at reltol 1e-5 with chgtol 1e-18, so
       the drift seen so far is at least partly numerical. The rest bench
       now runs at the tighter tolerances.
     - ``make rest-run``, row rest_level (not run: about five and a half
       hours a run)

Review of the settle count and the comparator's hysteresis
----------------------------------------------------------

Two later changes were reviewed before they were kept: six settle clocks
instead of three, because the output was 5.36 mV from its level at READY at
ff_hot with the extracted OTA, and a comparator whose release point was moved
7 mV lower to stop it chattering on a slow signal with 1 mVrms of noise. A
reviewer who had no part in either read the specification, the plan and the
sources, and ran short simulations of copies of the benches. The settle count
was kept. The hysteresis change was withdrawn (H2, H3), and the chatter case
now has two rows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - Six settle clocks meet the 5 mV error at READY only at nominal. With
       30 fixed-seed mismatch samples of the wake bench at ff_hot the error
       was 3.78 mV on average with a sigma of 2.42 mV, eight samples were over
       5 mV, and six took longer than 20 us to settle (up to 25.1 us). The
       error is about 0.72 times the release step, whose mean at ff_hot is
       -6.3 mV with a sigma of 1.8 mV, and no count meets both 5 mV and 20 us
       at three sigma.
     - high
     - Not fixed. The step comes from an imbalance of the charge that the
       main and replica switches inject at ff_hot; the switch must be
       rebalanced before the count is chosen from the spread. Six clocks
       stay, because three are worse in every sample.
     - wake bench with mismatch samples at ff_hot (listed in the pending
       list as wake_mismatch)
   * - H2
     - With the release point moved to 7.2 to 9.0 mV below VTH, a level
       stored at release at vth = 20 mV (a tone at 0.75 vth on its crest
       stores about 15 mV) stays above the release point when the sound
       stops, and holds DET high for about 0.24 s at ss_cold. A stored level
       lands between the two trip points in about 2.3 % of wake-ups, against
       0.06 % with 4 mV of hysteresis.
     - medium
     - Change withdrawn: M5 is back at 2.58 um, 4 mV centred on VTH.
     - rows function and tone_at_release
   * - H3
     - The chatter bench drives 1 mVrms, the noise row's limit referred to
       the output. The channel's worst measured noise is 4.48 uVrms at
       ff_hot, 0.45 mVrms at the output, and there the 4 mV comparator gave
       no extra edges in 10 samples.
     - medium
     - The row comparator_chatter runs at 0.6 mVrms (1.34 times the worst
       measured noise) at every corner and is met. The case at 1 mVrms stays
       as its own row at ff_hot, unmet and listed, because widening the
       hysteresis to meet it costs H2.
     - rows comparator_chatter and comparator_chatter_limit
   * - H4
     - The plan, README and datasheet still gave N_SETTLE = 3, a wake-up of
       15 to 16.4 us and 4 mV of hysteresis for the withdrawn comparator.
       About 4.2 us of the wake-up is fixed (bias_ok and the synchronisers),
       so a 10 us wake-up leaves at most five clocks for N_RST and N_SETTLE,
       and three settle clocks already miss the 5 mV at ff_hot.
     - low
     - The README and datasheet give the six clocks and state that the
       10 us stretch is out of reach with this release step. The plan is
       not the project's to edit.
     - none (documents)
   * - H5
     - The offset row's mean (0.084 mV at ff_hot) comes mostly from the
       release step divided by the gain, and the gain that the deck measures
       scatters from 78 to 116 because the step is still settling inside the
       gain window.
     - low
     - Not fixed; the same cause as H1.
     - row offset

Review of revision 4
--------------------

Revision 4 of the plan takes the scaled transconductor into the macro, reloads
the fast window while DET is high, moves the offset and rest figures to the
listening operating point, holds the wake-up error in mismatch and sets a CPU
budget for CI. Its review found V1 to V5 by hand calculation, and a review of
the work drawn from it found X1 to X5. The fixes below are built, except
where the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - A falling trip 7 to 9 mV below VTH, proposed to stop chatter at
       1 mVrms, lies 11 to 13 mV above VCM at vth = 20 mV, while the
       listening rest level spreads with about 4.1 mV sigma against the
       comparator. A part resting 12 mV high meets the offset row but holds
       DET and WAKE high after its first word.
     - high
     - The hysteresis stays at 4 mV centred on VTH. The release margin at
       vth = 20 mV, falling trip less rest level, is held at 1.5 mV at mean
       minus 3 sigma at every corner. The chatter case at 1 mVrms stays
       listed.
     - row release_margin (offset bench, 30 samples a corner); row
       comparator_chatter_limit (open)
   * - V2
     - Balancing only the mean of the release step leaves the error at READY
       at 5.3 mV at 3 sigma at ff_hot.
     - high
     - Not built in this work: the switches are reworked together with the
       wake-up in mismatch.
     - wake_mismatch (pending)
   * - V3
     - With sourced and sunk limits 1.09 apart, a long clipped overload
       drifts Cf towards about -0.2 V, and a 4096-clock window leaves
       -53 mV after a 500 ms burst at ss_hot.
     - medium
     - N_FAST stays at 8192 clocks. The element's ratio is held within 10 %
       at every corner; in mismatch it is not yet (E2).
     - rows element_ratio, element_ratio_fast and their mismatch rows;
       ``make overload-run``
   * - V4
     - The tone and burst records and the 120 offset runs did not fit the
       CPU budget.
     - medium
     - The offset bench starts from the listening operating point with no
       clock and a short record; the tone record ends 2 ms after FAST falls.
     - the CPU table of the whole run in the design notes
   * - V5
     - Each element's output devices carry shot noise 2qK, n times that of a
       resistor of the same conductance, about 3 uVrms at the input in the
       fast setting.
     - low
     - The noise bench reports the fast setting beside the row.
     - row noise_fast (reported)
   * - X2
     - The offset bench never opens the reset at the listening operating
       point, so release_residue would lose its figure.
     - high
     - The wake bench runs on to 60 us after the release and prints the
       step there.
     - row release_residue on the wake bench
   * - X3
     - The CPU budget did not close across the work orders, and a clocked
       record at the tight tolerances would exceed 10 minutes.
     - high
     - The element's work leaves CI at most 185 CPU-minutes; figures that
       need tighter tolerances than CI can carry are make targets.
     - the CPU table of the whole run in the design notes
   * - X4
     - Mismatch samples of the corners were asked only at tt, where neither
       window is near its edge.
     - medium
     - 30 samples at ss_hot and ss_cold, where the nominal corners are lowest
       and highest, for both settings.
     - rows hp_corner_mismatch and hp_corner_fast_mismatch
   * - X5
     - A rest record started at the operating point stays there unless the
       solver drifts, so it proves nothing.
     - medium
     - The rest record is released from power-down through the reset, with
       the bias, reset and FAST driven as the sequencer drives them, at tt
       and ss_hot.
     - ``make rest-run``

Review of the element as built
------------------------------

The element as built into the macro differs from revision 4 in a few details:
the pair's wells sit at VDD, the rail comes from a PMOS diode to VCM (0.46 to
0.72 V above it) instead of an NMOS diode on VCM, and the fast setting of the
ac and noise benches is a run of its own. A reviewer who had no part in the
work read the specification, the plan, the changes and the sources, and ran
copies of the element bench with its bias.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - When FAST switches, the tail moves by about 62 mV at tt, and the pair
       device whose gate is the summing node couples it in: +1.62 fC on the
       rising edge and -1.48 fC on the falling one (10.8 and -9.9 mV on Cf)
       with no drive. The replica cancels it only at zero drive: with the
       drive 0.1 to 0.2 V off VCM, 0.55 to 0.85 fC remain, 3.3 to 5.7 mV at
       the output. At vth of 100 mV or more, DET raises FAST in the listen
       setting and the output is kicked down by 3.3 to 4.7 mV against 4 mV
       of hysteresis, so a crest that rises slowly past the trip can give an
       extra DET edge (ff_hot, 0.5 mV per 20 us).
     - medium
     - Not fixed. Holding the tail voltage equal in both settings (pair units
       switched with the tail units) changes the element. The tone row
       judges the level 2 ms after FAST falls, which includes the kick, and
       the function rows run at vth = 200 mV.
     - rows tone_at_release and function (vth 200 mV); listed as
       fast_edge_charge
   * - E2
     - The sourced against sunk ratio spreads with about 3 % sigma in
       mismatch, so 3 sigma does not fit inside 10 % beside the nominal
       spread (0.951 to 1.048 over the corners, 0.902 listen and 0.918 fast
       at ff with -20 C and 3.6 V). At a ratio of 1.14 a 500 ms clipped
       overload leaves 13.5 mV when the window ends and 6 to 10 mV 20 ms
       later (hand calculation).
     - medium
     - Not fixed: two attempts are in the design notes. The mismatch rows
       hold every one of 30 samples within 10 % and stay listed.
     - rows element_ratio_mismatch and element_ratio_fast_mismatch
   * - E3
     - From power-down the elements' NMOS diode nodes settle 60 to 100 us
       after EN at tt, and meanwhile the main element injects about 17 pA
       through the pair's gate, 2.8 mV on Cf from the release on. The
       replica matches it in nominal runs, so about 0.1 mV remains.
     - low
     - None needed at nominal. The wake bench reads the release step 60 us
       after the release, inside this transient, which its row's text says.
     - row release_residue
   * - E4
     - Fast setting: the tail follows the output and the 10/10 um pair's
       gate-source capacitance put 11 fF from out to inn, so the gain at
       1 kHz was 39.22 to 39.46 dB.
     - medium
     - Pair 20/5 um, fast units 118 um: 39.82 to 39.96 dB.
     - rows gain_1k_fast, hp_corner_fast_mismatch

Checked and found sound by the reviewer: the rail with either element driven
to a rail and both sourcing (0.44 to 0.72 V above VCM, its diode keeping at
least 56 nA, moving by at most 16 mV), the headroom of every device of the
element and its bias at the corners and crossings, the element at the rails
in a slow transient at ss_cold (the DC solver's lost points below -0.33 V
are numerical), the leakage into each summing node at 85 C (29 fA from the
element less 11 to 13 fA into the open switch, equal on the replica), the
steering switches' own charge, the sequencer's FAST rule and the noise.

Review of the reset and settle counts
-------------------------------------

The counts went from N_RST = 8 and N_SETTLE = 6 to 11 and 3 in the change
that was reviewed, and to 10 and 4 as built. A reviewer who had no part in
it read the specification, the plan, the change and the sources, and ran
copies of the wake deck, six mismatch samples at ff_hot and the sequencer's
bench.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Plain IREF, no capacitor, ss_hot: the reset opened before the
       follower settled (OTA start-up), so the output peaked 5.78 mV from
       its operating point after READY; IREF 8 us late left 22.5 mV.
     - high
     - N_RST 10, N_SETTLE 4: 3.18 and -2.12 mV.
     - rows wake_plain_source, wake_iref_late
   * - N1
     - Three settle clocks leave 0.84 of the release step at READY against
       0.72 with six: a 6.0 mV step gives 5.05 mV, and six samples at
       ff_hot came out 1.17 to 1.37 times worse (mean + 3 sigma 4.53
       against 3.74 mV).
     - high
     - Four settle clocks (0.77), which still leave the follower 2 us at
       ss_hot. The 30 samples were not run again.
     - wake_mismatch (listed)
   * - N2
     - Once met, the pending rows of wake_iref_late and the plain source
       would fail the whole run as rows under which nothing fails.
     - medium
     - Both rows left the pending list with the change.
     - the whole run
   * - N3
     - The sequencer bench types the product's set as (8, 6, 8192) and the
       reference model defaults to 8 and 6, so a change of the RTL alone
       would still be checked at the old counts.
     - low
     - The bench's product set and the model's defaults moved with the
       RTL.
     - row seq_bench
   * - N4
     - The tone record's crest stayed at the old release, 32.58 us at tt.
     - low
     - The crest is at 34.58 us.
     - rows tone_at_release, fast_window
   * - N5
     - With the plain source READY rises 19.0 to 19.1 us after EN, a clock
       edge from 20 us, and no row judged that time (it was so before the
       change).
     - low
     - wake_plain prints EN to READY, held to 20 us.
     - row wake_plain_time

Cases of the sequencer's bench
------------------------------

The self-checking bench (``benches/seq/tb_seq.sv``) drives lw_seq and a
reference model written as clock counts rather than states, and compares
every output 1 ns after every clock edge and every input change. It runs
three parameter sets on one stimulus: a small one (N_RST 8, N_SETTLE 3,
N_FAST 5), one whose window ends before READY (5, 4, 2) and the product's
(10, 4, 8192). Besides the comparison it checks these cases directly.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Case
     - Expected
   * - EN rises
     - nothing moves before the first clock edge; then bias_en and FAST
       rise and the reset stays closed
   * - Wake-up, and bias_ok absent with EN and RST_N high
     - FAST rises with bias_en at the first clock edge and stays high while
       the reset is closed, for the product's set too (8242 clocks without
       bias_ok, DET pulsing); the reset opens N_RST + 2 clocks after the
       first edge that samples bias_ok, FAST falls exactly N_FAST clocks
       after the release, READY rises N_SETTLE clocks after it, WAKE stays
       low
   * - DET pulses from three clocks before the end of the release window to
       two after it, and late in the product's window
     - FAST stays high until N_FAST clocks after the last clock that sees the
       synchronised DET high (two clocks after DET is sampled); a pulse
       sampled on the window's last clock leaves FAST low for one clock
   * - DET held for three N_FAST and one clock (two for the product's set)
     - FAST rises once and stays high while DET is high, with READY high and
       the reset open, and falls N_FAST clocks after WAKE falls
   * - DET pulses and 3-clock bursts with pauses of 1 to 12 clocks; the
       product's pulses N_FAST - 1 and N_FAST clocks apart
     - FAST stays high across a pause shorter than N_FAST and falls for one
       clock in a pause of N_FAST
   * - EN low, and RST_N low, in each of nine points of the sequence (DET
       high, in a window reloaded by DET and after it among them), with the
       clock running and stopped
     - FAST low with the other power-down outputs at once and for as long as
       the pin stays low, whatever DET and bias_ok do; the whole wake-up runs
       again when it returns
   * - bias_ok lost in the release window, after it, in a window reloaded by
       DET, with DET high, while settling and late in the product's window
     - READY and WAKE fall and the reset closes on the third clock, with FAST
       high while it is closed; when bias_ok returns the count runs again and
       the next release starts a full window of N_FAST clocks
   * - A bias_ok or DET pulse between two clock edges
     - no output moves
   * - Clock stopped for 95 us while listening
     - no output moves; listening resumes with the clock
   * - WAKE
     - DET sampled one edge earlier, gated by READY
   * - Random run, fixed seed, 400,000 clocks with stopped clocks and input
       changes at random instants, DET bursts aimed around N_FAST apart
     - no difference from the model; every coverage goal (releases, FAST
       raised by DET, power-downs and bias_ok losses from READY) reached

The reset test (``benches/seq/tb_reset.sv``, Icarus) holds each of the eight
combinations of en, det and bias_ok with RST_N low and then high, and fails on
any output that is X or Z in reset, at the release, or after any of the
following 17,000 clock edges.

The window reloads from the second synchroniser stage, so that a metastable
first stage never reaches the 14-bit count. FAST therefore rises one clock
after WAKE, and a DET sampled on the window's last clock leaves FAST low for
one clock (1 us) before it rises again. The bench expects exactly this.
