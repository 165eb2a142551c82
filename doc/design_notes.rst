Design notes
============

Each note is a failure met while designing, with its cause and the fix that went in.
The runs named are block testbenches run with ``scripts/block.py`` at the corner given,
unless a note says otherwise.

Bandgap
-------

Start-up fighting the loop
   The start-up NMOS pulled PB while the amplifier output sat at 0 V and slewed slowly,
   so start-up and loop oscillated with VBG swinging from 0.1 to 1.3 V. The kick now goes
   into the amplifier output through a follower instead of pulling PB.

Kit bin that fails at ss, -40 C
   The l=20 bin of pfet_01v8 fails its BSIM parameter check at ss, -40 C (negative Pclm).
   The start-up stacks use l=15 devices.

Unlimited kick
   An unlimited kick drove VBG to 1.7 V, and the slew back dropped the core into its
   zero-PTAT state, for a 6 us settle. The kick is limited by two w=0.42 l=15 PMOS.

Stuck states from start-up clamps
   Letting the amplifier output pull the start node low made a real stuck state (VBG
   0.275 V on the 1 ms ramp at ss), and a ring-diode clamp on the amplifier output during
   the kick held the core low at DC (0.187 V at tt). Both were removed.

Zero-PTAT false state
   An operating point at ss, -40 C, 1.35 V found VBG = 0.21 V with both pnps off, with the
   emitter node above the start-up sense threshold. With both pnps off the core is two
   plain resistors, so the taps agree at any current and the amplifier can rest there. A
   five-device check compares the tap tb with VREF and keeps the kick on until tb < VREF.
   The check first read tap ta, whose 70 fF sat on the positive-feedback tap and cut the
   phase margin from 63 to 34 degrees, so it reads tb.

Start-up check without margin at 3 sigma offset (open)
   With +5.9 mV on the amplifier pair at ss, -40 C, VBG settles near 0.369 V, and tb (a
   quarter of eb, 0.183 V) then sits at VREF (0.184 V). The false-state check
   flips back and forth and the start-up kicks the running core, so VBG spikes to 0.44 V
   every 100 to 200 us. Not fixed yet: the offset itself must shrink first, and the check
   then needs a margin that holds at 3 sigma.

Slow false-state check
   A check built from l=4 rings was slow and left a 1.6 % VBG overshoot several
   microseconds long. It uses l=1 rings and a w=1 l=1 pair.

Start node coupling capacitor
   A 100 fF capacitor on the start node slowed its re-fire after a collapse. It was
   removed, and the pull-up stack was shortened to four l=15 devices (0.18 uA at tt).

Bias generator
--------------

IDG spread
   IDG from a ratioed five-ring stack off one diode drifted 20 % over corners through body
   effect, and a single narrow PMOS copy gave twice the current with 30 % spread. IDG now
   comes from four w=5.75 l=2 PMOS in series into a 1:1 pair of two-ring stacks.

PBC copy reading high
   The PBC unit copy into 0.5 V read 8 % above the diode current because it sees more
   VSD. The reference copy is sized for 0.23 uA.

Comparator
----------

Slow decision
   The first comparator, with l=1 loads at 0.125 uA a side, took 11 us to decide at
   0.8 mV of overdrive, because each latch node carried about 0.4 pF of load gate. The
   loads are l=0.25 rings and the tail is 1.5 uA (six unit PMOS on PBC).

Hysteresis that jumps with ring width
   The hysteresis jumped from 1.3 to 7.1 mV for a 2 % change of load ratio, because rings
   of different widths fall in different model bins. One ring size is used, and the ratio
   is set by ring counts.

No hysteresis at ff, 125 C
   l=0.15 load rings gave no hysteresis at ff, 125 C through their output conductance.
   The loads are l=0.25 rings.

Mismatch spread of the latch
   Without degeneration, mismatch samples gave hysteresis from 2.8 to 20 mV at the input
   and a falling-threshold spread of 4.8 mV, since the small load rings work at a gm/ID
   near 24. Source resistors of 125 and 111 kohm on the load groups bring the spreads to
   2.1 and 1.7 mV.

Asymmetric thresholds
   Second-stage copies that shared the load source resistors made the thresholds
   asymmetric (-4.8 and +11.3 mV), because second-stage current flowed through the
   degeneration. The second stage is an NMOS pair with its own 0.125 uA tail.

ITC high
   ITC came out at 0.31 uA instead of 0.25 uA, because the sense finger was narrower than
   the input fingers and fell in another width bin. All fingers are w=5, in a 5:1 count.

Divider
-------

Leakage at ff, 125 C
   The divider drew 4.1 uA at ff, 125 C, because each l=0.15 logic PMOS leaked 0.22 uA when
   off. The divider and comparator logic use l=0.35 (15 pA).

Tap settling
   The tap settles with a time constant of 87 to 91 ns, not the 50 ns of the plan, because
   the switch tree adds about 0.36 pF on the 240 kohm tap. A full-scale code step still
   settles to 50 uV in 0.45 us, inside the 1 us cycle in which SET holds OK.

Ready detector
--------------

Reference that follows VDD
   The plain (VDD - VSG)/R ready reference fell to 0.050 uA at 1.35 V and 0.032 uA at
   1.2 V at ss, -40 C, so RDY would rise with a starved comparator tail. The reference is a
   peaking current source, which gives 0.090 and 0.080 uA there.

Supply dropout that leaves the detector ready
   The first supply-loss fix only emptied RESETB and the pull-down gate. At ss with a 1 us
   dropout, ITC was left near 0 V, so READY rose with the returning VDD and XMNRELEASE
   drained the pull-down gate again (0.05 V on the ramp). RESETB stayed low only because
   nothing pulled it up. ITC is now lifted from KEEP as well, and the gate follows the ramp
   (0.86 V at VDD = 0.58 V, ss).

Discharge through existing nodes
   Pulling HOLD and DISCHARGE up from the stored supply would not work, because the drains
   of their PMOS sit in wells on VDD and clamp them a diode above VDD, which drains KEEP.
   The supply-loss pull-downs are separate rings gated by GONE.

Deglitch delay
--------------

Schmitt crossbar current
   A six-transistor Schmitt trigger on the 27 mV/us timing ramp drew a 90 uA crossbar
   peak, because a ring NMOS can't be made weak. The Schmitt is an input ring on a ring
   diode against a narrow PMOS, whose threshold is VDD less one PMOS VSG.

Sense stage tripping low in the cold
   With long diode rings and a long PMOS pull-up, the sense stage tripped at 0.74 V instead
   of 0.92 V at ss, -40 C, since a pull-up of picoamperes can't lift the diode node's
   capacitance along the ramp. The pull-up is a short narrow PMOS (about 2 nA at threshold)
   over a small diode ring.

Gate load on the timing capacitor
   A large input ring added about 0.5 pF of gate to the timing capacitor. The input ring is
   small (about 15 fF).

Testbenches
-----------

Ideal current sink below ground
   An ideal current sink on ITC drove ITC below VSS once it outran the reference. The
   ready detector's bench feeds its step through a ring mirror. The same fault in the
   comparator bench's bias stand-in pulled PBC to -0.24 V and gave a false least VDD; the
   stand-in has 0.1 V of compliance.

MIM capacitance from a transient
   A transient check of a MIM capacitor fed by an ideal current gave about a tenth of the
   capacitance, because the bare node had no DC path and the operating point was bogus.
   Capacitance is checked with an AC analysis.

Measures lost after a DC sweep
   meas results of a transient were gone after a DC analysis in the same control block,
   because they live in the transient's plot. Figures are printed before the next
   analysis, or kept in a control variable.

Alter undone by reset
   In ngspice, ``reset`` re-parses the circuit and undoes every ``alter``. The command
   benches re-apply the trim code, supply and test pins after each reset.

High bandgap state in a DC sweep after a transient
   A DC sweep that starts from the last point of a trim-search transient lands the
   bandgap in a state with VBG near VDD (1.69 V at 1.75 V, tt) and OK low at every level.
   This is still so with the final bandgap. A transient that follows, with a 10 mV dip of
   VDD, starts from its own operating point in the right state (VBG = 0.500 V), and every
   power-up run from an all-zero state ends there too, but whether the high state is
   stable has not been shown. The command benches re-parse the circuit before the first
   DC sweep after a transient, and the state stays open in the design review table.

Relative work folder
   ``make trim`` passed its work folder as a relative path, and ngspice, which runs inside
   that folder, found no circuit, so every ``alter`` failed. The benches make their paths
   absolute before ngspice is started.

Thresholds outside the usual ramp
   In mismatch samples the bandgap amplifier's offset moved the mid-code threshold to
   1.35 and 1.77 V (threshold bench, tt samples 1 and 4, in the sign-off on commit f29d575),
   outside the 1.75 to 1.35 V ramp that places the held steps, and the trim
   and threshold benches stopped with no figure. The ramp is repeated over the whole supply
   range (1.98 to 1.15 V) when the usual one finds no fall.

Ready detector setting the threshold
   In ss_cold sample 22 the comparator's threshold lies near 1.26 V, and RESETB was already
   low at the held step's start level 0.1 V above it, which the threshold bench took as an
   error. A RESETB that is low above the level is now counted as asserted at the level, so
   the bisection finds the higher of the comparator and ready thresholds (1.3036 V there,
   benches/thresh.py run alone with that sample's sign-off header). The sign-off on commit
   293fde5 measured every sample.
