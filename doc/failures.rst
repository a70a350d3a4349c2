Design failures
===============

Each entry gives what failed, why, and what was changed. The figures of each failure come from `signoff sim` runs of the named benches on the schematic netlists as they stood before the fix. The figures after the fix come from `signoff run signoff/lna.toml` or `make crossings` on the design of that time, schematic before the core was drawn and extracted after, as each entry says.

First-cut noise figure too high
-------------------------------

The first cut (bleeder 40 um / 0.5 um at 0.63 mA, I1 1.22 mA, 22 nH chokes) gave an NF of 3.7 dB at tt and 4.2 dB at slow_hot. The per-device noise at 1.8 GHz showed the bleeder drain noise at about half of F - 1, twice the plan's budget, because the kit's PMOS channel noise is 1.85 times that of the NMOS (gamma_p = 1.59). The bleeder was cut to 24 um at 0.52 mA, I1 was raised to 1.46 mA, and the chokes were raised to 27 nH, which lowered the NF at 0.9 GHz. The worst NF was then 3.64 dB at fast_hot on the schematic. Later entries moved the bleeder again.

Degenerated bleeder starved its own bias
----------------------------------------

A 500 ohm source resistor on each bleeder cut its noise, but it pushed VBP down to 0.09 V. The second M1 replica, whose drain sat on VBP, went into triode and I5 fell to 0.41 mA instead of 0.7 mA. The replica now drains into a PMOS diode at the same Vds as the first replica, its current is mirrored into a weak-inversion sink under the M5 replica, and the bleeders have no degeneration, because the headroom that it needs is not there at 1.14 V.

M1 out of saturation at the slow corners
----------------------------------------

With VCAS 0.25 V below VDD, M1 was 19 mV (slow_hot) and 26 mV (slow_cold) below saturation. VCAS was moved to 0.12 V below VDD with a 50 um cascode, which gave M1 at least 71 mV on the schematic, until the headroom crossing below called for the diode stack.

I1 below its mirror ratio
-------------------------

The M1 replica is diode-connected at a Vds near 0.64 V, while M1 works near 0.3 V, so the first cut gave I1 = 1.22 mA where 1.4 mA was intended. The mirror ratio into the replica was raised from 1.4 to 1.6.

Fixture resistors not at 290 K
------------------------------

The source resistor and the pad were written with ``temp=16.85``. ngspice 45 takes a resistor's instance temperature as degrees above 27 C in .noise, so they were noisy at 317 K and every NF read about 0.2 dB high. They are now written with ``temp=-10.15``, and the ``devices`` bench row ``pad_noise_temp`` shows 290.0 K at every corner.

Uncharged blocking caps in the enable transient
-----------------------------------------------

In the first tran run the 1 uF blocking caps held the pins at 0 V after EN rose, because they charge through the chokes in about 20 us. The missing choke drop raised Vgs1, so I1 ran 40% high, the outputs sat at 0.43 V and the supply power read 6 mW. The deck now starts the caps at the choke drop of the typical I1 (``.ic``), and the outputs settle to the operating point within the 200 ns before the measurement window.

Cross-coupling slip missed by the gain row
------------------------------------------

The planted slip that ties one cross-coupling cap to its own side's input lowers the least gain only to 13.5 dB (fast_cold), above the 12 dB limit, so the gain row does not catch it. The design keeps its gain margin. The same slip raises the NF to 5.4 dB at slow_hot, so it is planted a second time against the noise row, which catches it. The gain entry stays as a listed miss.


Cascode out of saturation at a corner crossing
----------------------------------------------

With fast transistors, wcs passives, 85 C and 1.14 V, the loads are 35% above typical while I1 is 1.56 mA, the outputs sat at 0.56 V and M3 was 58 mV below saturation (``make crossings`` on the first cut). Lowering VCAS moved the shortfall to M1 at slow_hot, and smaller loads cost NF at fast_hot, so neither trim fixed it alone. VCAS now comes from a diode of M3's type on a small rppd, so that XP no longer follows VDD and Vgs3, and the load drop at tt is 0.32 V instead of 0.40 V. The crossing is a corner of signoff/lna.toml.

Tone window on a moving bias
----------------------------

The tran bench fitted the tone from 200 ns, but the supply current was still rising there (3.15 mA against 3.30 mA at the operating point), because the 20 kohm gate feeds charge the 1.5 pF and 1 pF coupling caps with time constants near 30 ns and the bias takes 50 ns to start. The blocking caps were also preset to the choke drop of the typical I1 at every corner, which left the pins a few mV off at the other corners for the 20 us that 1 uF takes to settle. The window now opens where the supply current has settled within 1% of the enabled operating point.

Simulator stop with preset blocking caps
----------------------------------------

With the diode stack in the bias, the tran run stopped with "timestep too small" at slow_cold and at the headroom crossing within the first nanoseconds. The .ic that preset the pins to the choke drop while EN was still low forced a choke current that the disabled core could not carry, and the step went through the ideal balun. The tran bench now uses 100 pF blocking caps without .ic, which charge within the turn-on.

Cascode feed in triode
----------------------

The first version of the diode stack was fed from a 20 um PMOS mirror output that ran in triode at tt and at six of eight corners and crossings, so the feed current fell to 72 uA and XP followed VDD. The mirror is now four times wider. At 1.14 V with slow devices the feed is still in triode, because VCAS must sit within 0.15 V of VDD there, and its effect is held by the M1 and M3 headroom rows.

Noise margin lost to the load drop
----------------------------------

Cutting the loads from 430 to 365 ohm for the headroom crossing raised the load's part of F - 1 and put the worst NF at 3.88 dB (fast_hot_low, ``signoff sim`` of the noise bench on the schematic with 72 um input devices). Widening the input pair to 108 um at the same current raised gm1 and lowered its Vdsat, which brought the worst NF to 3.79 dB (fast_hot). ``make sweep`` then showed that a smaller bleeder share gains more, because the bleeder's own noise falls faster than the load's rises, and the bleeder now carries a quarter of I1 with 310 ohm loads.

RF wiring of the first drawn core
---------------------------------

The first layout placed the cross-coupling caps at the far ends of the core, so inp, inn and the pair gates ran across most of its 390 um on 1.5 um metal4 tracks, next to vbn and vss. Extraction gave 88 to 96 fF on the inputs, 58 to 61 fF on the pair gates and 77 to 79 fF on xp and xn, and the worst NF rose from 3.58 dB on the schematic to 3.90 dB at fast_hot and 2.7 GHz (``signoff run signoff/lna.toml``), 0.1 dB from the limit. The caps now sit beside the pair's ring over the gate feeds, the pair tracks are grouped by phase and are 1 um wide, and vbn and vss leave the pair channel at its ends. The inputs carry 67 to 73 fF, the gates 42 to 44 fF and xp and xn 63 to 73 fF, and the worst NF is 3.78 dB (``signoff sim signoff/lna.toml noise``, extracted).

Planted slip lost on the drawn core
-----------------------------------

The cross-coupling slip patched only the schematic of the input pair. Once the core was drawn, the benches simulate the extracted layout, so the patch changed nothing that was simulated and the fault check failed. The patch now changes the schematic and the layout script alike, which is the slip a designer makes in the design itself, and LVS still matches. Since the layout script reads its devices from circuits/, the patch changes the schematic only and the drawn core follows it.

Device probes on the extracted core
-----------------------------------

The op bench read Vds and Vdsat by device name (@n.xdut.xcore.xpair.xm1...), which the extracted netlist renumbers, and its probes of inner nets inside the lna top subcircuit were not mapped to the labelled nets of the extracted core. The bench now places the core and its chokes at its own top level, copies the terminal voltages of each probed device from the labelled nets onto a copy of that device, and reads the copy. tests/test_op_probes.py checks that every copy has its device's size and follows its device's nets.

Tran run too slow on the extracted core
---------------------------------------

The extracted core splits every finger into its own device (346 of them), and the 700 ns tran run at 2 ps steps had not finished after the bench's 20 minutes. The run is now 600 ns at 4 ps steps, which changes the tone gain by 0.001 dB on the schematic, and the bias mirrors are drawn with 10 um fingers, which leaves about 230 devices. The extracted run at tt takes about 7 minutes.

Fault build lost to a shared temporary file
-------------------------------------------

The two circuit faults build their layouts at the same time. The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder (``ntap1_code_pre.py`` and the like) and deletes them after loading, so one run removed a file that the other was loading, the library was not registered, and ``make layout`` failed in one of the two fault builds on a CI run. Four copies running ``make layout`` together failed once in twelve runs. Every KLayout run in the Makefile now gets its own temporary folder under build/tmp, and the same test passed 24 runs in 24.

Model blocks on their schematics read high against the drawn core
-----------------------------------------------------------------

The first model ran each block on its own schematic, with the wiring capacitance of the extracted core added at its nets and the devices set to ``pre_layout=0``, as the extracted devices are, so that the wiring was not counted twice. At tt its gain read 0.29 dB high at 0.3 GHz and 0.50 dB high at 2.7 GHz, and its NF up to 0.23 dB low, against the whole extracted LNA (``signoff sim signoff/lna.toml model --corner tt``). The cross-coupling ratio A carries most of it, because Cgs of a 48-finger schematic device at ``pre_layout=0`` is not that of 48 extracted one-finger devices. The blocks are now cut out of the extracted netlist itself by their labelled nets, every finger kept, and the model agrees within 0.02 dB in NF and gain at tt.

Noise and ac sweeps on different frequencies
--------------------------------------------

ngspice steps a decade sweep differently in .noise and in .ac (306.988 against 306.999 MHz for the second point of ``dec 100 300meg 5g``), so the model refused to combine the blocks' admittances with their noise. Every model run now uses the same linear sweep, 0.3 to 5 GHz in 50 MHz steps, which both analyses step alike.

Large-signal transfer with the drains held
------------------------------------------

The first composed transfer took the pair's and bleeder's currents with their drains held at the operating XP, and drove the cascode with an ideal current. Past about three times IL on the conducting side, that current pulled the cascode's output below ground, so the compression point came from a circuit that cannot exist. The pair's and bleeder's currents are now swept against their drain voltage as well, and at each input offset the model solves the current at which the cascode's source voltage and the front's current agree, with the cut-off side held at zero current.

Model IIP3 from a coupling magnitude
------------------------------------

The first dc transfers moved each gate by the magnitude of its coupling, so the composed transfer always had the gate move against its input. With both cross-coupling caps joined to their own inputs, the transistors gave 3.5 dB of gain while the model gave an IIP3 of +12.2 dBm and passed its rows (design review, section "System model", M1). The transfers now take the signed real part of the coupling, and the row model_transfer compares the composed first-order gain with the small-signal one.

Two-tone transient with 1 uF blocking caps
------------------------------------------

With the fixture's 1 uF blocking caps, the extracted two-tone run stopped at 0.9, 1.8 and 2.7 GHz with "timestep too small" at the balun, between 95 and 302 ns. With 100 pF it runs, but the caps are 318 ohm at the 5 MHz spacing, so the pins' common mode is not held and the IIP3 reads 3.7 dBm at 1.8 GHz against 4.8 dBm with 1 nF and 6.9 dBm with 10 nF (extracted, tt). The twotone bench uses 10 nF, a tenth of the choke's 34 ohm at the spacing, and settles for 300 ns before its window.

Bias follower offset from its own drain voltages
------------------------------------------------

The first bias amplifier was one stage in unity feedback, with the two nmos pairs on one pmos mirror. At slow_cold VBN sat 15 mV below the replica's gate and at fast_cold 10 mV above it, so I1 ran 17% under and 11% over its ratio to the replica (schematic, op bench). The output device of each pair had its drain at VBN and its partner at the mirror's diode, and their drain voltages differed by up to 0.18 V. A longer mirror did not help. A second stage whose pmos runs at the mirror's current density now holds the first stage's output at the diode's level, and the offset is under 2 mV at every corner.

I1 fell with the coil's resistance
----------------------------------

With the pins' level added one to one, I1 at 33.93 ohm was 10 to 14% below its value at 0.5 ohm, because M1's source then sits 50 mV above its body and its threshold rises. The pair that adds the pins' level has 4/3 of the other pair's tail, and I1 now moves by at most 1.1% over the coil range (``op`` bench row ``i1_coil``, extracted).

Loop opened at the wrong place
------------------------------

Opened at the gate of the amplifier's feedback input, the bias loop read 8 dB of gain and 31 degrees of phase margin (schematic, loop bench). The path from VBN through M1, the pins and the sense resistors to the other pair stayed closed, and it is positive feedback with a gain near 0.5 at 34 ohm of coil, so the opened circuit was itself unstable and its Bode plot meant nothing. The loop is now opened at a 1 kohm resistor between the output stage and VBN, which both paths pass.

Bias amplifier near oscillation
-------------------------------

With 0.6 pF of Miller compensation and 2 kohm in series, the phase margin was 30 to 37 degrees at every corner. 1 pF with 7.9 kohm gives 49 to 63 degrees on the extracted core (``loop`` bench rows ``loop_phase_margin`` and ``loop_gain_margin``).

Slow turn-on with the coil at 34 ohm
------------------------------------

The first bias took 524 ns from EN to a supply within 1% at tt with 33.93 ohm, against 500 ns. The pmos mirror gates loaded the 50 uA reference with about 4.5 pF, the followers' 128 um2 gates loaded the sense node, the sense filter was 40 ns, and the positive path through M1 stretches any delay in it by about 1 / (1 - 0.5). The pmos mirrors are now 0.5 um long, the followers 16 um / 2 um and the sense cap 0.5 pF, and the worst turn-on is 437 ns (slow_cold, 33.93 ohm, ``enable`` bench, extracted).

Sink under VBP starved at the slow corners
------------------------------------------

The sink under the M5 replica first mirrored the reference diode at 100 uA in 8 um / 1 um, and its Vdsat near 0.2 V left it 22 to 66 mV below saturation at slow_cold and slow_hot, where VBP falls to 0.19 V. It now mirrors a diode at a quarter of the current density, 150 um / 1 um, and keeps at least 58 mV (``headroom_m5_replica_sink``). The same limit sets how much drop the degeneration may take (runs/sweep.txt).

Coil resistance of a row lost in the loop bench
-----------------------------------------------

The loop bench gave the same figures at 0.5 and at 33.93 ohm. It included signoff's header, which carries the row's ``choke_resistance``, ahead of circuits/lna_choke.spice, whose own ``.param`` then won. The choke file now comes first.

Transient runs past their time limit
------------------------------------

On the extracted core with its per-finger devices, the tran bench's 600 ns at 4 ps steps took 7 to 11 minutes a run on a loaded machine, and with the turn-on row at both coil ends its eighteen runs passed signoff's 20 minute limit. The turn-on is now taken from its own bench without the tone at 20 ps steps, and the tran bench runs at 10 ps, which moves the tone's gain by 0.008 dB at tt.

Op figures cut short by signoff sim
-----------------------------------

signoff sim prints thirty figures of a run, then the count of the rest. The op bench printed 35, and the reader of printed figures skipped such lines without a word. Power-down has a bench of its own now, the op bench prints 29 figures, and the reader refuses a cut line.

Gain fault no longer caught
---------------------------

The slip that joins one cross-coupling cap to its own input lowers the least gain only to 14.4 dB (fast_cold) against the 12 dB limit, because the gain is now near 19 dB at its worst. The design keeps its gain. The noise row still catches the same slip, and the gain entry is listed in signoff/pending as a miss.

Cascode copy and VCAS feed out of saturation
--------------------------------------------

The cascode copy xmcr had its drain on the replica's gate, which sits only 0.49 V up at ff and 85 C, so it ran 54 mV into triode at fast_wcs_hot_low with the replica's drain held near 0.35 V. The VCAS feed xmpcas carried 100 uA at 2.5 uA/um, whose Vdsat of about 0.21 V did not fit in the 0.16 V between VCAS and a 1.14 V supply at slow_hot. The copy's drain now sits 0.1 V above the replica's gate on xrshift, and the feed runs at 0.125 uA/um from its own reference diode, with VCAS about 30 mV lower at ss and 1.14 V. Both are inside the least margin (op bench).

Latch of the bias at fast_cold with a halved amplifier
------------------------------------------------------

A trial that halved the bias amplifier's tails and output sink for power lost 45 degrees of phase margin at fast_hot (44.6 degrees), slowed the turn-on to 524 ns at slow_cold with the coil at 33.93 ohm, and, with pair b's tail retuned to 20/16 of pair a's to hold I1 over the coil range, latched the bias at fast_cold with 33.93 ohm, I1 more than doubled (schematic). The path through M1, the coil and the sense resistors is positive feedback, and a higher gain from the pins to VBN brings it to one. The amplifier keeps its currents and its 4/3 ratio, and the power was saved in the replica, the pmos reference and the VCAS branch instead.

I1's spread with a replica of six fingers
-----------------------------------------

With the replica cut to six fingers of M1 (1/8) for power, I1 spread by sigma 3.3% over the 30 samples at fast_wcs_hot_low on the extracted core, against the 3.2% of the design before, and the replica alone gave 2.45% of it. The replica has eight fingers (1/6), and the spread is 3.05%. The 65 uA that this costs came back from the M5 replica, which went from 1/8 to 1/16 of M5.

Turn-on slowed by long pmos mirrors
-----------------------------------

Pmos mirrors of 2 um length at 1.25 uA/um, and level-shifter feeds 4 um long, put about 770 um2 of gate on pg, which EN holds at VDD while the core is off and which only the 25 uA of the reference then pulls down. The turn-on at slow_cold with the coil at 33.93 ohm grew to 529 ns against 500 ns (``enable`` bench, extracted). The mirrors are now 1 um long at 2.5 uA/um and the level-shifter feeds 2 um, about 190 um2, and the turn-on is 463 ns.

Linearity on an unstated coupling
---------------------------------

The benches coupled the pins through 1 uF (ac, noise, sparam, compression), 100 pF (tran, enable) and 10 nF (twotone), and the datasheet stated 1 uF. The second-order products at a two-tone spacing see the pins' common-mode impedance, so the transistor IIP3 depended on the coupling: at 1.8 GHz and tt it was 0.0 dBm at 10 nF and is -0.9 dBm at 100 pF (``make twotone``, extracted), and on the core of the extracted review it moved from 3.7 to 6.9 dBm between 100 pF and 10 nF. With 1 uF the supply settled 82 us after EN, past the 500 ns turn-on row. Every bench now uses one stated coupling of 100 pF a pin, behind a balun whose centre tap is at ground, and the datasheet states both.

Model IIP3 at the memoryless limit
----------------------------------

The model composed the blocks' dc transfers, so its IIP3 was that of a circuit without memory: 3.37 dBm at tt against the transistors' -0.88 dBm at 1.8 GHz, and at fast_cold its third-order fit nearly cancelled and gave a figure that depended on the polynomial's degree. The common-mode response at the spacing and at the second harmonics, where M1's second-order currents return, was missing. The model now computes IIP3 by the method of nonlinear currents with the whole LNA's small-signal responses, and agrees with the transistor two-tone runs within 0.22 dB at tt, fast_wcs_hot_low and fast_cold (runs/twotone.txt).

Tone window inside its own bound
--------------------------------

The tran bench opened its fit window where the supply current's one-period average had entered the 1% band of the enabled operating point, so the row ``tran_settled`` compared a window that was inside 1% by construction. The window now opens 500 ns after EN, the turn-on bound, and holds 176 cycles of the tone to the end of the run. The worst supply error there is 0.28% (slow_cold, ``tran`` bench, extracted).
