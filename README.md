# twincross-lna

twincross-lna is a differential wideband low-noise amplifier for the 0.7 to 2.7 GHz LTE bands, built as hard IP for the front end of a receiver in IHP SG13G2. It runs from 1.14 to 1.26 V over -40 to 85 C and uses sg13_lv devices only.

The input stage is a capacitively cross-coupled common-gate (CCC-CG) pair. Each side also carries a small PMOS current bleeder whose gate is coupled through a cap_cmim to the opposite input, after the wideband LTE LNA of Hidayov et al. ("0.7–2.7 GHz wideband CMOS low-noise amplifier for LTE application", Electronics Letters, 2013, section "Circuit design"). The bleeders take part of the pair's current away from the rsil loads and add transconductance of their own. A plain cascode separates the pair from the loads. A mirror bias generator with an enable pin sets every current from a 50 uA reference, and takes the cascode gate from a diode of the cascode's own type, so that the node under the cascode holds between 0.30 and 0.36 V at every corner. The source chokes are off-chip coils and sit outside the drawn core.

```
            VDD ----+-----------+----------- VDD
                    |           |
                   RL1         RL2            rsil loads
     OUTP ---------+|           |+---------- OUTN
                  M3 (VCAS)    M4             cascode
     VDD -- M5 --- XP           XN --- M6 -- VDD
     (gate: Cb to INN)  |     |  (gate: Cb to INP)   PMOS bleeders
                    M1          M2            CCC-CG pair
     (gate: Cc to INN)  |     |  (gate: Cc to INP)
     INP -----------+           +------------ INN
                    |           |
                   LS1         LS2            source chokes, off core
                    |           |
     VSS -----------+-----------+------------ VSS

     IREF, EN --> bias --> VBN (M1, M2 gates through 20 kohm)
                       --> VBP (M5, M6 gates through 20 kohm)
                       --> VCAS (M3, M4 gates)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | differential RF input, also the sources of M1 and M2; each has a choke to VSS |
| OUTP, OUTN | output | differential output at the rsil loads, about 0.87 V dc at 1.2 V and 27 C |
| IREF | input | 50 uA reference current into the pin |
| EN | input | static CMOS enable, active high |
| VDD, VSS | supply | 1.14 to 1.26 V |

With EN low, VBN is pulled to VSS, VBP, VCAS and the mirror gates to VDD, IREF is clamped to VSS and the cascode-gate diode is switched off at its foot, so the supply current is leakage only.

## Blocks

| Block | File | Contents |
|---|---|---|
| Input pair | circuits/lna_input_pair.spice | M1, M2 (108 um / 0.13 um, 48 fingers), 1.5 pF cross-coupling caps, 20 kohm rppd gate feeds |
| Cascode | circuits/lna_cascode.spice | M3, M4 (50 um / 0.13 um) |
| Bleeder | circuits/lna_bleeder.spice | M5, M6 (16.8 um / 0.5 um PMOS), 1 pF gate coupling caps, 20 kohm rppd gate feeds |
| Load | circuits/lna_load.spice | 310 ohm rsil resistors |
| Bias | circuits/lna_bias.spice | reference mirrors, two M1 replicas, M5 replica, cascode-gate diode on rppd, decoupling, enable switches |
| Core | circuits/lna_core.spice | the five blocks above, drawn by layout/lna_core.py |
| LNA | circuits/lna.spice | the core and the two source chokes |
| Choke | circuits/lna_choke.spice | 27 nH coil with its series resistance for Q = 10 at 2 GHz |

The choke is one parameter (`choke_inductance`, 27 nH) of the coil model. The source resistors of the two M1 replicas are twenty choke resistances (4.95 um of 2 um rppd), so that VBN carries the choke's dc drop. They are drawn, so a different choke needs their length changed in circuits/lna_bias.spice and in the layout script (`make sweep` does this for its choke variants).

The sizes come from the recorded sweep in runs/sweep.txt (`make sweep`, schematic). It varied the bleeder's share of I1 from 0.25 to 0.75, its gm/Id from 2.5 to 3.7 and its length from 0.5 to 2 um, with the load set for a 0.325 V drop at tt, and the choke from 22 to 33 nH. The point with the widest NF margin at the worst hot corner, among those with every headroom margin at 60 mV or more, has a quarter of I1 in the bleeder at gm/Id 3.7. A larger share raises the NF faster than it raises the bleeder's benefit, a lower gm/Id starves the sink under VBP, and a longer bleeder loads the opposite input through its coupling cap. runs/noise_breakdown.txt splits F - 1 by block at tt and fast_hot (`make breakdown`, schematic).

## Layout

layout/lna_core.py draws the core with IHP's PCells (`make layout`, build/gds/lna_core.gds, not committed). Each group of devices sits in rows beside a routing channel of metal4 tracks, one a net, with the caps over the channels. M1 and M2 are interleaved in ABBA order of six-finger units with a dummy unit at each end and a substrate ring. Cc1/Cc2, Cb1/Cb2, M3/M4, M5/M6 and RL1/RL2 are mirrored about the axis of symmetry. Every port and the inner nets that the op bench probes are labelled in the top cell. The RF tracks are 1 um of metal4, within the 2 mA/um that the SG13G2 process specification allows for metal2 to metal5 (section 2.15, "Maximum Current Densities") at the 1.6 mA that I1 reaches at the fast corners. The via count at each change of layer was not checked against its 0.4 mA per via. doc/lna_core_layout.png is made from the GDS by layout/plot.py (`make layout-png`).

![drawn core](doc/lna_core_layout.png)

`signoff run signoff/lna_core.toml` checks the core alone: zero errors in the kit's KLayout DRC deck, an LVS match, capacitance-only extraction, and the gain at 1.8 GHz with the off-core chokes (benches/core_gain.sp). Its planted layout slip (tests/faults/cross_cap_own_input_layout.patch) ties one cross-coupling cap to its own input, and LVS catches it.

## Results

The figures below come from `bash .ci/run` on this tree (`signoff run signoff/lna.toml`, the bench of each row named in the last column), with the drawn core extracted by Magic (capacitance only) at every corner and mismatch sample. The six corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, -40 C, wcs passives), slow_hot (ss, 1.14 V, 85 C, wcs), fast_cold (ff, 1.26 V, -40 C, bcs), fast_hot (ff, 1.26 V, 85 C, bcs) and fast_wcs_hot_low (ff, 1.14 V, 85 C, wcs passives), the crossing where the load drop is largest. The mismatch rows run eight fixed-seed samples at tt, and the cascode's headroom row thirty at the crossing.

| Row | Limit | Typical | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| Gain, least from 0.7 to 2.7 GHz | at least 12 dB | 18.4 dB | 16.3 dB (fast_cold) | extracted | ac |
| Gain at 0.7 / 1.8 / 2.7 GHz | | 19.4 / 19.0 / 18.4 dB | 16.8 / 16.6 / 16.3 dB (fast_cold) | extracted | ac |
| NF, most from 0.9 to 2.7 GHz | at most 4.0 dB | 3.24 dB | 3.78 dB (fast_hot) | extracted | noise |
| NF at 0.9 / 1.8 / 2.7 GHz | | 3.11 / 3.00 / 3.24 dB | 3.62 / 3.51 / 3.78 dB (fast_hot) | extracted | noise |
| Differential S11, most from 0.7 to 2.7 GHz | at most -8 dB | -10.9 dB | -10.3 dB (fast_cold) | extracted | sparam |
| Rollett K, least from 10 MHz to 10 GHz | above 1 | 65 | 30 (fast_wcs_hot_low) | extracted | sparam |
| \|delta\|, most from 10 MHz to 10 GHz | below 1 | 0.46 | 0.49 (slow_hot) | extracted | sparam |
| Supply power, typical corner | at most 10 mW | 4.07 mW | | extracted | tran |
| 1.8 GHz tone gain after EN rises | at least 12 dB | 19.0 dB | 16.6 dB (fast_cold) | extracted | tran |
| Turn-on, EN to supply within 1% | at most 500 ns | 202 ns | 246 ns (slow_hot) | extracted | tran |
| Gain, 8 mismatch samples at tt | at least 12 dB | | 18.2 dB | extracted | ac |
| NF, 8 mismatch samples at tt | at most 4.0 dB | | 3.30 dB | extracted | noise |
| S11, 8 mismatch samples at tt | at most -8 dB | | -10.6 dB | extracted | sparam |
| Rollett K, 8 mismatch samples at tt | above 1 | | 61 | extracted | sparam |
| M1 and M3 Vds - Vdsat at the crossing | at least 50 mV | | 83 / 85 mV (fast_wcs_hot_low) | extracted | op |
| M3 Vds - Vdsat at the crossing, 30 mismatch samples | at least 50 mV | | 51.7 mV (fast_wcs_hot_low) | extracted | op |
| IIP3, two tones near 1.8 GHz | at least -12 dBm | 12.5 dBm | 1.5 dBm (fast_wcs_hot_low) | model | model |
| Input 1 dB compression point (reported) | | -8.8 dBm | -12.2 dBm (fast_wcs_hot_low) | model | model |
| Model NF error, 0.7 to 2.7 GHz | at most 0.5 dB | 0.018 dB | 0.026 dB (fast_wcs_hot_low) | model against extracted | model |
| Model gain error, 0.7 to 2.7 GHz | at most 0.5 dB | 0.016 dB | 0.019 dB (fast_wcs_hot_low) | model against extracted | model |
| Difference between the two sides' half circuits | at most 0.2 dB | 0.028 dB | 0.036 dB (fast_wcs_hot_low) | model | model |
| Composed dc transfer against the small-signal gain | at most 2 dB | 0.87 dB | 1.30 dB (fast_wcs_hot_low) | model | model |
| NF reduction by the bleeder gate coupling at 2.7 GHz (stretch) | at least 0.7 dB | 0.11 dB, missed | 0.08 dB (slow_hot) | extracted | bleeder |
| NF, most from 0.7 to 2.7 GHz (stretch) | at most 3.0 dB | 3.31 dB, missed | | extracted | noise |
| Core area (reported) | | 28,107 um2 | | extracted | lvs |

The supply power includes the 50 uA reference. The operating point at tt is I1 = 1.47 mA, I5 = 0.38 mA and IL = 1.09 mA per side, with XP at 0.33 V and the outputs at 0.86 V. Every Vds - Vdsat margin of the signal path and the bias replicas is at least 79 mV at every corner, the least being M1 and the sink under VBP at slow_hot (`op` bench). The tran window holds the supply current within 0.08% of the enabled operating point at every corner (row `tran_settled`).

`make crossings` runs the op, ac, noise and sparam benches on the extracted core at the crossings of fast transistors with the low supply at 85 C (wcs and bcs passives) and of slow transistors with the high supply at -40 C with bcs passives, recorded in runs/crossings.txt. Every row holds there. The worst NF is 3.80 dB (ff, 1.14 V, 85 C, bcs passives) and the least gain 15.9 dB (ss, 1.26 V, -40 C).

The turn-on bound of 500 ns is the project's own. A TDD receiver enables its LNA after the switch from transmit to receive, and LTE frame structure type 2 leaves an offset of 624 Ts, about 20 us, for that switch (3GPP TS 36.211, section 8.1, "Uplink-downlink frame timing"). 500 ns keeps the LNA to a small part of it beside the synthesizer and gain control. Turn-on is set by the 20 kohm gate feeds against the coupling caps, with time constants near 30 ns, and by 50 ns of bias start-up. The tran run is 600 ns long, so a window of at least 180 tone cycles still follows a turn-on at the bound.

The linearity of the extracted core at tt is recorded in runs/twotone.txt (`make twotone`) and runs/compression.txt (`make compression`), with powers available at the pins from 100 ohm. Two tones of -35 dBm each, 5 MHz apart, give an IIP3 of 9.3, 6.9 and 5.3 dBm at 0.9, 1.8 and 2.7 GHz, against the model's 12.5 dBm, which is the memoryless limit. A single 1.8 GHz tone is compressed by 1 dB at -8.4 dBm, against the model's -8.8 dBm, and the gain has fallen by only 0.014 dB at -20 dBm.

Open items, unmet rows and parts not yet built are listed in signoff/pending, which CI prints.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| ac | benches/ac.sp | gain_min_db, gain at 0.7, 1.8 and 2.7 GHz, output dc level |
| noise | benches/noise.sp | nf_max_db (0.9 to 2.7 GHz), nf_band_max_db (0.7 to 2.7 GHz), NF at 0.9, 1.8 and 2.7 GHz |
| sparam | benches/sparam.sp | s11_max_db, k_min, delta_max, output dc level with the ports attached |
| tran | benches/tran.sp | turnon_ns from EN at half swing to supply current within 1% of the enabled operating point, then gain_db of a -40 dBm 1.8 GHz tone, supply_mw and supply_error_pct over the settled window |
| bleeder | benches/bleeder.sp | NF at 2.7 GHz of the product core and of the same core with grounded bleeder coupling caps, both supply currents |
| op | benches/op.sp | I1, I5, IL, Vds - Vdsat margins, power-down current and levels, read from copies of the core's devices whose terminals follow the labelled nets |
| core_gain | benches/core_gain.sp | gain of the core alone with the off-core chokes (signoff/lna_core.toml) |
| devices | benches/devices.sp | 4kTR check of a lone rsil and rppd, choke Q, fixture resistor noise temperature, gamma of M1, M3 and M5 |
| noise_breakdown | benches/noise_breakdown.sp | the noise bench with the output noise of every device written out (`make breakdown`) |
| bleeder_bias | benches/bleeder_bias.sp | gm/Id, Vsg and Vsd of M5, VBP, the load resistance, and the choke and replica source resistances (`make sweep`) |
| bleeder_sizing | benches/bleeder_sizing.sp | drain current of twelve 2 um PMOS fingers against Vsg at four lengths, for sizing the bleeder (`make sweep`) |
| twotone | benches/twotone.sp | levels of the two tones and their IM3 lines at the output, iip3_dbm of the worse side and of each side, for tones 5 MHz apart at 1.8 GHz and -35 dBm each (`make twotone`) |
| compression | benches/compression.sp | output level and gain of a 1.8 GHz tone at the available input power `tone_dbm` (`make compression`) |

The benches drive the pins from a 50 ohm source through a matched 0.5 dB pad and an ideal 1:2 balun, with 1 uF blocking caps to the pins. The tran bench has 100 pF, so that they charge within the turn-on. The twotone and compression benches start from the enabled operating point. The compression bench keeps the 1 uF, and the twotone bench has 10 nF, because ngspice's transient stops at the balun with 1 uF and two tones, and 10 nF still holds the pins' common mode at the 5 MHz spacing. The source and the pad are held at 290 K, so the noise figure at the pins is the source-referred figure less 0.5 dB. Each output carries the gate of one 20 um / 0.13 um sg13_lv_nmos, IREF comes from 50 uA with 1 Mohm and 1 pF across it, and EN is driven through 1 kohm with a 100 ps edge. The measurement code in measure/ reads what ngspice writes and derives the figures (`python3 -m measure BENCH`). It refuses a missing, empty, truncated or non-numeric table.

## System model

The model predicts the gain, match, noise figure and third-order error for a receiver's budget (`python3 -m model`, the command bench `model` of signoff/lna.toml). It takes every coefficient from block runs that it makes at the corner that signoff hands it, on the netlist that signoff hands it, which is the extracted core in a sign-off run. At each corner it runs, one ngspice at a time:

1. The whole LNA as transistors, with the chokes and the fixture of the benches (model/decks/lna.sp): the operating point, the pin-to-pin gain, and the pin noise figure from .noise, de-embedded by the pad as the noise bench does.
2. The blocks, cut out of the core's netlist by their labelled nets (model/netlist.py). Every extracted finger stays a device, and each wiring capacitance goes to exactly one block: to the first that holds both of its nets, or else to ground in the first that holds one. A schematic core is flattened one level, which names its inner nets as extraction does (xpair_gp), so the same cut applies. The joins of the core's ports, the bleeder's coupling caps among them, are read from the lna top level in circuits/lna.spice, which the whole-LNA run also instantiates.
3. Each block at the whole LNA's operating point, every port held by a source at its node voltage (model/decks/blocks.sp and the three transfer decks).

| Coefficient | Block | Run | How it is taken |
|---|---|---|---|
| gm1, gm5 | input pair, bleeder | blocks, op | gm of a copy of one M1 (M5) device times the count of such devices |
| A, A5 | input pair, bleeder | blocks, ac | gate voltage over the opposite input's, with a differential drive |
| input, reverse, forward and output admittances | input pair, bleeder, output (cascode, rsil loads, mixer gates) | blocks, ac | currents in the holding sources, 0.3 to 5 GHz, with the inputs and then the drains driven differentially |
| choke admittance | lna_choke | blocks, ac | current per volt of the coil model; its noise is 4kT Re(Y) |
| noise densities | input pair, bleeder, output | blocks, noise | short-circuit current at the drains (pair, bleeder), and at the cascode's source and drain (output), every port held |
| dc transfers | input pair, bleeder | transfer_pair, transfer_bleeder | drain and source current against the input's offset (-150 to 150 mV, 1 mV steps) and the drain voltage (0 to 0.8 V, 25 mV steps); the bias net moves the gate by A (A5, at 1.8 GHz) times the opposite input, because the coupling caps are open at dc |
| dc transfer | output | transfer_cascode | source and output voltage against the current drawn from the cascode's source, 0 to 8 IL |

The small-signal model is the differential half circuit of three nodes (pin, x, output) in model/lna.py. The pin sees the 50 ohm source, the choke, the pair's input and the opposite bleeder's coupling cap, and x sees the transconductance `G = gm1 (1 + A) + gm5 A5` taken as the pair's and bleeder's measured drain currents. The noise factor is one plus the sum of each block's noise through its transfer to the output, over the source's. The pair's channel noise leaves x and enters the pin, so the pin's response cancels part of it, and the cascode's noise is split from the load's as the part that reaches its source.

The large-signal model (model/distortion.py) is memoryless. Each pin moves by v and the other by -v, as the balun holds the pins' common mode. At each v the current drawn from x is the one at which the cascode's source voltage and the pair's less the bleeder's current agree, and a branch that no positive current satisfies has cut off and sits at its zero-current output. The source's EMF follows from v and the differential current through 50 ohm per side. IIP3 comes from the first- and third-order coefficients of an odd polynomial fitted to the composed transfer within 20 mV of offset, as `sqrt(4/3 |a1/a3|)` of EMF per tone, in dBm available from 100 ohm at the pins. The input 1 dB compression point is taken from the fundamental of the composed transfer itself, so the cut-off of a load branch shows in it.

The DC transfers move each gate by the signed real part of its coupling at 1.8 GHz, so a cap joined to the wrong input shows in the large-signal transfer as it does in the small-signal one. Where the front would draw more current than the cascode carries with its source above ground, the branch is held there as clipped.

The model bench prints the figures below, and writes model_nf.dat (model and transistor NF and gain, model S11) in its run folder.

| Figure | Meaning | Row |
|---|---|---|
| iip3_dbm | IIP3, the lower of the fits of degree 7 and 9 | iip3, at least -12 dBm |
| iip3_fit_spread_db | difference between those two fits, large where the third-order coefficient nearly cancels | |
| p1db_dbm | input 1 dB compression point | |
| nf_error_db | largest \|NF(model) - NF(transistors)\| from 0.7 to 2.7 GHz | nf_model, at most 0.5 dB |
| gain_error_db | the same for the gain | model_gain, at most 0.5 dB |
| side_difference_db | largest difference in NF or gain over the band between the half circuits built from the p and from the n side's blocks | model_symmetry, at most 0.2 dB |
| transfer_gain_error_db | first-order gain of the composed dc transfer against the small-signal gain from the source at 1.8 GHz | model_transfer, at most 2 dB |
| gm1_ms, coupling, gm5_ms, bleeder_coupling, g_1g8_ms, il_ma | coefficients at 1.8 GHz | |

The half circuit stands for the amplifier only while both sides are equal, which the row model_symmetry checks. The planted fault tests/faults/cross_coupling_cap_small.patch draws one cross-coupling cap a decade small, in the schematic and the layout alike, and that row catches it.

The model is memoryless in its large-signal part, so its IIP3 is the low-frequency limit. The transistor two-tone runs of `make twotone` (runs/twotone.txt) show the IIP3 falling with frequency across the band, and the model's figure stands above the transistors' at 1.8 GHz. The design review (doc/design_review.rst, section "System model") gives the figures.

## Use

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45, the IHP SG13G2 kit under $PDK_ROOT and Python 3 with numpy, scipy, matplotlib, pytest and scikit-rf. KLayout and the kit's PCells draw the core, and signoff runs Magic and netgen for extraction and LVS. Only a run whose last line is SIGNOFF PASS is signed off. `signoff run signoff/lna.toml` and `signoff run signoff/lna_core.toml` both end SIGNOFF PASS. The stretch rows in signoff/pending, the two of the specification and the bleeder benefit at every corner, are printed as missed and gate nothing.

| Command | What it does |
|---|---|
| `make` | draws the core, runs every bench at the typical corner and prints the figure table |
| `make layout` | draws the core into build/gds/lna_core.gds |
| `make layout-png` | renders doc/lna_core_layout.png from the GDS |
| `make check` | runs the tests, then `signoff run` on every configuration in signoff/, as CI does |
| `make test` | runs the measurement tests only |
| `make crossings` | runs the op, ac, noise and sparam benches at the corner crossings and records them in runs/crossings.txt |
| `make breakdown` | splits F - 1 at the pins by block at tt and fast_hot and records it in runs/noise_breakdown.txt |
| `make plots` | runs the ac, noise, sparam and model benches at the five corners of the specification, records them in runs/plots.txt and draws the datasheet's plots into doc/ |
| `make sweep` | runs about forty bleeder and load variants, on copies of the blocks under build/sweep, and records them with the chosen point in runs/sweep.txt |
| `make twotone` | runs the two-tone bench on the extracted core at tt and records the fitted lines and the IIP3 beside the model's IIP3 and compression point in runs/twotone.txt |
| `make compression` | steps a 1.8 GHz tone from -35 to 0 dBm on the extracted core at tt and records the input 1 dB compression point beside the model's in runs/compression.txt |

`bash .ci/run` installs the packages, runs `make check`, and prints signoff/pending and its own run time.

## Documents

doc/datasheet.rst is the datasheet of the IP, with its ports, operating conditions, figures and plots.

doc/design_review.rst holds the design review findings and the run that covers each. doc/failures.rst records each design failure met so far with its cause and fix.
