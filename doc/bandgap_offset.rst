Bandgap offset
==============

The bandgap amplifier reads taps at t = 4/9 of each split R1 and holds them equal, so its
input offset Vos moves the PTAT current by Vos / (t dVEB). The PTAT current makes about half
of VBG, so VBG moves by Vos / (2 t dVEB), and by about 14 % more through the current the
same offset moves in R1. With the 1:24 pnp pair (dVEB = 83.3 mV at 27 C) that is 1.54 % of
VBG per millivolt of offset. A constant offset is trimmed out, but it must leave the
untrimmed threshold inside the trim span, so we hold it to a budget of 0.45 mV (1 sigma).

The figures below are at tt, 27 C and 1.8 V. The gm/ID figures, the first stage's gain and
the mirror legs' spread come from runs on the cell as committed in c494a23, whose devices
the move of the taps to 4/9 leaves alone; the measured offset, the VBG per millivolt and
the measured spread of VBG come from runs on the cell as committed in 6b1ffd7 (taps at 4/9). The matching constants are the kit's, as
measured on diode-connected pairs at 100 nA: 8.5 mV um over the root of the gate area for
pfet_01v8, 4.7 mV um for a ring NMOS pair, and 2.06 % um for res_high_po.

Amplifier input offset
----------------------

Each load and resistor term is referred to the input through the ratio of the load's gm/ID
(24.4) to the pair's (17.8), and the ring term is divided by 1 + gm R = 3.4 as well. The
second stage moves only the amplifier output, so it reaches the input divided by the first
stage's gain of 13 000 (an AC run of the cell with both inputs held, tt).

.. list-table::
   :header-rows: 1

   * - Source
     - Size a side
     - Mismatch of the pair
     - Sigma at the input (mV)
   * - input pair
     - 4 x w=50 l=2.5, 500 um2
     - 0.38 mV
     - 0.38
   * - load rings
     - 4 x w=10.715 l=2, 86 um2
     - 0.51 mV
     - 0.21
   * - load resistors
     - 0p69, l=343, 237 um2
     - 0.19 %
     - 0.08
   * - second stage against the loads
     - 16 rings against 4
     - 0.40 mV
     - below 0.001
   * - amplifier, from the constants
     -
     -
     - 0.44
   * - amplifier, measured
     -
     -
     - 0.37

The measured figure is the sigma of the tap difference at rest over 100 samples
(``scripts/bgr_mismatch.py --samples 100``, seeds 1 to 100). The offset bench forces 3 sigma
of the constants' figure, 1.32 mV.

From offset to VBG
------------------

At tt, 27 C the offset bench gives VBG = 0.51025 V and 0.48954 V for +1.32 mV and -1.32 mV
(``CORNER=tt TEMP=27 benches/bgr_offset.py``). That is 1.57 % per millivolt against the
1.54 % of the formula, so 0.44 mV of offset gives 0.69 % of VBG (10.8 mV at VDD), inside the
0.95 % that the budget allows the amplifier.

Other sources
-------------

Two more sources reach VBG with about the same weight as the amplifier, and the budget
leaves both out.

The tap of each R1 divides nine 0p69 units of l=236. Their mismatch moves each tap fraction
by 0.027 % of the way up, which at ea = 0.67 V is as good as 0.25 mV of offset for the pair
of taps, or 0.39 % of VBG.

The mirror legs (w=180 l=6) differ by 0.57 % (A against B) and 0.48 % (output against B),
measured over 30 samples on a copy of the cell with 0 V sources in the three legs (block runs
at tt, seeds 1 to 30), which is 0.37 % a leg. A leg 1 % stronger moves VBG by +0.97 %
(output), +0.36 % (A) and -1.32 % (B), from three runs with one leg 1 % wider, so the legs
give 0.62 % of VBG. At w=48 l=2 the legs differed by 1.6 % and VBG spread by 2.3 % (30
samples of an earlier version of the cell), which is why each leg now has 1080 um2.

The pnp ratio moves dVEB by about 0.06 mV (0.22 % of saturation current a device), which is
0.03 % of VBG, and we leave it out.

Measured spread
---------------

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma of VBG (%)
   * - amplifier offset, 0.44 mV
     - 0.69
   * - R1 taps
     - 0.39
   * - mirror legs
     - 0.62
   * - sum of squares, predicted
     - 1.01
   * - measured, 100 samples, seeds 1 to 100
     - 0.95
   * - measured, 30 samples, seeds 1 to 30
     - 1.03

The measured rows come from ``scripts/bgr_mismatch.py`` with ``--samples 100`` and with its
default of 30, each sample powered up from zero. The mean VBG of the 100 samples is
0.4992 V, and VALID was high in every one. At 0.95 % the bandgap gives 14.9 mV of threshold
spread at VDD (1 sigma), all sources together; the amplifier's share, 0.69 % or 10.8 mV, is
inside the 14.8 mV that the budget gives the amplifier alone. With taps at 5/11 the same
runs gave 0.90 % (100 samples) and 0.90 % (30), on commit c494a23.
