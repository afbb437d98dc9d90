Design notes
============

Each entry records a failure met while the first cut was built: what failed,
its cause and its fix. Figures are from the schematic netlists, in runs of
``signoff sim`` at the corner named, unless the entry says otherwise.

OTA
---

Sinks on the shared NMOS bias unit
   A 30u/2u sink at 12 uA gave 87 nV/rtHz at 1 kHz, about 6 to 8 uVrms of
   OTA noise once integrated (hand estimate from that one device's .noise).
   The unit's fixed 2 um length sets its gm/Id. The sinks now take a local
   long-channel mirror (40 um) fed from the PMOS bias, and vbn and vbnc are
   not used by the OTA.

Sinks in triode
   The fold node sat at 0.17 V against a saturation voltage of 0.26 V, which
   left 101 dB of DC gain. A local cascode bias now puts the fold node near
   0.45 V.

Tail headroom at VCM = 1.3 V
   With the pair's bulk on VDD, Vsg reached 1.07 V at ss_cold. The pair's
   bulk is tied to the tail, which gives 0.60 to 0.71 V.

Noise of the second version
   20 nV/rtHz white and 48 nV/rtHz at 1 kHz, mostly flicker from the mirror
   and the sinks. The devices were lengthened at the same W/L, the pair
   current raised from 5 to 7 uA and Cc raised from 12 to 17.5 pF. The
   flicker corner is still 630 to 890 Hz against the 500 Hz budget, which the
   noise row absorbs (3.7 uVrms at tt).

OTA start-up slower than the wake-up
   In the first wake run at tt the follower output sat near 0.2 V for 12 us
   and the reset opened before the OTA was biased, so the output railed. The
   local sink reference charged the sinks' 26 pF of gate capacitance from
   2 uA. It now takes four bias units (8 uA) and the wake row reads 15.0 us
   with the output 1.6 mV from its operating level at READY.

Bias and power-down
-------------------

Start-up deadlock
   With vbnc at 0 every cascode was off and the tt operating point found the
   dead state. A start-up device from vbp to vbnc, gated by vbn, now conducts
   until vbnc rises above vbn.

bias_ok with VDD absent
   bias_ok came from an inverter on VCORE whose input was pulled up from
   VDD, so with VDD at 0 it read good (found in the review of the first
   build). The sense node is now pulled up by a copy of IREF from VDD and
   down by a weak sink gated from VCORE, and two inverters on VCORE buffer
   it. The threshold is 0.14 to 0.46 uA of IREF over the corners, and bias_ok
   reads low with VDD at 0.

VCORE detector falling threshold
   When VCORE is removed with VDD present, force rises only once VCORE is
   below about 0.1 V, because its only pull-up is a sub-nA chain. This is not
   fixed. The level shifters now fall to power-down by themselves when both
   of their pull-down legs are off (next entry), so the detector is no longer
   needed for that case.

Level shifter
-------------

Latch kept its state without VCORE
   With VCORE removed both legs of the cross-coupled latch are off, so it
   held the listening state. Two always-on long-channel leakers now pull the
   latch towards power-down. They cost about 1.6 uA each while the latch is
   in the listening state and nothing in power-down.

Comparator
----------

Hysteresis of the first cut
   11 mV instead of 4 mV, because the pair ran at a gm/Id of about 10/V
   rather than in weak inversion. The cross-coupled devices were re-ratioed
   after the pair was resized.

Hysteresis spread under mismatch
   With 2u/10u loads the 30-sample sigma was 0.98 mV and the range 2.5 to
   6.3 mV. A wider pair (40u/2u) at a higher gm/Id and longer loads brought
   sigma to 0.41 to 0.48 mV.

Delay
   1.9 us at ss_hot with large load devices and a 4 uA tail. Smaller copies
   and a three-unit tail give 1.16 us.

Chatter at the noise limit
   With 1 mVrms of noise on its input (the noise row's limit referred to the
   output), one of ten mismatch samples at ff_hot gave four edges instead of
   two. Not fixed, and listed as open.

Gain stage
----------

PMOS half of the reset switch leaked into the summing node
   At ff_hot the PMOS device and its dummy leaked about 6 pA from their
   n-well at VDD into the summing node, far more than the pseudo-resistor
   carries. A single NMOS switch then leaked about 20 pA once the output
   clipped to VSS, with its gate and source both at 0 V, and a 30 mV burst
   left the output 262 mV high at ff_hot. The switch is now an NMOS T-switch
   whose middle is held at VCM while open: 15 fA with the output at 0 V at
   ff_hot.

T-switch release step
   With two 5 um halves the output stepped 8 to 36 mV when the reset opened,
   because the driven side of the feedback switch is the moving OTA output
   and that of the replica is VCM, so the replica no longer cancelled the
   charge. The step comes from the half on the summing node, so that half is
   now 2 um and the driven half 6 um, with 3.0 kohm at ss_hot and
   VCM = 1.3 V, the weakest corner. A half-size dummy then overcorrected,
   because most of that half's charge leaves through the clamped middle: the
   step grew from 1.8 to 6.7 mV at tt as the dummy grew from 0.5 to 1.5 um.
   At minimum width the step lies between -3.6 mV (ff_hot) and +3.3 mV
   (ss_cold), in nominal runs of the offset bench.

Overload run of the budget
   After 50 ms of a 30 mV, 1 kHz burst with the sequencer in the loop, the
   rest level 20 ms later is -26.6 and -26.1 mV from the level before at
   ss_hot (output last driven down and up), against 10 mV; -3.1 and -1.7 mV
   at tt, -0.8 and 0.0 mV at ss_cold, -7.1 and -6.8 mV at ff_hot
   (``make overload-run``, schematic, one run at each corner; its first
   measurement read the window before the burst outside the record, because
   that window took the 1 ms length of the window after it, so the same
   tables were measured again once it was set to 50 us; the two windows now
   have separate defaults). The clipped output averages 0.2 to 0.4 V above
   VCM during the burst, because the rails are not symmetric about VCM, and
   the pseudo-resistor carries that into Cf. The level left is below VCM, so
   DET stays low and N_HOLD never counts; from 2 ms to 20 ms after the burst
   it decays with a time constant of about 200 ms at ss_hot and about 13 ms
   at ff_hot. Not fixed: the bounded pseudo-resistor corner of the next
   entry, or a low-side detector that also starts the N_HOLD count, changes
   the plan (design review S3).

Tone stored at release
   With a 1 kHz tone of 0.3 mV peak (0.75 times the threshold referred to
   the input) at its crest when the reset opens, the output swings about a
   level away from VCM that keeps the crest's sign: 30.4 mV at tt 5 ms after
   release and 29.2 mV 20 ms after it, a time constant of about 0.4 s
   (``tone`` at tt, 5 ms and 20 ms records, schematic). 20 ms after release
   the whole run gives 22 to 33 mV at tt, ss_cold and ss_hot and 7.9 to
   11.2 mV at ff_hot, against 10 mV. Cin keeps the tone's value at the
   opening, and only the pseudo-resistor lets it go. Not fixed: the remedy,
   a pseudo-resistor whose corner a bias holds between about 9 and 20 Hz at
   every corner, changes the plan (design review S2). The row stays open.

Pseudo-resistor wells moved and moved back
   In an operating point the OTA inputs sat about 0.5 V below VCM, which was
   taken for the wells' leakage to the substrate, and the wells were moved to
   the driven side. The kit's hv PMOS has no well-to-substrate element, so
   the pull was the operating point's own artefact (next entry). On the
   driven side the summing node's diffusion forms a junction with the well
   at the OTA output, which conducts on large signals and left the output at
   the rail after a 30 mV burst. The wells are back on the middle node, and
   the overload bench covers the case.

No operating point with the reset open
   The AC, noise and loop-stability benches railed the output in their
   operating point, at every corner, whatever the gmin, rshunt, nodeset or
   transient-op settings. With the reset open the summing nodes are tied to
   the rest of the circuit only through the pseudo-resistors, whose
   conductance is near 1e-13 S or lower, so Newton and gmin stepping fail and
   ngspice's transient fallback ends on a railed state. A hand check at
   ff_hot (16.5 fA of switch leakage against the pseudo-resistor's 0.43 pA)
   puts the real DC level within a few millivolts of the awake one. These
   benches now hold inn to the output and inp to VCM at DC with 1e15 H
   inductors, as the reset leaves them, which are open at every frequency
   that the rows use.

Benches
-------

Operating point in power-down
   The wake and channel benches failed to find an operating point with the
   macro powered down, because most nodes float. They now start from every
   node discharged, with the supplies ramped in 2 us, which is also the
   deepest power-down state (VCM and both inputs at VSS).

Offset rest point
   The first offset bench took the rest point after the gain-measuring step
   at the source, which added the step's 10 mV at the output to the offset
   and gave a 0.1 mV mean. The rest point is now read before the step.

Time step at ff_hot in the pd bench
   The transient stopped with "timestep too small" in the bias shifter as EN
   fell with the clock stopped. The pd bench runs with reltol = 3e-4.

Operating point of the sampled bench at ff_hot
   In the first whole run with the reset switch's dummy at minimum width, the
   ``sampled`` bench found no operating point at ff_hot (whether the dummy
   caused it was not run): gmin stepping,
   source stepping and the transient fallback all failed, so the row had no
   value. With gmin at 1e-15 instead of the default 1e-12 it converges at
   every corner (37.3 to 51.8 uVrms, ``signoff sim`` of the bench at each
   corner).
