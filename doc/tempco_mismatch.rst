Frozen code over mismatch samples
=================================

The trim search runs at 27 C on each mismatch sample, and the falling threshold at the
code it found is then measured at rest at each temperature, on the schematic netlists.
This sweep is too long for CI and is run by ``make tempco-mismatch``.

Run: commit 9237789, schematic netlists, 25 December 2026, 32 runs, 39 CPU minutes.

0 of 32 thresholds lie outside 1.520 to 1.600 V, and 0 runs gave no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Code found at 27 C
     - Falling threshold at 27 C (V)
     - Temperature (C)
     - Falling threshold (V)
     - Within 1.520 to 1.600 V
   * - ss_cold
     - 1
     - 5
     - 1.5590
     - -40
     - 1.5563
     - yes
   * - ss_cold
     - 1
     - 5
     - 1.5590
     - 125
     - 1.5649
     - yes
   * - ss_cold
     - 2
     - 13
     - 1.5581
     - -40
     - 1.5499
     - yes
   * - ss_cold
     - 2
     - 13
     - 1.5581
     - 125
     - 1.5688
     - yes
   * - ss_cold
     - 3
     - 11
     - 1.5562
     - -40
     - 1.5506
     - yes
   * - ss_cold
     - 3
     - 11
     - 1.5562
     - 125
     - 1.5654
     - yes
   * - ss_cold
     - 4
     - 13
     - 1.5566
     - -40
     - 1.5458
     - yes
   * - ss_cold
     - 4
     - 13
     - 1.5566
     - 125
     - 1.5689
     - yes
   * - ss_cold
     - 5
     - 14
     - 1.5581
     - -40
     - 1.5506
     - yes
   * - ss_cold
     - 5
     - 14
     - 1.5581
     - 125
     - 1.5688
     - yes
   * - ss_cold
     - 6
     - 15
     - 1.5573
     - -40
     - 1.5498
     - yes
   * - ss_cold
     - 6
     - 15
     - 1.5573
     - 125
     - 1.5700
     - yes
   * - ss_cold
     - 7
     - 11
     - 1.5598
     - -40
     - 1.5517
     - yes
   * - ss_cold
     - 7
     - 11
     - 1.5598
     - 125
     - 1.5717
     - yes
   * - ss_cold
     - 8
     - 18
     - 1.5599
     - -40
     - 1.5505
     - yes
   * - ss_cold
     - 8
     - 18
     - 1.5599
     - 125
     - 1.5735
     - yes
   * - tt
     - 1
     - 7
     - 1.5558
     - -40
     - 1.5553
     - yes
   * - tt
     - 1
     - 7
     - 1.5558
     - 125
     - 1.5578
     - yes
   * - tt
     - 2
     - 16
     - 1.5587
     - -40
     - 1.5528
     - yes
   * - tt
     - 2
     - 16
     - 1.5587
     - 125
     - 1.5654
     - yes
   * - tt
     - 3
     - 14
     - 1.5574
     - -40
     - 1.5542
     - yes
   * - tt
     - 3
     - 14
     - 1.5574
     - 125
     - 1.5624
     - yes
   * - tt
     - 4
     - 16
     - 1.5570
     - -40
     - 1.5485
     - yes
   * - tt
     - 4
     - 16
     - 1.5570
     - 125
     - 1.5655
     - yes
   * - tt
     - 5
     - 17
     - 1.5588
     - -40
     - 1.5540
     - yes
   * - tt
     - 5
     - 17
     - 1.5588
     - 125
     - 1.5655
     - yes
   * - tt
     - 6
     - 18
     - 1.5578
     - -40
     - 1.5530
     - yes
   * - tt
     - 6
     - 18
     - 1.5578
     - 125
     - 1.5664
     - yes
   * - tt
     - 7
     - 13
     - 1.5561
     - -40
     - 1.5503
     - yes
   * - tt
     - 7
     - 13
     - 1.5561
     - 125
     - 1.5639
     - yes
   * - tt
     - 8
     - 21
     - 1.5598
     - -40
     - 1.5529
     - yes
   * - tt
     - 8
     - 21
     - 1.5598
     - 125
     - 1.5694
     - yes
