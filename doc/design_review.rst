Design review
=============

The plan was reviewed before any circuit was drawn. The findings below are restated with the fix taken in this design and the bench or run that covers each, with the figures of the present design. The sections after the table record the later reviews of each design step, and the figures in their tables are those of the design at that step, which later steps changed. Figures of rows 1 to 7 were first taken on the schematic; the figures quoted now come from `signoff run signoff/lna.toml` on the extracted core unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The choke's series resistance was written ten times too low (0.126 instead of 1.257 ohm/nH). A replica sized from it corrects a tenth of the choke's dc drop, so I1 falls by a quarter and IL by two thirds, and a coil modelled from it has Q = 100.
     - serious
     - The coil model takes one parameter, ``choke_inductance``, and derives R = 2 pi 2 GHz L / 10 from it. The bias no longer copies this resistance. It senses the pins' dc level instead (finding 11), so I1 holds for any coil.
     - ``devices`` bench, row ``choke_q``: Q = 10.00 at every corner. ``op`` bench: I1 from 1.45 mA (slow_cold) to 1.67 mA (fast_cold), I5 from 0.66 to 0.98 mA, IL from 0.69 to 0.79 mA.
   * - 2
     - The noise budget disagreed with the plan's own noise expressions, leaving no margin at slow_hot.
     - serious
     - gamma was measured before sizing. The kit gives gamma_n = 0.82 and gamma_p = 1.59 to 1.65, because its PMOS channel noise carries a factor of 1.85. The bleeder was therefore made narrower and given less current, first 24 um / 0.5 um at 0.52 mA and, after the sweep of finding 10, 16.8 um at 0.38 mA. I1 was raised to 1.46 mA and the choke to 27 nH.
     - ``devices`` bench at every corner, recorded in runs/devices_CORNER.txt. ``noise`` bench at every corner: worst NF 3.48 dB at fast_hot against the 4.0 dB limit.
   * - 3
     - The load headroom ignored the rsil wcs value and temperature coefficient and the magnification of bias errors in IL = I1 - I5. With the cascode gate at VDD, M3 left saturation at slow_hot.
     - serious
     - VCAS was first set 0.25 V below VDD, which put M1 out of saturation at both slow corners, then 0.12 V below, which failed at a crossing (see doc/failures.rst). It now comes from a diode stack (row 9 and the section below). With half of I1 in the bleeder, the magnification of bias errors in IL is the subject of finding 18.
     - ``op`` bench rows ``headroom_*`` and ``headroom_least`` at every corner and both ends of the coil range: every margin of a device that must stay saturated at least 58 mV (the sink under VBP at slow_hot). The crossing with fast transistors and wcs passives at 85 C and 1.14 V is a corner, where M1 has 100 mV and M3 146 mV, with 30 mismatch samples in ``crossing_m3_mismatch`` and ``crossing_least_mismatch``.
   * - 4
     - The output pole was put above 2.5 GHz at slow_hot, but 500 ohm at 1.35 times typical with 110 fF puts it at 2.15 GHz.
     - moderate
     - 430 ohm loads in the first cut, then 310 ohm (finding 9). With half of I1 in the bleeder they are 448 ohm, and the cascode is 42 um wide for less capacitance at the outputs.
     - ``ac`` bench row ``gain`` at every corner: the gain at 2.7 GHz is at least 19.0 dB and lies within 2.5 dB of the gain at 0.7 GHz. The model's row ``model_transfer``, which grows with the output pole's loss at 1.8 GHz, reads at most 1.89 dB (fast_wcs_hot_low) against 2 dB.
   * - 5
     - The gain equation 2 gm1 A undercounted the pair when A is below 1.
     - moderate
     - G = gm1 (1 + A) + gm5 A5 is the form the model must use.
     - The model's half circuit takes G as the pair's and the bleeder's measured drain transconductances. ``model`` bench rows ``nf_model`` (at most 0.016 dB of NF error over the corners) and ``model_gain`` (at most 0.001 dB), extracted.
   * - 6
     - A 50 ohm port reference at OUTP divides VDD with the load, so S11, K and delta would be measured at a collapsed bias.
     - moderate
     - Every port and the balun reach the pins through 1 uF blocking caps.
     - ``sparam`` bench row ``sparam_bias``: the output dc level with the four ports attached differs from that of a second copy in the gain bench's fixture by less than 1e-6 mV at every corner (limit 1 mV).
   * - 7
     - A model built from per-block Taylor coefficients cannot show the load branch cutting off, and a two-tone run above -28 dBm per tone reads that knee instead of IIP3.
     - moderate
     - The model is to compose the large-signal dc transfers of the blocks out to twice IL and report the compression point beside IIP3. ``make twotone`` is to run at -35 dBm per tone.
     - ``make compression`` on the extracted core at tt (runs/compression.txt) against the model's input P1dB, and ``make twotone`` at -35 dBm per tone (runs/twotone.txt).
   * - 8
     - The tran fit window opened at 200 ns, before turn-on had settled (3.15 mA at 200 ns against 3.30 mA at the operating point), so supply_mw read 1.4% low and the gain was fitted on a moving bias.
     - moderate
     - The tran bench first solves the enabled operating point, then opens the window where the one-period average of the supply current is within 1% of it for good, and prints the turn-on time from EN at half swing. The run is 600 ns long, and 100 pF blocking caps take the pins to their dc level within the turn-on.
     - ``enable`` bench row ``turnon`` (at most 500 ns, at both ends of the coil range) and ``tran`` bench row ``tran_settled`` (window supply current within 1% of the operating point) at every corner. The tran bench's window is derived from the same settling, which finding 15 names.
   * - 9
     - With ff transistors, wcs passives, 85 C and 1.14 V, M3 was 58 mV below saturation, because VCAS followed VDD and the rsil load drop is largest there.
     - serious
     - VCAS comes from a diode stack, so that XP holds between 0.30 and 0.36 V, and the load drop at tt is cut from 0.40 to 0.33 V (section below).
     - ``fast_wcs_hot_low`` is a corner of signoff/lna.toml, so every row holds there, with rows ``crossing_m1`` and ``crossing_m3``. ``make crossings`` records the other two crossings in runs/crossings.txt.
   * - 10
     - The noise margin was thin before extraction (3.64 dB at fast_hot) and the bleeder was its largest part.
     - serious
     - ``make breakdown`` records the parts of F - 1 by block in runs/noise_breakdown.txt and ``make sweep`` the bleeder's share, gm/Id and length, the load and the choke in runs/sweep.txt. The lower load drop of finding 9 costs noise, which a 108 um input pair wins back in part. In the sweep a smaller bleeder share won: a quarter of I1 at gm/Id 3.7 gives the widest NF margin at the hot corners with every headroom margin at 60 mV or more, while a lower gm/Id starves the sink under VBP, a longer bleeder loads the opposite input, and a larger share adds more bleeder noise than the larger load removes. The bleeder's benefit over grounded gates then falls to about 0.1 dB. The RF tracks of the drawn core were shortened after extraction cost 0.3 dB at 2.7 GHz (doc/failures.rst).
     - ``noise`` bench row ``nf`` on the extracted core at every corner and the mismatch row ``nf_mismatch``. The bleeder was redesigned after finding 12.

Revised cascode bias
--------------------

The first cut held VCAS 0.12 V below VDD, so the node XP under the cascode followed both VDD and Vgs3, and the stack from VDD through RL, M3, M1 and the choke ran out of room at one corner crossing. The revised bias takes VCAS from a diode-connected NMOS (xmcb, 1 um / 0.13 um) that carries about 100 uA from the PMOS mirror of the reference, some five times the current density of M3, with its source on 1.25 kohm of rppd and an NMOS enable switch to VSS. VCAS is then Vgs(xmcb) plus about 130 mV. Because xmcb and M3 are of one device type, their thresholds move together, and XP stays between 0.30 and 0.36 V at every corner and crossing (``op`` bench and ``make crossings``, extracted core), against 0.29 to 0.55 V before. M3 still needs Vout - XP >= Vdsat3 + 50 mV with Vout = VDD - IL RL, and the rsil loads are 1.35 times typical at 85 C with wcs passives, so the load drop IL RL at tt is 0.33 V (310 ohm after the sweep of finding 10). With EN low, VCAS is pulled to VDD and the switch under the diode opens, so the stack draws no current.

This description, the specification and the netlists were given to a reviewer who had no part in the change and who simulated it at the corners and crossings. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the loads still at 430 ohm (0.39 V drop), M3 had 16 mV over Vdsat at ff, wcs, 85 C, 1.14 V, and -4 mV with xmcb 3 sigma off. THD of a -20 dBm tone rose from 1.35% to 1.81%.
     - serious
     - The load drop went in with the bias change, at 0.33 V.
     - ``op`` bench rows ``headroom_m3`` and ``crossing_m3`` at every corner: 85 mV at fast_wcs_hot_low on the extracted core (``make crossings``).
   * - R2
     - The PMOS feed xmpcas ran in triode at tt and at six of the eight cases (72 to 90 uA instead of 100 uA), so XP moved by 0.3 to 0.47 V per volt of VDD and M1 had 54 mV at ss, wcs, 85 C.
     - moderate
     - The mirror is four times wider (xmpref 40 um, xmpcas 80 um), which keeps the feed saturated at tt and at the fast corners. At 1.14 V with slow or wcs devices it still runs in triode, because VCAS must sit within 0.15 V of VDD there. The rppd was trimmed so that M1 and M3 share the room. XP now spans 0.30 to 0.36 V.
     - ``op`` bench rows ``headroom_m1`` (83 mV at fast_wcs_hot_low, extracted) and ``headroom_m3`` at every corner. The feed itself is not bound.
   * - R3
     - A 0.35 V drop left M3 70 mV nominal and 50 mV with xmcb 3 sigma off at the crossing, with nothing left for extraction.
     - moderate
     - 0.33 V at tt.
     - as R1
   * - R4
     - xmcb (1 um / 0.13 um) has a threshold sigma near 11 mV, which moves XP by up to 11 mV at 3 sigma and takes M1 to 43 mV at ss, wcs, 85 C.
     - minor
     - With the trimmed rppd the least nominal margins are 83 mV (M1) and 85 mV (M3) on the extracted core, which hold a 3 sigma shift of xmcb. The device was kept at minimum length, because its threshold must track that of M3.
     - The mismatch rows run at tt only. The op bench does not run mismatch samples, which is written down here as not covered.

The reviewer found sound: power-down with every node defined and the diode branch leaking under 10 nA, EN rising, the 13 to 18 mV across xscb, VCAS as a common-mode node that carries no differential noise (NF, gain and S11 unchanged with VCAS held by 1 uF), a common-mode kick at the outputs settling within 1 ns, and gain, S11 and NF at every corner and crossing.

Bleeder share and input pair
----------------------------

After the cascode bias was revised, the load drop of 0.33 V at tt was met at the least noise cost with a smaller bleeder. ``make sweep`` (runs/sweep.txt, schematic) varied the bleeder's share of I1, its gm/Id and length, and the choke, with RL set for the drop, and the widest NF margin at the hot corners came with a quarter of I1 in the bleeder: M5 and M6 are 16.8 um / 0.5 um at 0.38 mA and gm/Id 3.7, the M5 replica is one of their fingers, and xmpbm passes 9/16 of the replica current into the sink under VBP. IL is then 1.09 mA and RL 310 ohm. The input pair is 108 um wide in 48 fingers at the same 1.47 mA, which raises gm1 and lowers its Vdsat against the 72 um of the first cut, and its replicas are 5.4 um (1/20). The bleeder's benefit over grounded gates falls to about 0.1 dB, which leaves the stretch row further out of reach.

This description, the specification and the netlists went to a second reviewer who had no part in the change, who simulated the schematic at the corners and at eleven crossings, with 40-seed mismatch runs and two-tone runs. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - At ff, wcs passives, 85 C and 1.14 V, M3 has 85 mV over Vdsat nominally, with a sigma of 19 mV under mismatch, because the 1/20 replicas spread I1 and so IL by about 3%. Two of 40 seeds on the schematic fell to 41 and 46 mV, and a part near 3 sigma would sit near 30 mV. The two-tone IIP3 there is -2.9 dBm at -30 dBm per tone, against +4.3 dBm at tt.
     - moderate
     - Kept. Loads 5% lower give M3 108 mV nominally and at least 67 mV over 30 seeds, but raise the worst NF on the extracted core from 3.80 to 3.86 dB (fast_hot_low), and the NF margin was judged the scarcer. M3 stays in saturation in every seed, and the IIP3 keeps 9 dB over its row.
     - ``op`` bench row ``crossing_m3_mismatch``, 30 fixed seeds at fast_wcs_hot_low on the extracted core: least 51.7 mV.
   * - R6
     - XP fell to 0.296 V at ss, -40 C, 1.14 V, outside the 0.31 to 0.38 V first written here, and the bleeder share is 22% of I1 at ss, -40 C and 30% at ff, 85 C, not a quarter, because the second replica and the weak-inversion sink run at other Vds than the devices they copy. Two netlist comments gave stale currents.
     - minor
     - The range and the comments now give the simulated values. M1 keeps at least 80 mV at every corner.
     - ``op`` bench figures ``xp_v`` and ``i5_ma`` at every corner, and ``make crossings``.

The reviewer found sound: gain of at least 16.0 dB, S11 of -10.1 dB or better, K of at least 28 with |delta| at most 0.44 at every corner and crossing, the supply current, the bleeder sink and the M5 replica in saturation with at least 79 mV, the offset between the two bleeder branches (about 0.9 mV at the output), M1's headroom, and NF of at most 3.79 dB at every corner and crossing on the schematic, which leaves about 0.2 dB for extraction. Enable transients, power-down current and the extracted layout were not part of this review.


System model
------------

The model (README, section "System model") cuts the blocks out of the core's netlist by their labelled nets, runs each at the whole LNA's operating point, composes their admittances and short-circuit noise currents into the differential half circuit, and composes their dc transfers into a memoryless large-signal transfer. Its description, its code and decks, the specification and the netlists went to a reviewer who had no part in it and ran it on the extracted core. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With both cross-coupling caps joined to their own inputs, the transistors give 3.5 dB of gain and 11.7 dB NF, but the model printed an IIP3 of +12.2 dBm and passed both of its rows, because the dc transfers moved the gate by the magnitude of the coupling and so always against the input.
     - serious
     - The dc transfers take the signed real part of each coupling, and the row ``model_transfer`` holds the composed transfer's first-order gain within 2 dB of the small-signal gain from the source at 1.8 GHz. The same case now stops the model ("the transfer does not compress by 1 dB within its sweep"), so its rows fail.
     - ``model`` bench row ``model_transfer`` at every corner (0.64 to 1.30 dB); tests/test_model_lna.py and tests/test_model_distortion.py.
   * - M2
     - The memoryless IIP3 is optimistic. On the extracted core with 100 pF blocking caps the reviewer's two-tone runs gave +4.6 dBm at tt against the model's +12.5 dBm, -2.5 against +1.5 dBm at ff, 85 C, 1.14 V, and +3.6 against +30.9 dBm at ff, -40 C, 1.26 V, where the third-order coefficient nearly cancels and its fit depends on the polynomial's degree.
     - serious
     - Not corrected, because a transfer taken at dc cannot hold distortion that grows with frequency. ``make twotone`` runs the transistors at 0.9, 1.8 and 2.7 GHz with blocking caps that hold the pins' common mode at the 5 MHz spacing (10 nF) and records the model beside them. The model prints the lower of its fits of degree 7 and 9 and their spread (``iip3_fit_spread_db``, 5.2 dB at fast_cold). The datasheet gives the transistor figure beside the model's.
     - runs/twotone.txt (extracted, tt): 9.3, 6.9 and 5.3 dBm at 0.9, 1.8 and 2.7 GHz against the model's 12.5 dBm. runs/compression.txt: input P1dB -8.40 dBm against the model's -8.78 dBm.
   * - M3
     - At ss, -40 C, 1.26 V with bcs passives the model stopped ("the branch current runs past the cascode's sweep"), because at -150 mV of offset the front drew 8.02 IL, past the cascode's sweep, far outside the range that sets IIP3.
     - serious
     - The stack is held as clipped where the cascode's source would fall below ground.
     - ``model`` bench on runs/crossings.toml at slow_bcs_cold_high (IIP3 30.5 dBm, NF error 0.012 dB); tests/test_model_distortion.py.
   * - M4
     - The planted one-sided slip (one cross-coupling cap a decade small) failed ``nf_model`` only because the half circuit read the p side alone: the transistor NF moved from 3.00 to 3.39 dB and the model's to 4.10 dB. The same slip on the other cap left the error 0.06 dB short of the limit, and the symmetric slip failed no model row.
     - moderate
     - The model builds a second half circuit from the n side's blocks, and the row ``model_symmetry`` holds the two within 0.2 dB in NF and gain. A row ``model_gain`` holds the model's gain within 0.5 dB of the transistors'. The fault now names ``model_symmetry``. The symmetric slip moves the model and the transistors alike and is caught by the NF row, not by a model row.
     - ``model`` bench rows ``model_symmetry`` (0.024 to 0.036 dB over the corners, 4.6 dB with the slip at tt) and ``model_gain``; the fault ``cross_coupling_cap_small``.
   * - M5
     - The model wrote its own top level, with the bleeder's coupling caps joined to the opposite inputs, so a slip in circuits/lna.spice could reach no model row.
     - moderate
     - The model reads the lna top level from circuits/lna.spice, instantiates it in its whole-LNA run, and takes the joins and the sign of the bleeder's coupling from it.
     - tests/test_model_netlist.py.
   * - M6
     - A two-tone transient on the fixture with 1 uF blocking caps stopped at t = 0 or later ("timestep too small" at the balun's sense source).
     - minor
     - The twotone bench uses 10 nF and gear integration, and says why. The compression bench runs with 1 uF.
     - ``make twotone`` and ``make compression``.

The reviewer found sound: the NF agreement (0.006 to 0.039 dB over corners, a mismatch sample and a flattened schematic core), the 290 K of the fixture resistors at -40, 27 and 85 C, the pad's de-embedding and the reference of dBm to 100 ohm, the signs of every admittance, transconductance and transfer current, the cut of the wiring capacitance (none counted twice) and of the devices (96, 16 and 50 to the three blocks), the cut-off of a load branch below the compression point, and the rejection of bad probe names, a missing include and a sweep on the wrong grid. P1dB against a transistor run, the slow-cold corner with wcs passives, and error lines of ngspice that begin with a space were not checked by the reviewer.

Review of the extracted core
----------------------------

The drawn core of the previous design met every binding row, and its review found the faults below. They are restated with the fix in the present design and the run that covers each. Figures are from ``signoff run signoff/lna.toml`` on the extracted core unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The replicas copied the coil model's 34 ohm, which is the coil's 2 GHz loss. With 1 ohm, I1 was 2.49 mA at tt, M1 had 42 mV, and M1 and M3 left saturation at fast_wcs_hot_low.
     - serious
     - An M1 replica of 16 fingers sets the replica's gate, and a two-stage bias amplifier adds the pins' dc level, sensed through two 40 kohm rppd, so that VBN sits that far above the replica's gate. The level enters with a gain of 4/3, which also makes up M1's body effect at the raised source.
     - ``op`` bench row ``i1_coil`` at every corner with the coil at 0.5 and 33.93 ohm: I1 within -0.95 to +1.01% of its value at 33.93 ohm. Every headroom row at both ends. ``gain_coil`` and ``nf_coil`` at tt and fast_hot: 20.3 dB and 3.42 dB at 0.5 ohm.
   * - 12
     - The bleeder sweep never left strong inversion, so the stretch row on the NF was called out of reach too early.
     - serious
     - M5 and M6 are 48 um / 0.13 um at gm/Id near 8, each degenerated by 340 ohm of rppd (0.27 V) and in a well tied to its source. RL rose to 448 ohm with 0.52 of I1 in the bleeder. ``make sweep`` maps the drop, gm/Id, share and choke.
     - ``noise`` bench row ``nf_stretch``: 2.96 dB over 0.7 to 2.7 GHz at tt, met, and row ``nf`` at most 3.48 dB (fast_hot). runs/sweep.txt (schematic) for the frontier.
   * - 13
     - The turn-on held only with 100 pF coupling while 1 uF was stated.
     - serious
     - Not changed in this design. The benches keep their couplings as the README states.
     - Not covered. It stays with the stated coupling of the next design step.
   * - 14
     - The model's IIP3 is the memoryless limit, above the transistors' two-tone figures.
     - serious
     - Not changed in this design.
     - runs/twotone.txt records the transistors beside the model. Not otherwise covered.
   * - 15
     - tran_settled opened its window where the supply had settled, so it could not fail. The mismatch headroom rows read probe copies with their own mismatch. The RF routing was not mirror-exact.
     - moderate
     - The p and n halves of every RF net are drawn as mirror images, and M1 and M2 are no longer interleaved across the axis (README, section "Layout"). inp and inn cross once at the axis. The window and the probes are not changed in this design.
     - ``symmetry`` bench row ``rf_symmetry``: at most 0.23% (inp against inn) against 3%. tran_settled and the probe copies are not covered.
   * - 16
     - An output common-mode loop for the bias fights every intended change of IL.
     - serious
     - No loop on the outputs. The bias amplifier works on VBN from the pins' level, and IL follows I1 - I5.
     - as 11
   * - 17
     - A slow bias correction would miss the turn-on row.
     - serious
     - The sense filter is 20 kohm and 0.5 pF, the amplifier has no path through the gate feeds, and the tran deck stays 600 ns long.
     - ``enable`` bench row ``turnon`` at every corner and both coil ends: at most 437 ns (slow_cold, 33.93 ohm).
   * - 18
     - With half of I1 in the bleeder, bleeder-bias mismatch reaches IL multiplied by I5/IL.
     - serious
     - The M5 replica is degenerated by the same rppd bar at an eighth of the width, its sink mirrors a low-density diode, and the reference mirrors are 16 um / 4 um. I1's own spread comes mostly from the replica's threshold, and I5 tracks IREF, so IL spreads by about 7.5% at one sigma.
     - ``op`` bench rows ``crossing_m3_mismatch`` (least 77 mV) and ``crossing_least_mismatch`` (least 77 mV) over 30 samples at fast_wcs_hot_low at both coil ends.
   * - 19
     - A steering cascode for a low-gain mode breaks full-gain rows.
     - serious
     - No low-gain mode in this design.
     - Not covered here.
   * - 20
     - Refusing a fit whose degrees disagree would leave the IIP3 row without a figure.
     - serious
     - The model already reports the lower of its fits.
     - ``model`` bench row ``iip3``: at least -0.68 dBm (fast_wcs_hot_low), fit spread at most 0.82 dB.

Quiet bleeder and a bias for any coil
-------------------------------------

The bleeder became a degenerated current source at about half of I1, and the pair's gate bias came to follow the pins' dc level (README, sections "Blocks" and "Bias"). The specification and the changed netlists, benches and rows went to a reviewer who had no part in the change and simulated the schematic with 70 fF of wiring added on xp, xn, inp and inn, and with the 0.13 um devices split one instance a finger as extraction gives them. The reviewer worked on the design of that time, before the bleeder was narrowed from 80 um. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - With 70 fF of wiring on xp and xn, the NF over 0.7 to 2.7 GHz at tt was 3.07 dB against 3.0 dB. The 80 um bleeder put its drain on xp for about 2 mS of degenerated transconductance.
     - serious
     - The bleeder was narrowed to 48 um with 0.27 V of degeneration, and the cascode to 42 um. ``make breakdown`` showed the cascode's noise through the capacitance on xp as the largest part at 2.7 GHz after the loads.
     - ``noise`` bench row ``nf_stretch``, extracted: 2.96 dB at tt.
   * - R8
     - The cascode copy xmcr over the replica runs in triode at the fast corners (-30 mV at fast_wcs_hot_low), and no row read it.
     - serious
     - Kept, and written down. It sets the replica's drain near xp, and in triode it sets it up to 40 mV lower, which raises I1 by about 2% there. A plain diode replica would sit 0.2 to 0.35 V above M1's drain and spread I1 over the corners by about 13%, against 8% with the copy. The op bench prints its margin (``margin_cascode_copy_mv``) beside the least margin and no row judges it.
     - The effect on I1 and the stack is inside rows ``i1_coil``, ``headroom_m1``, ``headroom_m3`` and the crossing rows. The copy's margin itself is not bound: -54 mV at fast_wcs_hot_low.
   * - R9
     - The cascode-gate feed xmpcas runs in triode at the slow corners, and the op bench had no probe for it.
     - moderate
     - Kept, and written down. VCAS must sit within 0.17 V of VDD at 1.14 V with slow devices, so the feed loses about 12% of its current and VCAS about 13 mV there. A probe prints its margin (``margin_cascode_feed_mv``).
     - Its effect is inside ``headroom_m1`` (at least 86 mV). The feed's margin itself is not bound: -55 mV at slow_hot.
   * - R10
     - Only M3 had a mismatch row at the crossing, so the other margins were not checked over the samples.
     - moderate
     - The op bench prints ``margin_least_mv``, the least margin of every device that must stay saturated, the bias mirrors among them, and probes for the mirrors were added.
     - rows ``headroom_least`` at every corner and ``crossing_least_mismatch`` over 30 samples at the crossing, both coil ends.
   * - R11
     - The cascode's margin under mismatch at the crossing was thin (14.5 mV on the schematic, 66 mV with one instance a finger).
     - minor
     - RL from 479 to 448 ohm, and VCAS trimmed so that M1 and M3 share the room. Judged on the extracted core, which has one device a finger.
     - ``crossing_m3_mismatch``: least 77 mV over 30 samples.

The reviewer found sound: the bias loop's phase margin of 51 to 67 degrees at every corner and both coil ends, the turn-on with 100 pF and with 1 uF coupling and with a 1 us supply ramp, I1 within 1.1% over the coil range, power-down at 3.3 uA at most, and the binding rows with the 70 fF of wiring at every corner. The loop under mismatch, common-mode stability and the model were not checked by the reviewer.

Own checks of the bias amplifier
--------------------------------

The amplifier holds VBN at the replica's gate plus 4/3 of the pins' level. Its loop is opened at the 1 kohm resistor xro between the output stage and VBN, which carries both the amplifier's own feedback and the path through M1, the pins and the sense resistors, and is measured by double injection on the extracted core (``loop`` bench). The path through M1 is positive feedback with a gain of about 0.5 at 34 ohm of coil, and opening the loop at the amplifier's input instead leaves that path closed and the opened circuit unstable, so the Bode margins there would mean nothing (doc/failures.rst).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Worst
     - Run
   * - Phase margin
     - at least 45 degrees
     - 48.7 degrees (fast_hot, 0.5 ohm)
     - signoff run, loop
   * - Gain margin
     - at least 10 dB
     - 11.1 dB (fast_cold, 0.5 ohm)
     - signoff run, loop
   * - Loop gain at 1 kHz
     -
     - 41.2 dB (slow_hot)
     - signoff run, loop
   * - Unity-gain frequency
     -
     - 8.5 to 14.2 MHz
     - signoff run, loop

The bleeder benefit's frontier
------------------------------

The two stretch rows of the specification pull apart. Write ``x = g5 Rs``, where ``g5 = gm5 A5 / (1 + gm5 R5)`` is the bleeder's part of the transconductance G and Rs is 50 ohm a side. Grounding the bleeder's gates takes x out of G, and with the gates coupled every other part of F - 1 is divided by about ``(1 + x)^2`` against the grounded case, so the benefit grows with x. The bleeder's own drain noise is not cancelled. Without degeneration it grows about as ``4 gamma_p x / A5`` referred to the source, with gamma_p near 1.6 in this kit, which is faster than the benefit, so the NF rises with x. Degeneration turns that round at small x: the drain noise then falls towards that of R5, ``4 k T / R5``, while the bleeder still takes its current away from the loads and lets RL rise, but it also divides x by ``1 + gm5 R5``.

In the present design gm5 is 6.7 mS, A5 0.96 and gm5 R5 about 2.2, so g5 is 1.9 mS and x is 0.095 (``model`` bench at tt, extracted). The other parts of F - 1 are about 0.7 at 2.7 GHz, so the expression gives about 0.3 dB of benefit, and the transistors give 0.19 dB. A benefit of 0.7 dB needs ``(1 + x)^2`` near 1.5, or x near 0.25, which only a bleeder with little degeneration and a larger coupling cap reaches, and its own noise then adds more than the benefit removes. ``make sweep`` (runs/sweep.txt, schematic) records four attempts at that end, each with 0.05 V of degeneration:

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - Point of runs/sweep.txt
     - Benefit at tt
     - NF, 0.7 to 2.7 GHz, tt
     - NF, 0.9 to 2.7 GHz, fast_hot
     - M3 mismatch least
   * - 22: gm/Id 6, share 0.65, Cb 3 pF
     - 0.69 dB
     - 3.49 dB
     - 3.83 dB
     - 35 mV
   * - 23: gm/Id 6, share 0.70, Cb 2 pF
     - 0.74 dB
     - 3.53 dB
     - 3.88 dB
     - 33 mV
   * - 24: gm/Id 8, share 0.65, Cb 3 pF
     - 0.82 dB
     - 3.57 dB
     - 3.94 dB
     - 65 mV
   * - 25: gm/Id 8, share 0.75, Cb 2 pF
     - 0.92 dB
     - 3.64 dB
     - 4.14 dB, past the 4.0 dB limit
     - 53 mV

Every point with a benefit of 0.7 dB or more has an NF of 3.5 dB or more over the band at tt, against the 3.0 dB of the other stretch row. The design takes the quiet end, where the NF row over the band is met at 2.96 dB on the extracted core, and the benefit rows stay in signoff/pending with their best figure.

Bias on less current
--------------------

The review of the quiet bleeder (findings 21 to 25 of the revised plan) stopped the bias for two devices out of saturation, for its current and for a layout that typed every size again. The bias was redrawn (README, section "Bias"): the cascode-gate feed runs deep in weak inversion from its own reference diode and a 52 kohm rppd from VDD adds current where VCAS sits low, the cascode copy over the M1 replica has its drain 0.13 V above the replica's gate on a level shift, the replica is eight fingers of M1 (1/6) instead of sixteen (1/3), the pmos mirrors are 1 um long at 2.5 uA/um, and the M5 replica is 1/16 of M5. Figures are from ``signoff sim`` of the op, enable, loop, ac, noise and tran benches on the extracted core unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The VCAS feed xmpcas at -55 mV at slow_hot and the cascode copy xmcr at -54 mV at fast_wcs_hot_low, both outside the least margin.
     - moderate
     - The feed carries 25 uA at 0.125 uA/um, where its Vdsat is about 0.13 V at 85 C, and VCAS sits about 30 mV lower at ss and 1.14 V. The copy's drain hangs on xrshift, 0.13 V above the replica's gate. Both are in ``margin_least_mv`` and have rows of their own.
     - ``headroom_cascode_feed``: 56 mV (slow_hot). ``headroom_cascode_copy``: 115 mV (fast_hot). ``headroom_least``: 56 mV. ``crossing_least_mismatch``: 63 mV over 30 samples.
   * - 22
     - The bias took 0.99 mA of 4.11 mA at tt (4.93 mW).
     - moderate
     - The replica carries 259 uA instead of 500, the pmos reference 25 uA instead of 50, the VCAS branch 36 uA instead of 100 and the M5 replica 47 uA instead of 94. The pmos mirrors whose mismatch set most of I1's spread (the level shifters' feeds) got more area.
     - ``power``: 4.41 mW at tt (tran). ``crossing_i1_spread``: sigma 3.05% at 0.5 ohm and 2.94% at 33.93 ohm over 30 samples at the crossing, against 3.2% before.
   * - 23
     - layout/lna_core.py held 56 sizes and a 46-row table of bias nets that circuits/ also held.
     - minor
     - The script reads every model, size and net from circuits/ (layout/circuits.py) and places the bias block from whatever lna_bias.spice holds; a device it cannot place stops the build.
     - LVS in ``signoff run signoff/lna_core.toml``; tests/test_layout_circuits.py.
   * - 24
     - No LEF abstract.
     - moderate
     - layout/abstract.py writes build/lef/lna_core.lef from the GDS (``make lef``): outline, the ten ports as pins on their metal4 tracks, every other metal as obstruction.
     - the ``lef`` check of ``signoff run signoff/lna_core.toml``.
   * - 25
     - The datasheet gave no output-referred compression point.
     - note
     - ``make compression`` records the output level at the input compression point, and the datasheet gives both.
     - runs/compression.txt.

The specification and the changed bias netlist went to a reviewer who had no part in the change and who simulated the schematic at every corner, at 180 crossings of process, passives, temperature, supply and coil resistance, with 30 mismatch samples, a supply ramp, and the replica's own loop opened by double injection. The reviewer worked on the design with a replica of six fingers and 2 um pmos mirrors. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - I1's spread over 30 samples at fast_wcs_hot_low was sigma 4.3% on the schematic, which draws one length and width for a whole multi-finger device. The six-finger replica gave 3.8% of it.
     - serious
     - The replica has eight fingers. The extracted core, with one device a finger, gave 3.3% with six fingers and 3.05% with eight.
     - ``crossing_i1_spread``, at most 3.2%, extracted: 3.05%.
   * - R13
     - The op bench's probes drew their own mismatch and only the p side was probed. In one sample M1 had 49.5 mV where the bench read 53.2 mV.
     - serious
     - The probes carry ``mm_ok=0`` and the bench probes M2, M4 and M6 too, and reads the lesser side. A probe's Vds is then exact, and its Vdsat is that of the nominal device, off by the device's own threshold draw (1 mV for M1, 1.7 mV for M3).
     - every ``headroom_*`` and ``crossing_*`` row.
   * - R14
     - M1 with the coil at 33.93 ohm has 35 mV at ss, bcs passives, 85 C and 1.14 V, 38 mV at -40 C and 49 mV at tt, bcs, 1.14 V (extracted). VCAS rests on about 0.3 V of rppd carried by a current that IREF fixes, so it falls by about 40 mV with bcs rppd.
     - serious
     - Not fixed. At ss, 85 C and 1.14 V the feed and M1 share about 115 mV, so XP must hold within about 5 mV of its centre over the rppd corners. Trial runs on a copy of the schematic, outside the project, varied the split between the pmos feed and the rppd from VDD (5 to 25 uA, 15.6 to 52 kohm), the diode's size and the level shift over 72 points at ten corners, and the best point left 48 mV at its worst corner, because a larger share of the resistor feed makes VCAS follow the supply and starves the cascode copy at 1.26 V. A feed current that follows 1/R of rppd, or an IREF made so, would remove the corner dependence.
     - listed in signoff/pending (``crossing_slow_bcs``); ``make crossings``, runs/crossings.txt.
   * - R15
     - Over 30 samples at slow_hot the feed falls to 37 mV and M1 with the coil at 33.93 ohm to 36 mV (extracted).
     - moderate
     - Not fixed, for the reason of R14: the nominal margins are 56 and 61 mV and their sigma 8 to 12 mV.
     - ``slow_least_mismatch``, listed in signoff/pending.
   * - R16
     - The cascode copy fell to 43 mV in samples at ff, wcs, 85 C and 1.26 V, where the resistor from VDD lifts VCAS 33 mV.
     - moderate
     - The level shift went from 0.1 to 0.13 V.
     - ``make crossings`` at fast_wcs_hot_high: 106 mV nominal, 85 mV over 30 samples (op bench, extracted).
   * - R17
     - At ff, bcs, -40 C and 1.26 V the bias latches with a coil of 55 ohm (I1 3.1 mA), through the positive path of M1, the coil and the sense resistors.
     - note
     - None. The coil range is 0.5 to 33.93 ohm, and at 50 ohm I1 is still within 11%. The datasheet gives the coil range.
     - ``i1_coil`` at both ends.

The reviewer found sound: the bias amplifier's loop at every corner and 120 crossings (at least 50.7 degrees and 10.8 dB), the replica's own loop (a single pole near 1 GHz, at least 88.7 degrees over 36 crossings), the turn-on at every corner and under mismatch, start-up from a supply ramp with EN high at 24 crossings with no second state, power-down with no node floating (3.2 uA at most), and I1 within 3.7% over the coil range at every crossing. After the changes that followed the review, the loop and the turn-on were run again on the extracted core: at least 48.7 degrees and 11.8 dB, and at most 463 ns (slow_cold, 33.93 ohm).

Linearity with memory and one stated coupling
---------------------------------------------

The review of the extracted core found linearity figures that depended on an unstated coupling, a model whose IIP3 was the memoryless limit, and two benches that could not show what they claimed (findings 13, 14, 15 and 20 of the revised plan). Every bench now couples each pin through the stated 100 pF from a balun whose centre tap is at ground (datasheet, section "Operating conditions"), the model computes IIP3 by the method of nonlinear currents (README, section "System model"), the tran bench's window opens at the turn-on bound, and the mismatch headroom rows judge each margin less a bound of its probe's own threshold draw. The circuit did not change. Figures are from ``signoff sim`` on the extracted core unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The turn-on row held only at the tran bench's 100 pF, while the datasheet stated 1 uF, with which the supply settles 82 us after EN.
     - serious
     - 100 pF a pin is the stated coupling of every bench. At the 5 MHz spacing it is 318 ohm, so the chokes (0.5 to 34 ohm) and not the board's balun hold the pins' common mode. It lowers the band NF at tt from 2.97 to 2.96 dB and moves the worst S11 from -9.6 to -9.5 dB (fast_cold).
     - ``turnon`` at every corner, both coil ends, at 100 pF (enable bench); every bench through benches/fixture.spice.
   * - 14
     - The model's IIP3 was the memoryless limit. At the stated coupling it reads 4.3 dB above the transistors at 1.8 GHz and tt (3.37 against -0.88 dBm) and 2.5 dB above them at fast_wcs_hot_low (runs/twotone.txt).
     - serious
     - The nonlinear currents of M1, M3 and M5 on the differential and common-mode half circuits, taken from small-signal runs of the whole LNA with the stated coupling and the bias amplifier's correction in them.
     - ``model_iip3_twotone`` at tt (model -1.10 against -0.88 dBm); runs/twotone.txt (``make twotone``, extracted): within 0.22 dB at tt and fast_wcs_hot_low at 0.9, 1.8 and 2.7 GHz, and 0.11 dB at fast_cold.
   * - 15
     - tran_settled opened its window where the supply had entered the 1% band, so it was inside 1% by construction. The mismatch headroom rows read probes that do not draw the device's own mismatch.
     - moderate
     - The window opens 500 ns after EN crosses half swing, whatever the supply does, and a unit case with the supply 2% off there reads 2%. Each mismatch margin is judged less 4 sigma of its probe's own threshold draw, from the kit's mismatch coefficients and the probe's area (4.2 mV for M1, 6.7 mV for M3, 14.1 mV for the one-finger M5 replica). A scratch deck showed the threshold draw moving Vdsat by at most 58% of itself, so the bound is generous.
     - ``tran_settled``: 0.28% worst (slow_cold). ``crossing_m3_mismatch`` and ``crossing_least_mismatch`` on the bounded margins: 102 and 59 mV. ``slow_least_mismatch``: 32 mV, listed in signoff/pending. tests/test_op_probes.py holds each bound to its probe's size.
   * - 20
     - Refusing a fit whose degrees disagree would leave the IIP3 row without a figure at fast_cold.
     - serious
     - The device tables are taken at reltol 1e-6 and fitted with polynomials of degree 5 and 7. Where their IIP3 differ by more than 1 dB, the lower is reported and ``iip3_bound`` is 1. The fits agree within 0.003 dB at every corner, fast_cold included, because the method takes M1's coefficients at its own operating point instead of from the composed transfer whose third order cancels.
     - ``iip3`` at every corner, ``iip3_bound`` and ``iip3_fit_spread_db`` printed by the model bench.

The EN falling edge has its own bench and row: after EN falls through half swing, the LNA's supply current is under 5 uA for good within 113 ns at every corner (``turnoff``, at most 500 ns, disable bench). While EN is low IREF sinks the reference's whole current to VSS (51.1 to 51.3 uA with the benches' reference, power_down bench). ``make touchstone`` writes the sparam bench's four-port at the six corners as Touchstone files, with the ports in the order INP, INN, OUTP, OUTN, and reads each back against the bench's Sdd11.

The specification and the changed design (the stated coupling, the model's IIP3 with memory, the bounded mismatch margins) went to a reviewer who had no part in the change. The reviewer ran transistor two-tone runs at tt (1.8 and 2.7 GHz and with the coil at 0.5 ohm), fast_cold, fast_wcs_hot_low and slow_hot, and the model beside each, and the model agreed within 0.58 dB in every case (slow_hot: -2.56 against -1.98 dBm), the signs, the negative-frequency products and the mixing terms checking out. The turn-on, the bias loop, NF, S11, K and delta held at the stated coupling, also with 0.5 nH in series with each coupling cap. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - With the sign of the dc tables' drain current flipped in a copy of the model, its IIP3 at tt read -1.93 dBm against the transistors' -0.88 dBm, 1.05 dB apart, so ``model_iip3_twotone`` passed, while at fast_wcs_hot_low the slip moved the model from -2.96 to +0.54 dBm.
     - moderate
     - The model prints the largest relative difference between each fit's first-order coefficients and the device's own gm, gds and gmb from the simulator (``table_first_order_error``), and the row ``model_tables`` holds it at 0.001. A sound table gives a few parts in a million, and the slip gives 2. Unit tests write tables as the table deck does and recover known coefficients with their signs.
     - ``model_tables`` at every corner; the planted fault ``model_table_sign`` (the slip above), caught by ``model_tables``; tests/test_model_intermodulation.py.
   * - R19
     - ``slow_least_mismatch`` misses: 32.0 mV (M2, 33.93 ohm) and 36.2 mV (the cascode-gate feed, 0.5 ohm) over 30 samples at slow_hot, bounded; 36.2 mV before the bound.
     - serious
     - Not fixed in this step; the cause is that of finding R15.
     - ``slow_least_mismatch``, listed in signoff/pending with these figures.
   * - R20
     - The 4-sigma bound over-states the probe's error: a -4.16 mV threshold draw on the M1 probe lowers its margin by 1.79 mV at the crossing. The rows judge the least of 30 fixed-seed samples, while the least bounded margin's mean less 3 sigma at fast_wcs_hot_low with 33.93 ohm is 46.7 mV (mean 84.5 mV, sigma 12.6 mV).
     - moderate
     - The bound is kept, as it errs on the safe side. The rows keep the specification's form for mismatch, every sample of a fixed-seed set, and the mean less 3 sigma is recorded here and not judged; the README says the rows judge the samples, not a population statistic.
     - ``crossing_least_mismatch``: 59.0 mV least of 30 samples.
   * - R21
     - runs/twotone.txt and runs/compression.txt were recorded before the coupling changed.
     - minor
     - Both rerun at the stated coupling.
     - ``make twotone`` and ``make compression``.
   * - R22
     - With the balun's centre tap floating, the transistor IIP3 at tt and 1.8 GHz falls from -0.88 to -1.65 dBm, and the model follows (-1.10 to -1.81 dBm). A 1 nH tap inductance changes nothing.
     - note
     - The datasheet states that IIP3 holds with the source's common mode shorted behind the coupling, as a grounded centre tap does, and gives the reviewer's floating-tap figure beside it.
     - the reviewer's runs, on a copy of the fixture with the tap floating (``signoff sim runs/twotone.toml twotone --corner tt --at center=1.8e9``).
