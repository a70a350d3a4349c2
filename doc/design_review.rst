Design review
=============

The plan was reviewed before any circuit was drawn. The findings below are restated with the fix taken in this design and the bench or run that covers each. Figures come from the schematic netlists with estimated wire loads, from `signoff run signoff/lna.toml` unless another run is named.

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
     - ``devices`` bench, row ``choke_q``: Q = 10.00 at every corner. ``op`` bench: I1 from 1.33 mA (slow_cold) to 1.61 mA (fast_hot), I5 from 0.43 to 0.62 mA, IL from 0.91 to 0.99 mA.
   * - 2
     - The noise budget disagreed with the plan's own noise expressions, leaving no margin at slow_hot.
     - serious
     - gamma was measured before sizing. The kit gives gamma_n = 0.82 and gamma_p = 1.59 to 1.65, because its PMOS channel noise carries a factor of 1.85. The bleeder was therefore made narrower and given less current (24 um / 0.5 um at 0.52 mA), I1 was raised to 1.46 mA and the choke to 27 nH.
     - ``devices`` bench at every corner, recorded in runs/devices_CORNER.txt. ``noise`` bench at every corner: worst NF 3.64 dB at fast_hot against the 4.0 dB limit.
   * - 3
     - The load headroom ignored the rsil wcs value and temperature coefficient and the magnification of bias errors in IL = I1 - I5. With the cascode gate at VDD, M3 left saturation at slow_hot.
     - serious
     - VCAS sits 0.12 V below VDD. It was first set 0.25 V below, which put M1 out of saturation at both slow corners (see doc/failures.rst). I5 is drawn through a second M1 replica, mirrored into a sink under the M5 replica, so I5 tracks I1.
     - ``op`` bench rows ``headroom_*`` at every corner: every margin at least 71 mV (M1 at slow_cold, M3 at fast_hot). Mismatch rows at tt. ``make crossings``, recorded in runs/crossings.txt: M3 is 58 mV below saturation with fast transistors and wcs passives at 85 C and 1.14 V. This crossing is listed in signoff/pending.
   * - 4
     - The output pole was put above 2.5 GHz at slow_hot, but 500 ohm at 1.35 times typical with 110 fF puts it at 2.15 GHz.
     - moderate
     - 430 ohm loads.
     - ``ac`` bench row ``gain`` at every corner: the gain at 2.7 GHz is at least 18.3 dB and lies within 2.5 dB of the gain at 0.7 GHz.
   * - 5
     - The gain equation 2 gm1 A undercounted the pair when A is below 1.
     - moderate
     - G = gm1 (1 + A) + gm5 A5 is the form the model must use.
     - The model is not built yet. Its rows ``iip3`` and ``nf_model`` are in signoff/pending.
   * - 6
     - A 50 ohm port reference at OUTP divides VDD with the load, so S11, K and delta would be measured at a collapsed bias.
     - moderate
     - Every port and the balun reach the pins through 1 uF blocking caps.
     - ``sparam`` bench row ``sparam_bias``: the output dc level with the four ports attached differs from that of a second copy in the gain bench's fixture by less than 1e-7 mV at every corner (limit 1 mV).
   * - 7
     - A model built from per-block Taylor coefficients cannot show the load branch cutting off, and a two-tone run above -28 dBm per tone reads that knee instead of IIP3.
     - moderate
     - The model is to compose the large-signal dc transfers of the blocks out to twice IL and report the compression point beside IIP3. ``make twotone`` is to run at -35 dBm per tone.
     - Not built yet. The model and ``make twotone`` are listed in signoff/pending.

Cascode bias and load drop
--------------------------

The first cut held VCAS 0.12 V below VDD, so the node XP under the cascode followed both VDD and Vgs3, and the stack from VDD through RL, M3, M1 and the choke ran out of room at one corner crossing. The revised bias takes VCAS from a diode-connected NMOS (xmcb, 1 um / 0.13 um) that carries 100 uA from the PMOS mirror of the reference, about five times the current density of M3, with its source on 1.7 kohm of rppd and an NMOS enable switch to VSS. VCAS is therefore Vgs(xmcb) plus about 170 mV, and XP = VCAS - Vgs3 sits between 0.29 and 0.39 V at every corner instead of between 0.29 and 0.55 V. Because xmcb and M3 are of one device type, the threshold of both moves together, and XP keeps M1 about 60 to 140 mV above Vdsat.

M3 still needs Vout - XP >= Vdsat3 + 50 mV, with Vout = VDD - IL RL. The rsil loads are 1.35 times their typical value at 85 C with wcs passives, so the load drop IL RL at the typical corner must come down from 0.39 V to about 0.35 V. This is to be done with a larger bleeder share of I1 or a lower RL, whichever a recorded sweep shows to cost the least noise figure.

With EN low, VCAS is pulled to VDD as before, and the switch under the diode opens so that the diode stack draws no current.
