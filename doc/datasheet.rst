twincross-lna datasheet
=======================

twincross-lna is a differential wideband low-noise amplifier for the LTE bands from 0.7 to 2.7 GHz, supplied as hard IP for the front end of a receiver in IHP SG13G2. It uses sg13_lv devices only.

The input stage is a capacitively cross-coupled common-gate pair (M1, M2, 108 um / 0.13 um), whose sources are the input pins. Each side also carries a PMOS current bleeder (M5, M6, 16.8 um / 0.5 um) whose gate is coupled through a cap_cmim to the opposite input. A cascode (M3, M4) separates the pair from the 310 ohm rsil loads, and the outputs are taken at the loads. A mirror bias generator with an enable pin sets every current from a 50 uA reference and takes the cascode gate from a diode of the cascode's own device type. The source chokes are off-chip coils and are placed outside the drawn core.

.. figure:: lna_core_layout.png
   :width: 100%

   Drawn core, rendered from the GDS of ``make layout`` by ``make layout-png``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - Differential RF input, also the sources of M1 and M2. Each pin needs a choke to VSS.
   * - OUTP, OUTN
     - output
     - Differential output at the rsil loads, about 0.86 V dc at 1.20 V and 27 C.
   * - IREF
     - input
     - Reference current into the pin.
   * - EN
     - input
     - Static CMOS enable, active high.
   * - VDD, VSS
     - supply
     - Supply and ground.

Operating conditions
--------------------

The figures of this datasheet hold under the conditions below, which are those of the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Condition
     - Value
     - Note
   * - Supply (VDD)
     - 1.14 to 1.26 V
     - 1.20 V typical
   * - Temperature
     - -40 to 85 C
     - 27 C typical
   * - Reference current (IREF)
     - 50 uA into the pin
     - The testbenches drive it from an ideal source with 1 Mohm and 1 pF in parallel.
   * - Enable (EN)
     - VDD to enable, VSS to power down
     - Driven through 1 kohm with a 100 ps edge in the testbenches.
   * - Source
     - 50 ohm through a 1:2 balun, 100 ohm differential
     - Each pin is ac-coupled through 1 uF. The testbenches place a matched 0.5 dB pad at 290 K ahead of the balun and take its loss off the noise figure.
   * - Load
     - gate of one 20 um / 0.13 um sg13_lv_nmos on each output
     - The gate of a passive mixer switch, with its source and drain at VSS.
   * - Source chokes
     - 27 nH, Q = 10 at 2 GHz
     - One from each input pin to VSS, off core.

The corners below are those at which the figures are taken. The first five are the specification's, and fast_wcs_hot_low is the crossing where the load drop is largest, which the sign-off configuration adds.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 18 28

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 1.26 V
     - 85 C
     - bcs
   * - fast_wcs_hot_low
     - ff
     - 1.14 V
     - 85 C
     - wcs

Operating point
---------------

At tt the input pair carries I1 = 1.47 mA per side, the bleeder I5 = 0.38 mA and the load IL = 1.09 mA. The node under the cascode sits at 0.33 V and the outputs at 0.86 V. The supply power is 4.07 mW including the reference current. Every Vds - Vdsat margin of the signal path and of the bias replicas is at least 79 mV at every corner (``op`` testbench, extracted core).

With EN low, VBN is pulled to VSS, VBP, VCAS and the mirror gates to VDD, IREF is clamped to VSS and the cascode-gate diode is switched off at its foot, so the supply current is leakage only. After EN rises, the supply current settles within 1% of its enabled value in the turn-on time given below, which is set by the 20 kohm gate feeds against the coupling caps and by the bias start-up.

Performance
-----------

Gain is the differential voltage gain from the pins to the outputs. The noise figure is taken at the pins, with the pad's loss taken off. S11 is the differential-mode Sdd11 in a 100 ohm reference, and K and abs(delta) are those of the differential-mode two-port. IIP3 and P1dB are referred to the available power of the source, for two tones 5 MHz apart near 1.8 GHz and for a single 1.8 GHz tone respectively. The model takes both from the composed large-signal dc transfers of the pair, the bleeder and the cascode, so they leave out the frequency dependence of the distortion.

The typical value is that at tt, and the worst is taken over the corners of the run, with the corner in parentheses. The last column names the run and, after the comma, its testbench.

.. list-table::
   :header-rows: 1
   :widths: 16 56 28

   * - Run
     - Command
     - Corners
   * - signoff run
     - ``signoff run signoff/lna.toml``
     - all six
   * - make plots
     - ``signoff sim signoff/lna.toml ac noise sparam model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0``, recorded in runs/plots.txt
     - the five of the specification
   * - make twotone
     - two tones 5 MHz apart at -35 dBm each, centred at 0.9, 1.8 and 2.7 GHz, recorded in runs/twotone.txt
     - tt
   * - make compression
     - a 1.8 GHz tone from -35 to 0 dBm, recorded in runs/compression.txt
     - tt

.. list-table::
   :header-rows: 1
   :widths: 26 13 15 18 10 18

   * - Figure
     - Limit
     - Typical
     - Worst
     - Source
     - Run
   * - Gain, least from 0.7 to 2.7 GHz
     - at least 12 dB
     - 18.4 dB
     - 16.3 dB (fast_cold)
     - extracted
     - signoff run, ac
   * - Gain at 0.7 / 1.8 / 2.7 GHz
     -
     - 19.4 / 19.0 / 18.4 dB
     - 16.8 / 16.6 / 16.3 dB (fast_cold)
     - extracted
     - signoff run, ac
   * - Noise figure, most from 0.9 to 2.7 GHz
     - at most 4.0 dB
     - 3.24 dB
     - 3.78 dB (fast_hot)
     - extracted
     - signoff run, noise
   * - Noise figure at 0.9 / 1.8 / 2.7 GHz
     -
     - 3.11 / 3.00 / 3.24 dB
     - 3.62 / 3.51 / 3.78 dB (fast_hot)
     - extracted
     - signoff run, noise
   * - S11, most from 0.7 to 2.7 GHz
     - at most -8 dB
     - -10.9 dB
     - -10.3 dB (fast_cold)
     - extracted
     - signoff run, sparam
   * - Rollett K, least from 10 MHz to 10 GHz
     - above 1
     - 65
     - 30 (fast_wcs_hot_low)
     - extracted
     - signoff run, sparam
   * - abs(delta), most from 10 MHz to 10 GHz
     - below 1
     - 0.46
     - 0.49 (slow_hot)
     - extracted
     - signoff run, sparam
   * - Supply power
     - at most 10 mW at tt
     - 4.07 mW
     -
     - extracted
     - signoff run, tran
   * - Gain of a 1.8 GHz tone after EN rises
     - at least 12 dB
     - 19.0 dB
     - 16.6 dB (fast_cold)
     - extracted
     - signoff run, tran
   * - Turn-on, EN at half swing to supply current within 1%
     - at most 500 ns
     - 202 ns
     - 246 ns (slow_hot)
     - extracted
     - signoff run, tran
   * - IIP3
     - at least -12 dBm
     - 12.5 dBm
     - 4.1 dBm (slow_hot)
     - model
     - make plots, model
   * - IIP3, transistors, at 0.9 / 1.8 / 2.7 GHz
     -
     - 9.3 / 6.9 / 5.3 dBm
     -
     - extracted
     - make twotone, twotone
   * - Input P1dB
     -
     - -8.8 dBm
     - -11.6 dBm (slow_hot)
     - model
     - make plots, model
   * - Input P1dB, transistors
     -
     - -8.4 dBm
     -
     - extracted
     - make compression, compression
   * - Model against transistor noise figure, largest difference from 0.7 to 2.7 GHz
     - at most 0.5 dB
     - 0.018 dB
     - 0.025 dB (slow_hot)
     - model
     - make plots, model
   * - Model against transistor gain, largest difference from 0.7 to 2.7 GHz
     - at most 0.5 dB
     - 0.016 dB
     - 0.019 dB (slow_hot)
     - model
     - make plots, model
   * - Difference between the half circuits of the two sides
     - at most 0.2 dB
     - 0.028 dB
     - 0.036 dB (slow_hot)
     - model
     - make plots, model
   * - Core area
     -
     - 28,107 um2
     -
     - extracted
     - signoff run, lvs

Eight mismatch samples with fixed seeds are run at tt, and every sample must meet the limit. The table gives the worst sample.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 10 10

   * - Figure
     - Limit
     - Worst sample
     - Source
     - Run
   * - Gain, least from 0.7 to 2.7 GHz
     - at least 12 dB
     - 18.2 dB
     - extracted
     - signoff run, ac
   * - Noise figure, most from 0.9 to 2.7 GHz
     - at most 4.0 dB
     - 3.30 dB
     - extracted
     - signoff run, noise
   * - S11, most from 0.7 to 2.7 GHz
     - at most -8 dB
     - -10.6 dB
     - extracted
     - signoff run, sparam
   * - Rollett K, least from 10 MHz to 10 GHz
     - above 1
     - 61
     - extracted
     - signoff run, sparam

The two stretch goals of the specification are not met. They gate nothing and are printed by every sign-off run. The bleeder sweep of ``make sweep`` (runs/sweep.txt, schematic) is the analysis behind both. With every headroom margin at 60 mV or more, its largest bleeder benefit is 0.25 dB, with 0.55 of I1 in the bleeder and the hot NF at 3.89 dB, and its least NF from 0.7 GHz is 3.17 dB, with a 33 nH choke. A larger choke lowers the NF at 0.7 GHz but its series resistance takes M1's margin, which reaches its 50 mV floor near 3.1 dB.

.. list-table::
   :header-rows: 1
   :widths: 36 16 14 16 9 9

   * - Goal
     - Limit
     - Typical
     - Worst
     - Source
     - Run
   * - Noise figure at 2.7 GHz below that of the same core with its bleeder gates ac-grounded
     - at least 0.7 dB at tt
     - 0.11 dB
     - 0.08 dB (slow_hot)
     - extracted
     - signoff run, bleeder
   * - Noise figure, most from 0.7 to 2.7 GHz
     - at most 3.0 dB at tt
     - 3.31 dB
     -
     - extracted
     - signoff run, noise

Frequency response
------------------

The curves below are drawn by doc/plots.py from the tables that the testbenches of ``make plots`` write, through the same functions that derive the figures above, so the extreme of each curve over the range of its limit is the figure of that row at that corner. The shaded span is the band from 0.7 to 2.7 GHz and the dashed line is the limit over the range in which it applies.

.. figure:: gain.png

   Differential gain at the five corners of the specification, extracted core (``make plots``, ac testbench).

.. figure:: noise_figure.png

   Noise figure at the pins, extracted core (``make plots``, noise testbench). The limit applies from 0.9 GHz.

.. figure:: s11.png

   Differential-mode Sdd11, extracted core (``make plots``, sparam testbench).

System model
------------

The system model cuts the pair, the bleeder and the output stage from the extracted core and simulates each at the core's operating point. It predicts gain, noise figure and S11 from their small-signal coefficients, and IIP3 and P1dB from their large-signal dc transfers. Its noise figure is held to the transistor noise run of the same core at every corner.

.. figure:: model_nf.png

   Noise figure of the model (solid) and of the transistor run (dashed) at tt and at slow_hot, the corner of the largest difference, and the difference at the five corners against the 0.5 dB limit (``make plots``, model testbench, model against extracted core).

The model's IIP3 is that of a memoryless circuit, the limit that the transistors approach at low frequency. At 1.8 GHz the transistors' IIP3 is 5.6 dB lower than the model's, and it falls further towards 2.7 GHz (runs/twotone.txt). At fast_cold the model's third-order coefficient nearly cancels, so its IIP3 of 31 dBm depends on the fit and is no guide there. The input compression point of the model lies within 0.4 dB of the transistors' at tt (runs/compression.txt).

.. figure:: twotone.png

   Differential output lines of two -35 dBm tones at 1797.5 and 1802.5 MHz, extracted core at tt (``make twotone``, twotone testbench).
