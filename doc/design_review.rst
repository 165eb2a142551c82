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
     - model bench at every corner: the model's own search and the transistors' found the
       same code (15, 14 and 18), and the model's threshold at that code lies 0.28 to
       0.47 mV above the transistors' at rest (the clean-clone CI of commit f0fa39e)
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
     - Superseded by finding 19: the check now reads the drop across R0, and the offset
       is a third of what it was (finding 15).
     - The bandgap offset bench (benches/bgr_offset.py), rows bandgap_offset_* of our own
       configuration at tt and ss_cold at -40 C and at ff_hot. At ss_cold, -40 C with
       1.32 mV (3 sigma) of each sign: VBG valid from 1.3154 V, settled 7.04 us after a
       1 us ramp, VALID held, no kicks (the clean-clone CI of commit 5b010c3)
   * - 12
     - Quarter taps multiply the amplifier's offset by four at VBG, about 3.5 % of VBG
       for 1 mV at the taps before trim.
     - Spreads the untrimmed threshold; its drift moves the frozen-code threshold
     - Superseded by finding 15: taps at 4/9 of R1, 1:24 pnps and a 500 um2 pair, 1.57 %
       of VBG per millivolt against 0.44 mV (1 sigma) of offset.
     - doc/bandgap_offset.rst: sigma of VBG 0.95 % over 100 samples of the bandgap alone;
       trim_27c over its 48 samples (see finding 15)
   * - 13
     - Hysteresis with mismatch. A sample whose load rings are mismatched can fall below
       20 mV at VDD.
     - Can break hysteresis in one sample
     - The comparator was redrawn for matching: three diode and three cross-coupled
       l=0.5 load rings a side on degeneration strings of 11 and 10 equal segments, and a
       250 um2 pair. scripts/cmp_mismatch.py gave 0.23 to 0.37 mV (1 sigma) of hysteresis
       spread at the input over the corners.
     - Row hysteresis_mismatch of our own configuration, 30 samples at each corner, on the
       extracted comparator: all 90 between 28.35 and 55.4 mV (tt 37.6 to 50.0, ss_cold 38.8
       to 55.4, ff_hot 28.4 to 34.9 mV) in the clean-clone CI of commit 5b010c3
   * - 14
     - High bandgap state. A DC analysis that starts from the last point of a trim-search
       transient finds VBG near VDD (1.69 V at 1.75 V, tt) with OK low at every level.
     - Would hold RESETB low at a good supply, if the state is stable
     - None needed: the state is not stable. A transient started in it leaves it.
     - benches/highstate.sp, rows bandgap_high_state and bandgap_high_state_valid of our
       own configuration at every corner: at ss_cold VBG ends within 0.00002 % of a
       bandgap started from a ramp, settles in 25 us, and VALID is high
       (``signoff sim`` at ss_cold)

Second review round
-------------------

Findings 15 to 25 came from a review of the first whole circuit, each with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Untrimmed spread against the trim span. Trim samples at 27 C gave 1.412 to 1.678 V
       (27 of 48 outside +-12 mV), one sigma of the untrimmed threshold near 70 mV, from
       the bandgap amplifier's offset at quarter taps and 1:8.
     - Breaks trim_27c
     - pnp 1:24 in a 5 x 5 common centroid, taps at 4/9 of R1, a 500 um2 pair with short
       degenerated load rings (0.44 mV of offset, 1 sigma, from the kit's constants), and a
       comparator with 0.64 to 0.70 mV.
     - trim_27c over 16 samples at each corner: all 48 trimmed to 1.5562 to 1.5633 V
       (the clean-clone CI of commit 5b010c3). untrimmed_spread over its 30 samples a corner: mean +- 3 sigma from -2.98
       to +3.37 % at tt, -2.84 to +4.34 % at ss_cold and -3.48 to +2.11 % at ff_hot, so
       the stretch row misses by 0.34 % at ss_cold (same run). doc/bandgap_offset.rst:
       sigma of VBG 0.95 % over 100 samples of the bandgap alone
   * - 16
     - Off-centre threshold. Code 16 fell at 1.534 to 1.537 V, because half the hysteresis
       was not allowed for.
     - Takes a third of the span from one side
     - The divider's ratio at code 0 moves from 5.93 to 6.02, which puts the VTAP = VREF
       point half the hysteresis above the falling threshold.
     - thresh at tt on the extracted core: code 16 falls at 1.5632 V, 0.7 mV from
       1.5625 V (the clean-clone CI of commit 5b010c3)
   * - 17
     - Deep brown-out at ss, -40 C: after release at 1.8 V, a 1 us fall to 0.85 V held
       50 us left RESETB at VDD for the whole dip.
     - RESETB high on a 0.85 V rail
     - A supply sense UP lets go below about 1.3 V, and LOST, charged from the stored
       supply, empties RESETB and lifts GATE and ITC. The capacitors that carry GATE and
       ITC up on a fast ramp are joined to them only while the detector is not ready, so
       a falling VDD no longer drags them below ground (GATE reached -0.24 V at ss, -40 C
       on the block before; doc/design_notes.rst, GATE below ground on a fast fall).
     - Rows dip_hold and dip_release of our own configuration, dips to 0.85, 0.95, 1.05,
       1.15 and 1.25 V at every corner: RESETB at most 0.0011 % of VDD, release 35.3 to
       49.4 us. Rows dip_gate_ground, dip_itc_ground, dropout_gate_ground and
       dropout_itc_ground: GATE no lower than -18.5 mV and ITC no lower than -15.8 mV,
       against -20 mV (the clean-clone CI of commit 5b010c3, extracted core)
   * - 18
     - A lost reference reads as a good supply: with the pnps off, ITC passes the peaking
       reference and RESETB is released with the threshold near 0.66 V.
     - Silent loss of every threshold row
     - The bandgap's VALID, from its running check, gates the ready detector.
     - Row stuck_hold of our own configuration (benches/stuck.py): a power-up to 1.8 V on
       a 100 us ramp with a test copy of the bandgap whose pnps are open. RESETB stays at
       0 % of VDD at every corner, with ITC below half of VDD (the tail copy beats the
       ready level) and VALID low (the clean-clone CI of commit 5b010c3). The ready level itself stays under half the
       tail at ss and is listed in signoff/pending
   * - 19
     - A third tap trips the false-state check, which compares tb with VREF.
     - Breaks bandgap_startup and tempco_frozen at -40 C
     - The check and VALID read the drop across R0 (dVEB), which does not scale with the
       tap: a ring pair whose qb side counts three times reads running above about
       0.55 dVEB.
     - startup and bgr_offset at tt and ss_cold at -40 C and at ff_hot, 3 sigma of each
       sign (finding 11)
   * - 20
     - Noise through the tap factor: 1.3 to 2.9 mV rms at VDD from the bandgap pair,
       against 2.5 mV (3 sigma) for all noise.
     - The +-12 mV trimmed figure on silicon
     - VREF reaches the comparator through 0.5 Mohm and 10.4 pF behind R3's 0.2 Mohm tap
       (22 kHz, 7.3 us against a release near 40 us).
     - Row threshold_noise of our own configuration (benches/noise.sp, an estimate from
       .noise): 3 sigma 1.90, 1.67 and 2.20 mV at tt, ss_cold and ff_hot
       (the clean-clone CI of commit 5b010c3, extracted core)
   * - 21
     - Long ring-stack loads on the bandgap amplifier, 7 to 36 pF on its output.
     - Breaks bandgap_startup_fast
     - Short l=2 load rings degenerated by about 0.1 V, the second stage degenerated alike,
       compensation redone.
     - bgloop and startup at every corner: phase margin at least 62.95 deg,
       bandgap_startup_fast at most 6.82 us (ss_cold) (the clean-clone CI of commit 5b010c3)
   * - 22
     - A stalled-reference test that cannot fail: with the start-up merely held off, ITC is
       zero and the old detector holds RESETB anyway.
     - Rule 2 unverified
     - The test copy lands in the stuck state itself, with the pnps disconnected.
     - Row stuck_tail_ready of our own configuration: the tail copy is above the ready
       level in that run (ITC at 0.0013 to 0.0023 V), so only VALID holds RESETB (the clean-clone CI of commit 5b010c3)
   * - 23
     - Hysteresis read from two signals, RESETB for the fall and OK for the rise.
     - A figure that is neither the comparator's nor the macro's
     - Both thresholds from OK, each from a held level preset by code 0 or 31.
     - thresh: 42.46 mV at tt, 44.48 at ss_cold and 31.38 at ff_hot on the extracted
       core (the clean-clone CI of commit 5b010c3)
   * - 24
     - Runt blind spots: a release read at the last rise hides an earlier runt.
     - A runt pulse on RESETB can pass
     - Benches that read a release count RESETB's rising edges and print 1000 for more
       than one.
     - powerup, dropout and dip; every run rose once (the clean-clone CI of commit 5b010c3)
   * - 25
     - A stretch row that could never be met.
     - The row meant nothing
     - The lock reads the threshold's error from 1.560 V in percent; thresh prints
       vfall_error_pct.
     - untrimmed_spread: mean +- 3 sigma within -3.48 and +4.34 %, missed by 0.34 % at
       ss_cold, a stretch row (the clean-clone CI of commit 5b010c3)
