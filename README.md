# sumtrip

sumtrip is a brown-out and power-on reset macro for a 1.8 V core rail, built on SKY130.
It holds RESETB low while VDD is below a trimmed falling threshold of 1.560 V and releases
it 20 to 80 us after VDD rises back through the rising threshold. A production test mode
finds the trim code with a successive-approximation search and returns it on TDO for fuse
programming. Every NMOS is an enclosed (ring-gate) device, because the macro works inside
reactor containment and the edge leakage of a plain NMOS grows with total dose. Dose
tolerance is argued from layout, not simulated.

```
 VDD ──┬─────────────┬──────────────┬──────────────┬───────────────┐
   ┌───┴───┐  VREF  ┌─┴──────┐  OK  ┌┴─────────┐    │               │
   │  bgr  ├───────►│  cmp   ├──┬──►│   dgl    ├────┼──────────────►│ RESETB
   └───┬───┘  INN   └─▲──▲─┬─┘  │   │ MIM+Schm.│◄─┐ │    ┌───────┐  │ (2 pF)
    PB │       VTAP   │ SET│ │ITC │   └────▲─────┘  │ └───►│  rdy  ├──┘
   ┌───▼───┐   ┌──────┴─┐  │ └────┼────────┼────────┼─────►│       │
   │ bias  ├─► │  div   │  │      │ CMP    │IDG     └──────┤ RDY   │
   └───┬───┘   │ 32 taps│  │      ▼        │               └───────┘
       └───────┼────────┼──┴── trim_sar (SystemVerilog) ── TDO
               └─ CODE ◄┘ TM ? SAR[4:0] : TRIM[4:0]      ▲ TCK, TM
```

A Banba bandgap gives VBG = 0.50 V and VREF = 0.25 V. A 5-bit res_high_po divider scales
VDD so that the selected tap equals VREF at the threshold, 1.4825 V + 5 mV per code. A
PMOS-input comparator with cross-coupled loads adds about 40 mV of hysteresis at VDD. Its
output OK goes to the trim logic directly and to RESETB through a deglitch delay that
slows only the release. A ready detector holds RESETB low from VDD = 0.9 V until the
comparator's tail current is up and the bandgap reports itself valid, and a supply sense
asserts RESETB from a stored supply when VDD falls below about 1.3 V.

The comparator, the bias generator and the ready detector are drawn by hand-placed gdstk
scripts (doc/sumtrip_cmp.png, doc/sumtrip_bias.png, doc/sumtrip_rdy.png), and every
whole-macro bench simulates them from their extracted layouts.

## Results

Figures from the sign-off run in `.ci/run` on a clean clone of commit f0fa39e, at the tt,
ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C) corners, with the comparator,
bias generator and ready detector simulated from their extracted layouts and the other
blocks from their schematics. The whole table, with every row's limit and status, is in
doc/results.rst, and the datasheet is doc/datasheet.rst.

| row | figure | limit | status |
|---|---|---|---|
| function_typ (trimmed falling threshold, tt) | 1.5583 V | 1.548 to 1.572 V | met |
| function_corners | 1.5583 to 1.5617 V | 1.548 to 1.572 V | met |
| trim_27c (16 mismatch samples a corner) | 1.5562 to 1.5633 V, all 48 inside | 1.548 to 1.572 V | met |
| tempco_frozen (-40, 85, 125 C) | 1.5515 to 1.5667 V | 1.52 to 1.60 V | met |
| hysteresis | 31.4 to 44.7 mV | 20 to 60 mV | met |
| hysteresis_mismatch (own row, 30 samples a corner) | 28.4 to 51.4 mV, all 90 inside | 20 to 60 mV | met |
| powerup_hold (1 us, 100 us, 1 ms ramps) | at most 0.0086 % of VDD | 10 % | met |
| powerup_release | 34.9 to 56.3 us | 20 to 80 us | met |
| brownout_assert | at most 0.89 us | 5 us | met |
| trim_code, trim_cycles | 0 codes, 30 cycles | +-1 code, 40 cycles | met |
| quiescent (1.8 V, tt, 27 C, from a transient) | 11.8 uA | 16 uA | met |
| model_agreement (model minus transistors at the transistors' code) | +0.28 to +0.47 mV | +-4 mV | met |
| bandgap_loop_pm (1.35 and 1.98 V) | at least 62.9 deg | 45 deg | met |
| bandgap_startup, bandgap_startup_fast | valid from 1.315 V, settles in 6.82 us | 1.35 V, 10 us | met |
| logic_bench, logic_reset (trim logic around the model, Icarus) | 0 failed checks, 0 unknown output bits | 0 | met |
| flow_routed, flow_slack (OpenROAD flow, sky130hd, slow and fast) | 0 violations, worst slack +0.298 ns (hold, fast) | 0, at least 0 ns | met |
| ripple_immunity (stretch) | 0 false resets | 0 | met |
| untrimmed_spread (stretch, 30 samples a corner) | mean +- 3 sigma -3.48 to +4.34 % of 1.560 V | +-4 % | missed at ss_cold |
| dip, dropout, stuck-bandgap, bandgap-offset, high-state and noise rows (own) | every one met, noise 3 sigma at most 2.20 mV (an estimate) | see doc/results.rst | met |

The whole macro ends in SIGNOFF PASS, with the planted faults tap_bit_swap,
no_fast_discharge and keep_on_trip caught. The drawn core (signoff/sumtrip_core.toml)
passes LVS, extraction, core_hysteresis and short_drain_ring, and its DRC stays open only
on Magic's poly.11 markers at the bends of the ring gates (listed in signoff/pending with
the reason), so it ends in SIGNOFF OPEN. The same CI run took 26 minutes on 8 cores,
within the plan of about 30 (see doc/results.rst).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | monitored 1.8 V rail (0 to 1.98 V) and ground |
| RESETB | out | active-low reset, rail to rail, 2 pF load |
| TRIM[4:0] | in | static trim code from fuses, VDD levels |
| TM | in | production test mode, weak pull-down inside |
| TCK | in | 1 MHz test clock, weak pull-down inside |
| TDO | out | found code, serial, MSB first |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and sumtrip_ana, which joins them |
| rtl/ | trim_sar.sv (the search), its d_cosim wrapper, and sumtrip_model.sv, the real-number behavioural model |
| benches/ | ngspice decks and command benches for sign-off; benches/blocks/ holds block testbenches and benches/sv/ the SystemVerilog benches of the logic and the model |
| flow/ | configuration and SDC of the trim logic for the stock OpenROAD flow (scripts/flow.sh runs it) |
| sumtrip/ | Python: measurements, ngspice sessions for the command benches |
| scripts/ | ring NMOS menu, gm/ID tables, block bench runner, divider netlist generator, the core's layout scripts (core_cmp.py, core_bias.py, core_rdy.py) |
| tables/ | generated ring menu, gm/ID, fT and delay tables, and the model's table at tt (each says its generator) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, results, model records, crossed corners, bandgap offset and headroom, frozen code over mismatch samples, plots and layout pictures |

## Running it

The machine needs ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, Magic, netgen, KLayout, the SKY130 kit under
`$PDK_ROOT` and the `signoff` command. Python packages are in requirements.txt.

| command | what it does |
|---|---|
| `make test` | the project's own tests (pytest); this is the test command that CI calls |
| `make typ` | whole macro on transistors: 0 to 1.8 V over 100 us, brown-out step, trim search, falling threshold at the found code |
| `make trim CORNER=ss TEMP=-40` | TM up, VDD 1.560 V through 100 ohm, found code beside the exhaustive best (`LEVEL=1.500` holds another VDD) |
| `make blocks CORNER=tt` | every block testbench at one corner |
| `make cases CORNER=tt` | steady brown-out staircase and supply dropouts of 1 us to 1 ms |
| `make results RUN="..." CI_MINUTES=N` | doc/results.rst from the last sign-off run |
| `make gmid`, `make elt` | gm/ID tables, ring NMOS menu |
| `make core` | draws sumtrip_cmp, sumtrip_bias and sumtrip_rdy into build/gds/ (`make core-png` redraws the pictures in doc/) |
| `make crossings RUN="..."` | each block's bench at five crossed corners, into doc/crossings.rst |
| `make tempco-mismatch RUN="..."` | frozen-code threshold over mismatch samples, into doc/tempco_mismatch.rst |
| `make model` | builds the behavioural model and its SystemVerilog benches with Icarus, and lints the model with Verilator |
| `make model-records RUN="..."` | the model's thresholds at every code, the frozen code from -40 to 125 C and the release over supply ramps of 1 us to 10 ms, into doc/model_records.rst |
| `make datasheet RUN="..." SIGNOFF_RUN=DIR` | doc/datasheet.rst and its plots from a sign-off run (its build/signoff folder, by default this checkout's) and the model records |
| `make signoff` | the whole sign-off, drawn core and macro |

`.ci/run` builds everything from source, runs `make test` and then `signoff run` on
signoff/sumtrip_core.toml (DRC, LVS and extraction of the drawn core, and the comparator's
hysteresis on its extracted netlist) and on signoff/sumtrip.toml (the whole macro, with
the drawn cells simulated from their extracted layouts).

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs the benches
at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where the
specification asks for it, and holds each figure to the specification's limits, which are
locked in signoff/sumtrip.limits.toml and, for the drawn core, in
signoff/sumtrip_core.limits.toml. The last line of its output is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which also names every part of the specification that is not built
yet.
