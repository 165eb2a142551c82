Records on the behavioural model
================================

These records run on the real-number model (rtl/sumtrip_model.sv) in Icarus, with tables
from block runs at tt and each temperature on the schematic netlists, and are too long for
CI. ``make model-records RUN=...`` writes this page and doc/model_records.json, from which
the datasheet's plots are drawn. They are model figures, not transistor figures.

Run: make model-records on commit 51e1941, 25 December 2026, block runs at 8 temperatures in 6.9 CPU minutes.

Thresholds at every code, 27 C
------------------------------

.. list-table::
   :header-rows: 1

   * - Code
     - Falling threshold (V)
     - Rising threshold (V)
     - Hysteresis (mV)
   * - 0
     - 1.4847
     - 1.5244
     - 39.6
   * - 1
     - 1.4897
     - 1.5294
     - 39.8
   * - 2
     - 1.4946
     - 1.5345
     - 39.9
   * - 3
     - 1.4995
     - 1.5396
     - 40.0
   * - 4
     - 1.5045
     - 1.5446
     - 40.2
   * - 5
     - 1.5094
     - 1.5497
     - 40.3
   * - 6
     - 1.5143
     - 1.5548
     - 40.5
   * - 7
     - 1.5192
     - 1.5598
     - 40.6
   * - 8
     - 1.5242
     - 1.5649
     - 40.7
   * - 9
     - 1.5291
     - 1.5700
     - 40.9
   * - 10
     - 1.5340
     - 1.5750
     - 41.0
   * - 11
     - 1.5389
     - 1.5801
     - 41.1
   * - 12
     - 1.5439
     - 1.5852
     - 41.3
   * - 13
     - 1.5488
     - 1.5902
     - 41.4
   * - 14
     - 1.5537
     - 1.5953
     - 41.6
   * - 15
     - 1.5587
     - 1.6004
     - 41.7
   * - 16
     - 1.5636
     - 1.6054
     - 41.8
   * - 17
     - 1.5685
     - 1.6105
     - 42.0
   * - 18
     - 1.5734
     - 1.6155
     - 42.1
   * - 19
     - 1.5784
     - 1.6206
     - 42.2
   * - 20
     - 1.5833
     - 1.6257
     - 42.4
   * - 21
     - 1.5882
     - 1.6307
     - 42.5
   * - 22
     - 1.5931
     - 1.6358
     - 42.7
   * - 23
     - 1.5981
     - 1.6409
     - 42.8
   * - 24
     - 1.6030
     - 1.6459
     - 42.9
   * - 25
     - 1.6079
     - 1.6510
     - 43.1
   * - 26
     - 1.6128
     - 1.6561
     - 43.2
   * - 27
     - 1.6178
     - 1.6611
     - 43.4
   * - 28
     - 1.6227
     - 1.6662
     - 43.5
   * - 29
     - 1.6276
     - 1.6712
     - 43.6
   * - 30
     - 1.6325
     - 1.6763
     - 43.8
   * - 31
     - 1.6375
     - 1.6814
     - 43.9

Frozen code over temperature
----------------------------

The model's own search at 27 C and 1.560 V finds code 15, which is then held at every temperature.
0 of 8 thresholds lie outside 1.520 to 1.600 V.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Falling threshold (V)
   * - -40
     - 1.5553
   * - -15
     - 1.5561
   * - 0
     - 1.5570
   * - 27
     - 1.5587
   * - 50
     - 1.5599
   * - 85
     - 1.5614
   * - 105
     - 1.5622
   * - 125
     - 1.5640

Release over supply ramps
-------------------------

VDD ramps from 0 to 1.8 V with the trim pins at code 15. The release is timed from the
moment VDD passes the rising threshold. 0 of 9 ramps release outside 20 to 80 us.

.. list-table::
   :header-rows: 1

   * - Ramp (us)
     - Rising threshold (V)
     - Release (us)
   * - 1
     - 1.6004
     - 46.3
   * - 3
     - 1.6004
     - 45.9
   * - 10
     - 1.6004
     - 44.1
   * - 30
     - 1.6004
     - 39.3
   * - 100
     - 1.6004
     - 40.5
   * - 300
     - 1.6004
     - 41.1
   * - 1000
     - 1.6004
     - 39.8
   * - 3000
     - 1.6004
     - 40.0
   * - 10000
     - 1.6004
     - 39.9
