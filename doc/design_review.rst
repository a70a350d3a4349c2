Design review
=============

The plan was reviewed before any circuit was drawn. The findings below are restated with the fix taken in this design and the bench or run that covers each. Figures of rows 1 to 7 were first taken on the schematic; the figures quoted now come from `signoff run signoff/lna.toml` on the extracted core unless another run is named.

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
     - The coil model takes one parameter, ``choke_inductance``, and derives R = 2 pi 2 GHz L / 10 from it. The source resistor of each M1 replica is twenty choke resistances, computed from the same parameter. With 27 nH the choke is 33.9 ohm and the replica resistor measures 675 ohm at tt against 679 ohm.
     - ``devices`` bench, row ``choke_q``: Q = 10.00 at every corner. ``op`` bench: I1 from 1.40 mA (slow_cold) to 1.60 mA (fast_wcs_hot_low), I5 from 0.31 to 0.46 mA, IL from 1.06 to 1.20 mA.
   * - 2
     - The noise budget disagreed with the plan's own noise expressions, leaving no margin at slow_hot.
     - serious
     - gamma was measured before sizing. The kit gives gamma_n = 0.82 and gamma_p = 1.59 to 1.65, because its PMOS channel noise carries a factor of 1.85. The bleeder was therefore made narrower and given less current, first 24 um / 0.5 um at 0.52 mA and, after the sweep of finding 10, 16.8 um at 0.38 mA. I1 was raised to 1.46 mA and the choke to 27 nH.
     - ``devices`` bench at every corner, recorded in runs/devices_CORNER.txt. ``noise`` bench at every corner: worst NF 3.78 dB at fast_hot against the 4.0 dB limit.
   * - 3
     - The load headroom ignored the rsil wcs value and temperature coefficient and the magnification of bias errors in IL = I1 - I5. With the cascode gate at VDD, M3 left saturation at slow_hot.
     - serious
     - VCAS was first set 0.25 V below VDD, which put M1 out of saturation at both slow corners, then 0.12 V below, which failed at a crossing (see doc/failures.rst). It now comes from a diode stack (row 9 and the section below). I5 is drawn through a second M1 replica, mirrored into a sink under the M5 replica, so I5 tracks I1.
     - ``op`` bench rows ``headroom_*`` at every corner: every margin at least 79 mV (M1 and the sink under VBP at slow_hot). Mismatch rows at tt. The crossing with fast transistors and wcs passives at 85 C and 1.14 V is a corner, where M1 has 83 mV and M3 85 mV, and the other crossings are recorded in runs/crossings.txt.
   * - 4
     - The output pole was put above 2.5 GHz at slow_hot, but 500 ohm at 1.35 times typical with 110 fF puts it at 2.15 GHz.
     - moderate
     - 430 ohm loads in the first cut. The loads are now 310 ohm (finding 9), which puts the pole higher still.
     - ``ac`` bench row ``gain`` at every corner: the gain at 2.7 GHz is at least 16.3 dB and lies within 1.6 dB of the gain at 0.7 GHz.
   * - 5
     - The gain equation 2 gm1 A undercounted the pair when A is below 1.
     - moderate
     - G = gm1 (1 + A) + gm5 A5 is the form the model must use.
     - The model's half circuit takes G as the pair's and the bleeder's measured drain transconductances. ``model`` bench rows ``nf_model`` (at most 0.026 dB of NF error over the corners) and ``model_gain`` (at most 0.019 dB), extracted.
   * - 6
     - A 50 ohm port reference at OUTP divides VDD with the load, so S11, K and delta would be measured at a collapsed bias.
     - moderate
     - Every port and the balun reach the pins through 1 uF blocking caps.
     - ``sparam`` bench row ``sparam_bias``: the output dc level with the four ports attached differs from that of a second copy in the gain bench's fixture by less than 1e-6 mV at every corner (limit 1 mV).
   * - 7
     - A model built from per-block Taylor coefficients cannot show the load branch cutting off, and a two-tone run above -28 dBm per tone reads that knee instead of IIP3.
     - moderate
     - The model is to compose the large-signal dc transfers of the blocks out to twice IL and report the compression point beside IIP3. ``make twotone`` is to run at -35 dBm per tone.
     - ``make compression`` on the extracted core at tt, runs/compression.txt: input P1dB -8.40 dBm, against the model's -8.78 dBm, and the gain of a 1.8 GHz tone falls by 0.014 dB at -20 dBm, so the knee lies well above the -35 dBm of ``make twotone`` (runs/twotone.txt, IIP3 6.9 dBm).
   * - 8
     - The tran fit window opened at 200 ns, before turn-on had settled (3.15 mA at 200 ns against 3.30 mA at the operating point), so supply_mw read 1.4% low and the gain was fitted on a moving bias.
     - moderate
     - The tran bench first solves the enabled operating point, then opens the window where the one-period average of the supply current is within 1% of it for good, and prints the turn-on time from EN at half swing. The run is 600 ns long, and 100 pF blocking caps take the pins to their dc level within the turn-on.
     - ``tran`` bench rows ``turnon`` (at most 500 ns) and ``tran_settled`` (window supply current within 1% of the operating point) at every corner.
   * - 9
     - With ff transistors, wcs passives, 85 C and 1.14 V, M3 was 58 mV below saturation, because VCAS followed VDD and the rsil load drop is largest there.
     - serious
     - VCAS comes from a diode stack, so that XP holds between 0.30 and 0.36 V, and the load drop at tt is cut from 0.40 to 0.33 V (section below).
     - ``fast_wcs_hot_low`` is a corner of signoff/lna.toml, so every row holds there, with rows ``crossing_m1`` and ``crossing_m3``. ``make crossings`` records the other two crossings in runs/crossings.txt.
   * - 10
     - The noise margin was thin before extraction (3.64 dB at fast_hot) and the bleeder was its largest part.
     - serious
     - ``make breakdown`` records the parts of F - 1 by block in runs/noise_breakdown.txt and ``make sweep`` the bleeder's share, gm/Id and length, the load and the choke in runs/sweep.txt. The lower load drop of finding 9 costs noise, which a 108 um input pair wins back in part. In the sweep a smaller bleeder share won: a quarter of I1 at gm/Id 3.7 gives the widest NF margin at the hot corners with every headroom margin at 60 mV or more, while a lower gm/Id starves the sink under VBP, a longer bleeder loads the opposite input, and a larger share adds more bleeder noise than the larger load removes. The bleeder's benefit over grounded gates then falls to about 0.1 dB. The RF tracks of the drawn core were shortened after extraction cost 0.3 dB at 2.7 GHz (doc/failures.rst).
     - ``noise`` bench row ``nf`` on the extracted core at every corner and the mismatch row ``nf_mismatch``.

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
