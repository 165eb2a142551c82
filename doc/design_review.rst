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
     - trim bench; trim searches held at 1.500 V and 1.620 V (``make trim LEVEL=1.500``
       and ``LEVEL=1.620`` at tt). They found codes 8 and 31, equal to the exhaustive best
       (code 8 falls at 1.4978 V, code 31 at 1.6115 V), in 30 cycles each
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
       (``decision_us``), 3.38 us at tt in the sign-off of .ci/run on commit f29d575, and
       2.96 us with VDD held at 1.500 V (``make trim LEVEL=1.500``)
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

Later findings
--------------

Cases 9 to 13 came from a second reading of the plan and the specification, and each was
then run on the first circuits. Case 14 was met while building the benches. Each is resolved
below or listed as open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Steady brown-out. With VDD held between 0.9 and 1.5 V, below the level at which the
       comparator can decide, RDY could let go of RESETB while OK is meaningless.
     - Can release RESETB in a brown-out
     - None needed at tt: the ready detector's reference and the comparator's tail copy
       keep RESETB low on every step.
     - benches/stairs.sp, 200 us a step, 25 mV steps from 0.9 to 1.5 V and back
       (``make cases``), row brownout_stairs of our own configuration: RESETB at most
       0.0008 % of VDD over the three corners in the sign-off on commit f29d575
   * - 10
     - Supply dropout. After VDD drops to 0 V for 1 us and returns, RESETB, the deglitch
       capacitor and the pull-down gate still hold their charge.
     - Breaks powerup_hold after a short dropout
     - A stored supply (KEEP) in each of sumtrip_dgl and sumtrip_rdy. As VDD collapses,
       it turns on rings that empty RESETB and the deglitch capacitor, and lifts the
       pull-down gate and ITC back from below ground, so the return ramp starts as a cold
       start does.
     - benches/dropout.sp with 1, 10, 100 and 1000 us dropouts, rows dropout_hold and
       dropout_release of our own configuration. Block runs with ``scripts/block.py`` at
       tt, ss and ff: RESETB at most 0.006 % of VDD (59.5 % at tt and 65.7 % at ss before
       the fix, 1 us dropout), release 39.1 to 51.7 us. The sign-off on commit f29d575
       gave at most 0.0015 % and 37.9 to 50.2 us over the three corners
   * - 11
     - Bandgap start-up in the cold with the amplifier offset at 3 sigma. The false-state
       check compares tb with VREF with a margin of about 55 mV at ss, -40 C.
     - Can leave the bandgap in its zero-PTAT state
     - Start-up lets go only once the core carries diode current (the tb against VREF
       check). Open: with the offset of one sign, VBG falls to 0.369 V, tb then sits at
       VREF in the cold, and the check lets the start-up kick a running core again and
       again (VBG spikes from 0.364 to 0.44 V every 100 to 200 us).
     - benches/blocks/bgr_offset.sp at ss, -40 C with 5.9 mV (3 sigma) on the pair, each
       sign, 1 ms and 1 us ramps. Negative sign: VBG 0.618 V, valid from 1.20 V, settles
       in 5.7 us. Positive sign: never settles within 1 % (signoff/pending)
   * - 12
     - Quarter taps multiply the amplifier's offset by four at VBG, about 3.5 % of VBG
       for 1 mV at the taps before trim.
     - Spreads the untrimmed threshold; its drift moves the frozen-code threshold
     - Not fixed. Trim can remove an offset only within its span, and the offset's drift is
       not in the frozen-code budget.
     - benches/blocks/bgr_offset.sp at ss, -40 C: 3 sigma of input offset (5.9 mV, from
       the kit's matching constants) moves VBG from 0.500 V to 0.369 and 0.618 V, -26 and
       +24 %, far beyond the +-5 % trim span. Open: the pair and load rings need at least
       twenty-five times their area before a 3 sigma spread fits the span alone (signoff/pending).
       trim_27c and untrimmed_spread over their mismatch samples in sign-off
   * - 13
     - Hysteresis with mismatch. A sample whose load rings are mismatched can fall below
       20 mV at VDD.
     - Can break hysteresis in one sample
     - Degeneration resistors on the comparator's load groups (spread of 1.1 to 1.7 mV
       at the input). Not enough yet: the load groups must be sized for about 0.5 mV.
     - The threshold bench measures the rising threshold as well in each of its 30
       mismatch samples a corner and prints the hysteresis of each, which the row
       hysteresis_mismatch of our own sign-off configuration holds to 20 to 60 mV. The
       sign-off on commit 293fde5 gave 14.21 to 69 mV over the 90 samples, 8 of them
       outside, so the case held and stays open (signoff/pending)
   * - 14
     - High bandgap state. A DC analysis that starts from the last point of a trim-search
       transient finds VBG near VDD (1.69 V at 1.75 V, tt) with OK low at every level.
     - Would hold RESETB low at a good supply, if the state is stable
     - Open. Every transient from an all-zero supply and every transient after a search
       lands at VBG = 0.500 V. No bench uses a DC analysis of the macro.
     - Not run yet: a transient started in the high state at every corner
