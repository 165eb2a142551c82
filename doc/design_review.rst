Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. Each finding below
was folded into the plan before design. Later findings from our own test cases are
listed after them, with the same columns.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Search preset by code 0. At 1.559 V on the pin with 40 mV of hysteresis and an
       untrimmed threshold 45 mV high, code 0 falls at 1.525 V and rises at 1.565 V, so
       OK never recovers and the search returns 0 where the best code is 7.
     - Breaks trim_27c, trim_code and the function rows
     - PRESET raises SET on the comparator, which forces OK high while the trial code
       settles. OK can then fall only below the trial code's falling threshold.
     - trim bench; trim searches held at 1.500 V and 1.620 V (``make trim`` with
       ``LEVEL``), whose best codes sit near the ends of the range
   * - 2
     - Comparator at 0.5 V common mode at ss, -40 C. The input PMOS needs a VSG near
       1.1 V there, so the tail starves at the trip point.
     - Breaks tempco_frozen and brownout_assert
     - The comparator works at VREF = 0.25 V from the middle of R3, against a divider
       tap at 0.25 V.
     - thresh and brownout benches at ss_cold; comparator block bench at 1.35 V
   * - 3
     - Bandgap amplifier reading the middle of R1. Its common mode is near 0.42 V at
       -40 C and it needs about 1.5 V of supply.
     - Breaks bandgap_startup, can break brownout_assert
     - The amplifier reads the bottom quarter of each R1. This departs from the
       specification's block description and is kept for the headroom stated.
     - startup bench at every corner; bgr block bench at 1.35 V, ss, -40 C
   * - 4
     - Trial wait of two cycles. One code is 0.8 mV at the comparator input, and a
       comparator that needs 1.5 us at 10 mV needs far longer there.
     - Breaks trim_code and trim_27c
     - Five cycles a bit, a 4 us decision window, 31 of 40 cycles. Every threshold in
       a figure is found at rest.
     - trim_code at every corner; the trim bench prints its longest decision time
       (``decision_us``)
   * - 5
     - Frozen-code budget that left out the trim error at 27 C: -40.5 mV against -40 mV.
     - Breaks tempco_frozen on paper
     - The budget starts from the trimmed error, with VREF bow held to 0.4 % and
       comparator offset drift to 1.0 mV at the input.
     - tempco bench at -40, 85 and 125 C
   * - 6
     - Model agreement judged by two searches, which stop a code (5 mV) apart whenever
       the best code sits near 1.560 V.
     - Breaks model_agreement
     - The model's threshold is read at the code that the transistors found.
     - Not built yet (model bench pending)
   * - 7
     - Release budget. The 1 us ramp at ss_cold starts the timer late and the MIM
       spread is 12 %, giving up to 80 us; the 1 ms ramp at ff_hot releases at 1.64 V,
       giving 22 us.
     - Takes the margin of powerup_release
     - Release budget of 25 to 65 us from the start-up time, C, IDG and switch-point
       spreads.
     - powerup bench on 1 us, 100 us and 1 ms ramps at every corner
   * - 8
     - Ready hold at 0.9 V, ss, -40 C. A grounded-gate PMOS carries under a nanoampere
       there, so the pull-down gate cannot follow a 1 us ramp.
     - Can break powerup_hold
     - The pull-down gate is coupled to VDD by a MIM capacitor, and the hold PMOS wins
       against every PMOS that can pull RESETB up.
     - powerup bench on the 1 us ramp at ss_cold
