Design notes
============

Each entry records a failure met while the design was built: what failed, its
cause and its fix. Figures are from the schematic netlists, in runs of
``signoff sim`` at the corner named, unless the entry says otherwise. Entries
written after the OTA was drawn simulate its extracted netlist.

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
   When VCORE was removed with VDD present, force rose only once VCORE was
   below 0.07 to 0.15 V, because once fx was low its only pull-up was a chain
   of diodes carrying femtoamps to picoamps (DC sweeps of the cell at the four
   corners and ff at -20 C). The pull-up is now a mirrored nanoamp current
   from a chain of long PMOS diodes that ends in a replica of the sense
   device, so the NMOS threshold cancels, and the sense device is long enough
   to trip at nanoamps. A keeper limited to 50 to 110 nA sets the hysteresis,
   and the lift capacitor is 2 by 2 um so that fx moves on nanoamps. Force
   now rises at 0.40 to 0.62 V of VCORE and falls at 0.59 to 0.83 V, at the
   four corners and the three crossings with VDD from 3.0 to 3.6 V (DC
   sweeps of the cell), at a cost of 8 nA from VDD at ff_hot. The reference
   needs about 1 ms to settle after VDD comes up at ss_cold, and there force
   follows VCORE's removal about 50 us late. The 200 and 400 um long devices
   must be drawn as series stacks.
   Two intermediate versions failed in cell and bench runs: letting force
   switch in a stronger sense device made its edge creep for about 12 us,
   and a first inverter of 0.3/2 um made the stb_loop operating point fail
   at tt. Neither is kept, and the first inverter is now 0.3/1 um.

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
   two. The chatter bench (a slow triangle about the threshold with seeded
   noise) found extra edges in 7 or 8 of 10 samples at every corner in its
   first runs, and in 3 of 10 at ff_hot in the whole run, whose mismatch
   draws differ since the VCORE detector changed, because 4 mV of
   hysteresis is only four noise sigmas. A cross device 12 % wider
   than its diode on the release side met it in every sample, but moved the
   release point 7 mV lower and let a level stored at release hold WAKE high
   at vth = 20 mV, so the change was withdrawn (design review H2, H3). At
   0.6 mVrms, 1.34 times the channel's worst output noise, no sample
   chatters at any corner (chatter bench, schematic). The case at 1 mVrms is
   kept as a row and listed.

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
   Run again at every corner with the extracted OTA, the sequencer that no
   longer re-runs the reset after N_HOLD and the circuits of this release,
   the rest level was +25.3 and +25.3 mV at tt, +28.8 and +27.1 mV at
   ss_cold, -0.12 and -0.71 mV at ss_hot, and +7.6 and +6.8 mV at ff_hot
   (output last driven up, then down), against 10 mV (``signoff sim`` of the
   overload_run bench at each corner, 45 to 50 minutes a run with four to six
   runs side by side). The level left is now above VCM. Why the sign and the
   worst corner changed was not studied, and the figure's sensitivity to the
   time step was not checked, although the tone bench's moves by about
   20 mV.

Noise frozen at the release
   The difference that the reset freezes between the summing nodes, 36 to
   49 uVrms from 20 kHz upwards (``sampled``), reaches the output about 99
   times larger once the loop has taken it up (``frozen``, a source in
   series with the OTA's input, reset open). That is 3.6 to 4.9 mVrms, and
   three sigma of it with the nominal error at READY is 12.9 to 16.6 mV
   against the wake-up's 5 mV (estimate from .noise, signoff sim at commit
   2ccb6c8). The step bleeds only with the fast setting's time constant.
   The floor is the kT/C noise of the two summing nodes, about 17 pF each:
   22 uVrms between them at 27 C, or 2.2 mVrms at the output, which alone
   puts three sigma at 6.6 mV. Three attempts were estimated with copies of
   the sampled deck at tt and ff_hot (schematic blocks, extracted OTA), and
   none was kept:

   - The plan's fallback, a Miller capacitor added during the reset, to
     narrow the OTA's noise band: with Cc doubled the frozen noise was 41.6
     and 48.4 uVrms at tt and ff_hot, with Cc four times as large 43.8 and
     51.1, against 42.0 and 49.0. The OTA's own noise is not the main share.
   - Capacitor units of twice the area (14.14 um square), every unit of
     both summing nodes: 32.5 and 38.7 uVrms, 13.5 mV at ff_hot.
   - Units of four times the area (20 um square): 26.3 and 31.9 uVrms,
     11.5 mV at ff_hot, at four times the array's area, with the reset
     switch's pole four times lower and the elements' corners four times
     lower until the switch and the tails are scaled too.

   The row frozen_at_ready stays listed with 16.6 mV at ff_hot, the design as
   built. Meeting it needs the summing nodes' kT/C at least three times
   smaller at the output, which this topology gives only with capacitors
   about ten times as large.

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

Balanced pseudo-resistor, withdrawn
-----------------------------------

The entries below were met while the balanced element of revision 3 and its
bias were built. The element met its corner windows but failed in the
channel, so it is not in the macro (design review, the balanced element as
first built). The figures are from ``signoff sim`` runs of the benches with
that element, schematic with the extracted OTA.

Balanced pseudo-resistor, first sizing
   The first netlist of the balanced element gave a listen corner of 31.7 Hz
   and a fast corner of 279 Hz at tt, 2.6 times too high, because its
   element halves were 8 um long where the sizing runs had used 20 um. With
   the halves at 1/20 um the corners fell to 10.3 to 12.3 Hz and 93 to
   116 Hz over the corners, and one fewer unit in the bias's vk diode
   (eleven) centred them (``ac`` at each corner, schematic).

Saturated current rising with the output
   In the sizing runs the element's saturated current rose by 14 % between
   0.5 V and 1.7 V above VCM at ss_cold with 8 um long bias sources, about
   5 % of it with ideal sources. The sources' output resistance lets the
   follower and translinear currents move as their nodes follow the output.
   The bias sources and sinks are now 20 um long: 7 to 11 % at 1.7 V, and
   within 3 % up to 1.0 V above VCM (DC sweep of the cell, outside CI).

Fast corner in mismatch
   With nine fast units for one listen unit, one of 30 mismatch samples at
   tt gave a fast corner of 150.9 Hz against 150 Hz (``ac`` at tt, 30
   samples). Eight units (a ratio of eight) centre the fast corner near
   110 Hz.

Summing nodes drifting in long records
   Released with no input, the output rose 9 mV above VCM within 200 ms at
   tt and was still rising, with gmin at 1e-15. Probed runs showed that no
   device leaked more than femtoamps into either summing node in a DC
   operating point, while in transient the summing nodes drifted by
   picoamps, differently from run to run: one run with sense sources in
   series took the output to 2.2 V within 100 ms. ngspice accepts a node's
   current error up to abstol, 1 pA by default, which is more than the
   pseudo-resistor carries. With abstol at 1e-15 the same release stayed
   within 0.2 mV of VCM over 30 ms, but a 200 ms record then took over 30
   minutes, and so did the 20 ms tone bench, which ran into signoff's time
   limit. A rest level over a long record counts only with abstol at or
   below about 1e-15, so it belongs in a make target outside CI.

Low-pitched tone across the end of the fast window
   One cycle of 100 Hz at 2.5 vth from 0.1 to 10.1 ms after release,
   followed 1 ms later by a 5 kHz burst at 2 vth: the burst was missed at tt
   (``burst`` at tt, schematic, one wrong decision). In the fast setting the
   element bleeds the tone's first half-cycle at its saturated rate, and
   when the fast window ends at 8.2 ms the listen setting keeps most of
   that charge, so the output rests about 44 mV below VCM when the burst
   comes. A behavioural model of the element with the measured corners
   gives the same residue, 26 mV with an 80 Hz fast corner and 64 mV with
   150 Hz. Not fixed: the fix changes the plan (design review B1).

Output at the top rail
   Three cycles of a 30 mV overload left the output 345 to 409 mV below its
   level before, at every corner (``overload``). The OTA output reaches VDD
   in an overload, the element's middle node follows it, and the
   translinear loop's sources, about 0.1 V above that node, run out of
   headroom, so the gates fall and K rises tenfold at VDD. Not fixed
   (design review B2).

Start-up from power-down
   Wake-up took 61 us at ff_hot and 75 us at ss_hot (``wake``). The bias
   lines charge picofarads of long gates with nanoamps, so the K line took
   about 140 us to reach its level, and meanwhile the element's middle node
   was carried up to 2.8 V with its gates. Not fixed (design review B3).

Scaled transconductor
---------------------

The second bounded pseudo-resistor, a scaled transconductor, was first built
and simulated in the whole channel on a branch that did not survive its
checkout (the entries from "Division set by width over length" to "Fast
window in the burst benches" below). It was then rebuilt from those entries
and put into the macro (the entries after them). The element senses its
driven end against the summing node with a 20/5 um hv PMOS pair in weak
inversion (10/10 um until "Gain in the fast setting" below) and divides each branch current by 2304 onto the summing node,
sunk through NMOS and sourced through PMOS on a rail above VCM whose wells
sit on it. Its tails are long copies of vbp, about 2.3 nA in the listen
setting and 8.5 times that in the fast one (9.6 times until the same entry).

The first build met every row that it ran to a figure in the whole channel,
except the comparator chatter at 1 mVrms, which was open before: listen
corner 11.1 to 16.9 Hz over the corners and 14.0 to 16.2 Hz in 30 mismatch
samples at tt, fast corner 87 to 115 Hz, the tone at release within 5.74 mV
of VCM 20 ms on at every corner with no DET edge after the fast window, a
burst after the fast window caught at every corner, gain 39.71 dB at worst,
noise 4.56 uVrms at worst, wake-up error 1.91 mV at worst, power-down
12.2 nA at ff_hot. ``make overload-run`` left at most 7.41 mV at every corner
and sign. Its offset bench failed, because 6 of 120 mismatch runs stopped
during the supply ramp, and its whole run took 313 CPU-minutes.

The failures met while the first build was made follow. Where an entry says
"now", it describes that build.

Division set by width over length
   The first sizing divided each branch by 2300 from 20/5 um diodes into
   0.42/240 um output devices. The sourced limit came out 2.7 times the sunk
   one at tt (1.56 against 0.57 pA), with 0.5 pA flowing at zero input. The
   narrow output devices do not scale from the wide diodes, and the NMOS and
   PMOS paths scale differently. Each division is now one 0.5/8 um unit
   device counted 48 times in parallel in the diode and 48 times in series
   in the output, and the PMOS output is shortened by the ratio that the
   sweeps found (340 against 384 um). The limits then match within 0.95 to
   1.09 at the five corners.

PMOS output leaking from a well at VDD
   With its well at VDD, the off PMOS output device leaked 0.85 pA into b at
   ff_hot (0.5/192 um, gate at VDD; 1.5 pA with the gate 0.4 V above it),
   more than the element carries in the listen setting. The PMOS diode and
   output now sit on a rail about 0.8 V above VCM (a 40 nA source from vbp
   into an NMOS diode to VCM), with their wells on it.

Operating point at ss_cold
   The ``ac``, ``noise``, ``stb_loop``, ``stb_follower`` and ``sampled``
   benches found no operating point at ss_cold: the element's inner nodes
   carry nanoamps and gmin stepping fails on them. A starting guess for the
   five inner nodes of both elements (.nodeset) fixed it, at every corner.

Gain and corners after enlarging the element
   Enlarging the pair to 10/10 um and the division's units to 8 um long, to
   bring the element's offset from 2.04 to 1.45 mV sigma (30 samples of one
   cell at tt), lowered the gain at 1 kHz by about 0.05 dB, to 39.71 dB at
   ff_hot, and the fast corner to 77 Hz at ss_hot. The tails were shortened
   by 13 %, which gave 11.1 to 16.9 Hz (listen) and 87 to 115 Hz (fast) over
   the corners (``ac``).

Low-pitched tone across the end of the fast window, again
   With the element in the macro and FAST ending 8192 clocks after the
   release, the ``burst`` case of B1 missed its 5 kHz burst at tt (one wrong
   decision). The sequencer now reloads the fast window on every clock with
   DET high, so it ends 8192 clocks after the tone's last crest, and the
   same bench made no wrong decision at tt.

Fast level shifter in power-down
   FAST was first to be high whenever the reset is closed, power-down
   included. The shifter that carries it draws about 1.6 uA while its input
   is high, which would have broken the power-down row, so FAST is high
   while the reset is closed only with EN and RST_N high, and the reset test
   now fails on any output other than the power-down levels while EN or
   RST_N is low.

Offset runs stalled at power-up
   In the whole run with the FAST shifter and its output cell added, 6 of
   the 30 mismatch samples of the ``offset`` bench at ss_cold stopped at
   0.36 us, during the supply ramp, with the time step too small on
   seq_bias_en or seq_fast, the inputs of the macro's output cells, which
   the bench drove through 50 ohm with no capacitance. 20 fF of wiring on
   those nodes left 1 sample stopped, now on det_in; starting the core
   supply once VDD is half up left 2, and 20 fF on det_in and bias_ok_in as
   well (5 fF before) left 1. The offset bench now ramps VDD over 6 us and
   the core supply from 3 to 6 us, with which each of the seven samples
   that had stopped ran through (copies of their decks), and so did the
   whole corner (``signoff sim`` of ``offset`` at ss_cold). The bias is
   enabled at 3 us as before, and the reset opens at 40 us. Not fixed: in
   the clean-clone CI of the branch, 6 of the 120 runs stopped again, at
   other samples and corners (tt sample 11 at 4.7 us, on det_in), so the
   element stays out of the macro until the offset bench starts the core
   cells in a way that does not stall.

Largest step of the clocked benches
   The channel bench with bursts after the fast window runs 12.4 ms with the
   1 MHz clock, about four times as long as before. With a largest step of
   1 us the bridges missed clock edges and READY never rose (copy of the
   deck at tt). At 0.4 us, under half a clock period, the decisions were
   those of the 0.25 us run, READY rose 0.17 us later, and the run had a
   third fewer points, so ``channel``, ``burst`` and ``burst_late`` run at
   0.4 us. reltol 3e-4 instead of 1e-4 saved nothing (790 s against 771 s).

Fast window in the burst benches
   A whole cycle of 100 Hz in the fast setting trips DET again near its
   end, so the window it extends runs to about 18 ms, and a burst meant to
   come after the window at 13.3 ms came inside it (``burst_late`` at tt,
   FAST still high at the end of the record, which the measurement reports
   as an error). The late case now plays half a cycle of the sign that
   drives the output up, which leaves the largest level behind it, and its
   burst comes at 11.3 ms, after the window ends at 10.7 to 11.1 ms (whole
   run, every corner).

The entries below were met while the element was rebuilt and put into the
macro. Figures are from ``signoff sim`` runs of the benches named,
schematic blocks with the extracted OTA.

Pair wells on the tail
   With the pair's wells on its tail the gain at 1 kHz was 36.3 dB at tt
   (``ac``). In weak inversion most of the gate capacitance goes to the
   bulk, so the two 10/10 um gates coupled the output to the summing node
   through the tail, about 80 fF in parallel with Cf. The wells are now at
   VDD, which is an AC ground, and the gain is 39.74 to 39.79 dB over the
   corners.

Rail in the fast setting
   A rail source of 0.5/25 um (about 8 nA) left the rail 0.43 V below VCM in
   the fast setting, where both elements draw up to 30 nA from it, and the
   element sourced 6 nA at zero drive (DC sweep of the cell with its bias).
   The source is now 0.5/2.5 um, about 80 nA.

Division with units of another width
   With the PMOS division made of 1 um units against a 0.5 um output, the
   sourced limit ran 13 to 26 % above the sunk one over the corners (26 %
   at ss_cold), because narrow-width effects move with the process. The
   PMOS diode and output are now 0.5 um wide, and the output's length (314
   against 384 um) takes up the 20 % by which the PMOS division runs low at
   every corner.

Output drain leaking at 85 C
   At ss_hot the PMOS output's drain leaked about 50 fA (0.5 um wide) to
   90 fA (1 um wide) from its well on the rail into the summing node,
   against a listen limit near 1 pA, so the listen setting's sourced limit
   rose 6 to 13 % above its fast-setting value at ss_hot and ff_hot. The
   leakage falls with the reverse bias (26 fA at 0.4 V, 41 fA at 0.6 V at
   ss_hot), so the rail now comes from a PMOS diode to VCM, 0.46 to 0.72 V
   above it, instead of an NMOS diode on VCM at 0.78 to 1.05 V. The listen
   ratio at ss_hot fell from 1.066 to 1.048. The leakage is the same on the
   replica, so it cancels in the rest level.

Operating points at ss_cold
   The element bench's DC sweep found no point with the drive more than
   0.33 V below VCM at ss_cold, and reported a false 90 pA there. The sweeps
   now start at zero drive and stop at 0.3 V either side, where the element
   is saturated at every corner (tanh of 3.5 or more). In the ac bench the
   fast setting, selected by alterparam and reset after the listen sweep,
   found no operating point in 1 of 30 mismatch samples at ss_cold, while
   the same sample converged with the fast setting from the start. Each
   setting is now a run of its own (parameter fastset), and the benches
   give the elements' inner nodes a starting guess.

Fast corner in mismatch
   With the fast units as long as the listen ones (110 um), the fast corner
   reached 78.6 Hz in 30 mismatch samples at ss_hot. The fast units are now
   102 um long: 82.9 to 94.2 Hz there, 119.8 to 138.9 Hz at ss_cold.

Sourced against sunk limit in mismatch
   The ratio's spread in mismatch is about 3 % sigma, more than the 2 %
   that the devices' threshold and width draws give by hand, so 3 sigma does
   not fit inside 10 % beside the nominal spread over the corners. Attempt
   one (NMOS units 1 um wide, rail from an NMOS diode, output 320 um): listen
   ratio 0.936 to 1.066 over the corners, and 8 of 60 samples at tt and
   ss_hot outside 0.9 to 1.1 (0.887 to 1.124). Attempt two (rail from a PMOS
   diode, output 314 um): 0.951 to 1.048 over the corners, and 1 of 30
   samples at ss_hot outside (1.106), while the fast setting's 30 samples at
   tt lie within 0.913 to 1.028. The row element_ratio_mismatch stays listed.

Overload run with the element in the macro
   With the scaled transconductor and the fast window reloaded by DET, the
   rest level 20 ms after 50 ms of a 30 mV, 1 kHz burst lies +2.78 and
   +2.78 mV from the level before at tt, +0.65 and +0.72 mV at ss_cold,
   +2.89 and +2.83 mV at ss_hot and +6.79 and +6.74 mV at ff_hot (output last
   driven up, then down), against 10 mV (``make overload-run``, one run at
   each corner and sign, eight runs four at a time with other simulations
   sharing the cores, 147 minutes of wall time and 434 CPU-minutes). Two
   signs alike within 0.06 mV show that the level comes from the window's end
   rather than from the burst's last half-cycle.

Tolerances of the overload figure
   The three-cycle overload bench at tt (output last driven up) gave
   -0.508 mV at the default tolerances and +0.173 mV with abstol 1e-15 and
   chgtol 1e-18, a move of 0.68 mV, within the 1 mV that lets the default
   setting judge it. The tight run took 63 CPU-minutes against about 3 at the
   default (copies of the deck run by hand in a folder of their own).

Listening operating point
   Solved directly with the reset open, the listening operating point came
   out 7 mV off at tt (sample 4) or not at all, and about half of 30 samples
   at ss_cold fell back to ngspice's transient operating point. Each cmim
   unit has 55 mohm from its plate to an inner node, so one rounding step of
   a node voltage near 1 V (2.2e-16 V) puts about 4 fA through it, and the
   101 units on each summing node add up to the elements' own picoamps. The
   offset and rest benches now solve an operating point with the reset closed
   (with a starting guess for the bias lines, the elements' inner nodes and
   the logic, without which 8 of 30 samples failed at ss_cold), then a DC
   sweep moves the reference node to the VCM level, opens the reset and
   lowers a conductance across each element from 1 uS to 6e-25 S. The last
   point is the listening operating point. The record opens the reset at
   5 us under a 10 uS guide towards that point, released from 30 us, and
   the measurement fails unless the output then lies within 0.1 mV of the
   operating point (28 uV at worst). A run whose log shows the transient
   fallback fails.

Options lost at reset
   Options set in a control block are restored to the netlist's at every
   ngspice reset, so the later stages of the offset deck ran at the
   defaults. The offset and rest decks set them on a .option line. The
   element bench still sets them in its control block, so its fast sweep
   runs at ngspice's defaults after its reset. Not fixed in this release:
   the fast figures of the element bench were not run again with the
   options on a .option line.

Gain read too early
   40 us after the step at the microphone source the gain was 7 to 15 %
   short, because the loop settles with 16 to 21 us. It is read 100 us after
   the step.

IREF late at ss_hot
   With IREF 8 us after EN at ss_hot the output was 22.5 mV from its level
   at READY and the wake-up took 51.2 us (whole run of the clean clone,
   ``wake`` at iref_delay 8 us), while tt, ss_cold and ff_hot stay within
   1.8 mV. It was put down to the elements' inner nodes, which settle 60 to
   100 us after their bias arrives (design review E3). The cause was the
   reset follower, which had not settled when the reset opened; the entry
   "Release before the follower had settled" under Sequencer has the runs
   and the fix.

Time of the whole run
   The clean-clone ``.ci/run`` of commit 9a7f5d4 took 42.7 minutes of wall
   time and 328 CPU-minutes on 8 cores with the cores to itself (load 8),
   against 29.8 minutes and 225 CPU-minutes for the run of 178cbbc in an
   earlier session. The table gives each bench's runs and their wall time
   summed over the runs, from the run folders' file times; at a load of 8
   on 8 cores that is close to their CPU.

   ============  =====  ===========  ===============
   Bench         Runs   Run-minutes  Longest run (m)
   ============  =====  ===========  ===============
   tone          8      81.2         11.0
   burst         4      51.1         13.3
   offset        120    46.9         0.6
   channel       9      38.2         4.5
   burst_late    4      37.2         10.1
   overload      8      16.9         3.7
   wake          16     12.6         1.0
   pd            4      8.8          2.3
   ac            128    7.8          0.1
   chatter       20     7.4          0.5
   model         4      6.2          1.8
   element       64     3.5          0.1
   wake_plain    4      3.5          0.9
   frozen        4      3.3          0.9
   the rest      26     5.6          1.5
   ============  =====  ===========  ===============

   The benches added in this release (wake_plain, frozen and the wake
   record's 70 us more) take about 9 CPU-minutes. The clocked records ran
   about 1.4 times as long a run as in the earlier session's table: a tone
   run at tt with the 10/10 um pair (commit f03e165) took 11.4 to 11.9
   minutes on this machine while five other runs shared it, so the machine,
   not the element, accounts for most of it. The clocked records
   take most of the budget, so the tone's negative crest and the late
   bursts are the first candidates to share one record. Not done in this
   release, and listed.

Tone level against the time step
   With the clocked tone record at tt and the negative crest, the level 2 ms
   after FAST falls was -0.32, -1.86 and -3.01 mV at a largest step of 0.4,
   0.25 and 0.125 us. chgtol 1e-18 moved it by 0.11 mV, and abstol 1e-15
   moved the level at 4 ms by 0.19 mV. The spread grows in the second half
   of the fast window. The 0.4 us step saved no CPU (433 against 436 s), so
   the clocked records stay at 0.25 us. Not fixed: the figure does not yet
   count as settled by the time step, and stays listed.

Gain in the fast setting
   The closed-loop gain at 1 kHz was 39.22 to 39.46 dB over the corners in
   the fast setting (``ac`` at fastset 1, signoff sim), under 39.5 dB, and
   39.74 to 39.82 dB in the listen setting. In both settings the pair's
   tail follows the output (0.37 of it at tt and 1 kHz). An AC copy of the
   ac deck at tt, with a source in series with the element's summing-node
   pin, read an admittance from out to inn of 11.3 fF in the fast setting
   and 2.1 fF in the listen one, against Cf's 155 fF. Holding the tail at
   AC ground took the fast figure to -7.2 fF, so the pair device whose gate
   is the summing node coupled the tail in through its gate-source
   capacitance. In weak inversion that capacitance follows the inversion
   charge, which grows with the current and with the square of the length,
   so the fast setting, ten times the listen current, showed it. The pair
   keeps its 100 um2 for the offset at 20/5 um instead of 10/10 um: 0.1 fF
   fast and 1.8 fF listen at tt. Deeper in weak inversion its gm/Id rises,
   which raised the fast corner by 12 to 18 % (102 to 157 Hz, and 93 to
   166 Hz in the samples at ss_hot and ss_cold), so the fast units went
   from 102 to 118 um. A 14/7 um pair, tried first, gave 39.63 to 39.76 dB,
   too little margin for ff at -20 C.
   With the 20/5 um pair and 118 um units, signoff sim of ``ac`` and
   ``element`` gave 39.82 to 39.96 dB fast, 39.74 to 39.82 dB listen, fast
   corners 89.8 to 138.5 Hz (81.9 to 147.0 Hz in the samples), listen
   corners 10.8 to 16.8 Hz (9.77 to 18.0 Hz) and the element's ratios and
   offset within 0.002 of their figures before. A FAST edge with the drive
   0.15 V off VCM now leaves 0.20 fC against the replica instead of 0.58 fC
   (element with its bias at tt, a copy run). At ff with -20 C and 3.6 V,
   a crossing outside CI, the fast gain is 39.85 dB (38.98 dB before) and
   the corners read 20.8 and 169 Hz, outside their windows as they were
   before (20.4 and 157 Hz).

Benches
-------

Clock edges in the long benches
   The channel bench took about 7 minutes for 3.2 ms at tt, and the same
   time with a 1 us step limit or reltol at 3e-4, because every corner of
   the clock's trapezoid is a breakpoint that cuts the time step. With
   tanh-shaped edges of 2.3 ns the same record took 2.7 minutes with the
   same result (``signoff sim`` of copies of the bench at tt, with five other
   simulations running).

Operating point in power-down
   The wake and channel benches failed to find an operating point with the
   macro powered down, because most nodes float. They now start from every
   node discharged, with the supplies ramped in 2 us, which is also the
   deepest power-down state (VCM and both inputs at VSS).

Command benches and the project's includes
   The first run of ``wake_plain`` found READY never rising, because the
   deck it wrote included benches/testbench.spice by name, whose d_cosim
   model names the checkout as $ROOT, which signoff fills in only for the
   decks that it writes itself. The command benches now write the project's
   included files into the deck with $ROOT filled in.

Transfer of the frozen difference
   Taken as inn's whole capacitance against Cf, from a current into inn with
   the output held by 1 F, the transfer came out 84.9 at tt, less than Cin
   against Cf (98). With the output held the OTA runs open loop and its
   input pair no longer sits as it does at the release. The ``frozen`` bench
   uses a source in series with the OTA's non-inverting input with the loop
   closed, 99.1 to 99.9 over the corners, which leaves out the pair's own
   capacitance (about 3.2 pF) that a difference on the nodes themselves also
   charges.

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

Length of the offset record
   The offset deck ran to 1.8 ms, although DET rises between 0.7 and 0.9 ms,
   and its 124 runs took more than half of CI's CPU time with the extracted
   OTA. The transient now stops once DET is above 0.9 V after the ramp has
   begun. At tt the 30 samples moved by at most 0.0001 mV and took 0.69
   CPU-minutes a run instead of about 1.1 (``offset`` at tt, schematic with
   the extracted OTA, on a loaded machine).

Tone figure and the time step
   With the largest step of the tone bench at 1 us instead of 0.5 us, the
   level stored 20 ms after release moved from +18.3 and -40.4 mV to +35.7
   and -22.4 mV at tt, and the run took twice the CPU time (``tone`` at tt).
   The figure rests on the summing nodes' charge over 20 ms, so it is not
   settled to better than about 20 mV. The bench keeps 0.5 us, and the row
   stays open either way.

Summing-node figures with a small gmin
   The tone, overload and offset benches (which gives the release residue
   too) were run once with gmin at 1e-15 instead of the default. At tt every
   figure moved by less than 0.001 mV (tone +18.286 and -40.376 mV,
   overload -2.766 mV, offset 0.0359 mV, residue -0.988 mV; ``signoff sim``
   of copies of the decks), so the benches keep the default gmin.

Rest level over a long record
   A 40 ms copy of the rest bench at tt (first-cut pseudo-resistor, abstol
   and gmin 1e-15) showed the output falling steadily to -21.5 mV below VCM
   at reltol 1e-4, and -21.9 mV with gmin at 1e-18 and rshunt at 1e20, but
   staying within 1.9 mV of VCM, at -0.65 mV after 40 ms, with reltol 1e-5
   and chgtol 1e-18. The drift at the looser tolerance is numerical, so the
   rest record now starts from reltol 1e-5 and its check tightens to 1e-6.
   Each 40 ms run took about an hour, so the 200 ms record (``make
   rest-run``) takes about five and a half hours a run and has not been run.

Layout of the OTA
-----------------

These entries were met while the OTA was drawn and put into the channel. All
but the first were found by the kit's KLayout deck in
``signoff run signoff/lw_ota.toml``.

Rows moved by the extracted OTA
   With the OTA simulated from its extraction instead of its schematic with
   estimated wire loads, the worst figures moved as follows (whole signoff
   run of the first-cut commit 2842fac against the whole run before this
   entry; the hub's clock edges also changed shape between the two): gain
   39.92 to 39.85 dB, noise 4.50 to 4.48 uVrms, follower margin 66.7 to
   65.2 deg, offset 0.121 to 0.171 mV, wake-up 14.98 to 16.43 us, output
   error at READY 2.85 to 5.36 mV (ff_hot, now over its 5 mV), output step at
   release -3.56 to -6.21 mV, rest after the 3-cycle overload -2.90 to
   -5.14 mV, frozen noise 51.8 to 53.0 uVrms, and the tone stored at release
   from 29 mV of either sign to +18 and -40 mV at tt. The extraction puts
   0.34 to 0.36 pF between each input and the tail, and 0.8 pF from the tail
   to the substrate (the pair's own well), where the schematic had 40 to
   50 fF. The error at READY decays with a time constant of about 16 us at
   ff_hot, so it is a settling step of the reset follower. READY now rises
   later (Sequencer, output error at READY after the extracted OTA).

NWell enclosure of the tie ring (NW.e1)
   The NWell enclosed the n-well tie ring by only 0.5 um. It is now drawn
   0.8 um beyond the ring.

Via pads at Rz's heads (M2.d, M3.d)
   The lone 0.29 um pads in the via stacks at Rz's heads were under the
   minimum area. Pads between two vias are now 0.4 um.

One MIM too large (MIM.g)
   A single 108 um MIM exceeds the kit's 5625 um2 for one device. Cc is four
   54 um units on one Metal5 plate with the top plates joined on TopMetal1;
   netgen merges them to the schematic's single device.

P+ far from an n-well tie (LU.a)
   P+ areas in both wells lay more than 20 um from an n-well tie, so an ntap
   strip now runs across each well between the rows.

Notched corner patches (M1.b)
   Corner patches narrower than the ntap's own Metal1 left notches. They now
   take the segment's Metal1 width.

Contacts of abutting ring segments (Cnt.b)
   Where ring segments met, their contact arrays were 0.15 um apart. The
   sides now stop 0.4 um short of the bars and are joined on Metal1.

pSD of the ptap segments (pSD.b)
   With a 0.3 um gap the ptap segments' pSD were 0.24 um apart. The gap is
   now 0.4 um.

Sequencer
---------

Output error at READY after the extracted OTA
   With READY three clocks after the reset opened, the output was still
   5.36 mV from its operating level at ff_hot, against 5 mV, and 5.43 and
   5.42 mV with IREF late and after a VDD dip. The step that the release
   leaves decays with a time constant of about 16 us at ff_hot with the
   extracted OTA, about 0.3 mV per microsecond at READY. N_SETTLE is now six
   clocks: 4.32, 4.58 and 4.59 mV at ff_hot, with wake-up 18.0 to 18.2 us
   over the corners (whole signoff run, schematic with the extracted OTA).
   The margin holds at nominal only (design review H1).

Release before the follower had settled
   With IREF from a plain current source (1 uA with 100 Mohm and no
   capacitor across it), the output at ss_hot left the 5 mV band 10 to 20 us
   after READY and peaked 5.78 mV from the listening operating point
   (``wake_plain``, signoff sim). The hub model of the other wake cases
   holds its 1 pF at VDD in power-down and dumps about 2 pC into the bias
   when the pin connects, so its bias_ok came about 1 us earlier and hid
   most of it. In copies of the wake deck at ss_hot (plain source, extracted
   OTA, sequencer in d_cosim), bias_ok rose 2.6 us after EN and vbp settled
   0.5 us later, but the OTA's fold nodes had been pumped to about 2.2 V by
   the pair's tail before the sinks' gate (26 pF from 8 uA) came up. They
   came down on the 2 uA that the fold leaves, so the output sat at 0.71 V
   until 8.5 us after EN and reached VCM 10.9 us after it. The follower's
   input difference was -34 uV when the reset opened 13.1 us after EN,
   against -9 uV settled, and about 120 times that difference reached the
   output. With the elements' summing-node pins tied to a fixed source
   instead of the summing nodes, the output moved just as much (6.1 mV), so
   the elements' inner nodes were not the cause. With IREF 8 us late the
   reset opened 18.0 us after EN with the follower 175 uV from settled.

   The reset now stays closed for N_RST = 10 clocks after bias_ok and READY
   rises N_SETTLE = 4 clocks after the release, at the same clock as
   before. Eleven and three met the same rows, but the review of the change
   (design review N1) showed that three settle clocks leave 0.84 of the
   release step at READY against 0.72 with six, and six mismatch samples at
   ff_hot came out 1.17 to 1.37 times worse; four leave 0.77. signoff sim of
   ``wake`` and ``wake_plain`` at the four corners then gave a deviation of
   1.55, 3.60, 3.18 and -1.97 mV with the plain source (tt, ss_cold,
   ss_hot, ff_hot), READY 19.0 to 19.1 us after EN, and -2.12 mV with IREF
   late at ss_hot. The follower then settles 2 us before the release at
   ss_hot. Speeding up the OTA's start-up (a faster sink reference, or a
   clamp on the fold nodes) would also remove the cause and keep six settle
   clocks, but changes the drawn OTA; it was not tried.

Count width
   One counter serves the reset, settle and DET-hold counts, but its width
   came from N_HOLD alone. The bench's set with N_HOLD = 3 below N_RST = 5
   truncated N_RST to 1, so the reset opened one clock after bias_ok was
   seen. The width now comes from the largest of the three; at the product's
   parameters it stays at 15 bits.

Verilator build time
   The first build of the self-checking bench took 533 s, because Verilator
   inlined every task. The output comparison is an event and the message
   function is kept out of line, so the build takes about 15 s.

Flow of the sequencer
---------------------

Writes into the flow's own folder
   ``make -C $FLOW_HOME`` writes inside the installed flow. The script runs
   ``make -f $FLOW_HOME/Makefile`` from its own work folder, with WORK_HOME
   set and PYTHONDONTWRITEBYTECODE=1.

Empty route report at zero violations
   At zero violations the router's DRC report is empty, so the count is taken
   from the route metrics and checked against the report.

Unannotated drivers
   The parasitics report lists seven unannotated drivers, the clock-tree
   builder's dummy loads, whose outputs drive nothing. Only unannotated
   drivers with a load fail the script.

OpenSTA calls
   For a top-level port the pin's net is empty, so loads are found through
   the pin iterator. Counting fanout violators with
   ``sta::max_fanout_violation_count`` crashes OpenSTA, so they are counted
   from ``report_check_types``. ``find_timing_paths`` reports slack in
   seconds, the check-slack calls in library units.

Density rules on a lone block
   The kit's KLayout deck flags 15 global density and coverage rules on a
   block without fill. The chip's fill settles them, so the script lists
   them and does not count them as violations.

Crossings
---------

``make crossings`` ran each block's shortest bench once at five crossings of
the specification's ranges that the sign-off corners leave out: ff at -20 C
and 3.6 V (ff_cold), ff at 85 C and 3.0 V (ff_hot_low), ss at 27 C and 3.6 V
with VCORE at 1.08 V (ss_high_core_low), and the passives against the
transistors, ss at 85 C and 3.0 V with bcs passives (ss_passives_bcs) and ff
at -20 C and 3.6 V with wcs passives (ff_passives_wcs). Every row was met
except the chatter case at 1 mVrms, which misses at every corner and is
listed. No block was changed for them. Figures are from that run (schematic
with the extracted OTA), with the circuits as committed.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_cold
     - ff_hot_low
     - ss_high_core_low
     - ss_passives_bcs
     - ff_passives_wcs
   * - OTA DC gain (dB)
     - 125.2
     - 119.4
     - 121.9
     - 121.9
     - 123.5
   * - Gain at 1 kHz (dB)
     - 39.88
     - 39.86
     - 39.87
     - 39.85
     - 39.89
   * - Follower phase margin (deg)
     - 69.8
     - 60.7
     - 75.9
     - 57.4
     - 80.4
   * - Loop phase margin (deg)
     - 90.6
     - 90.5
     - 90.6
     - 90.5
     - 90.6
   * - Bias start-up (us)
     - 2.14
     - 2.50
     - 2.47
     - 2.94
     - 2.26
   * - Power-down current (nA)
     - 7.78
     - 5.76
     - 4.48
     - 2.54
     - 7.78
   * - Core-supply leakage (nA)
     - 1.57
     - 33.9
     - 0.06
     - 0.58
     - 1.57
   * - Wake-up (us)
     - 18.04
     - 18.02
     - 18.14
     - 18.23
     - 17.99
   * - Output error at READY (mV)
     - 3.63
     - 1.21
     - 0.76
     - -1.15
     - 2.40
   * - Active current (uA)
     - 118.7
     - 112.7
     - 115.1
     - 111.5
     - 118.7
   * - Wrong decisions, vth 20, 40 and 200 mV
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Chatter samples of 10 with extra edges, 0.6 / 1 mVrms
     - 0 / 3
     - 0 / 3
     - 0 / 2
     - 0 / 2
     - 0 / 3

The follower's margin is lowest with slow transistors and fast passives
(57.4 deg against 55); why that pairing is the worst was not studied. The
wake cases with IREF 8 us
late and after a VDD dip gave errors within 0.1 mV of the plain wake-up at
each crossing, and READY stayed low with IREF absent.

