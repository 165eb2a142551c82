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
comparator's tail current is up.

## Results

Figures from the sign-off run in `.ci/run` on a clean clone of commit 293fde5, on the
schematic netlists at the tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C)
corners. The whole table, with every row's limit and status, is in doc/results.rst.

| row | figure | limit | status |
|---|---|---|---|
| function_typ (trimmed falling threshold, tt) | 1.5571 V | 1.548 to 1.572 V | met |
| function_corners | 1.5567 to 1.5582 V | 1.548 to 1.572 V | met |
| trim_27c (16 mismatch samples a corner) | 1.4122 to 1.6777 V, 27 of 48 outside | 1.548 to 1.572 V | missed, pending |
| tempco_frozen (-40, 85, 125 C) | 1.5535 to 1.5574 V | 1.52 to 1.60 V | met |
| hysteresis | 40.4 to 48.3 mV | 20 to 60 mV | met |
| hysteresis_mismatch (own row, 30 samples a corner) | 14.2 to 69 mV, 8 of 90 outside | 20 to 60 mV | missed, pending |
| brownout_stairs, dropout_hold (own rows) | at most 0.0008 and 0.0015 % of VDD | 10 % | met |
| powerup_hold (1 us, 100 us, 1 ms ramps) | at most 0.0048 % of VDD | 10 % | met |
| powerup_release | 34.3 to 54.5 us | 20 to 80 us | met |
| brownout_assert | at most 2.45 us | 5 us | met |
| trim_code, trim_cycles | -1 to 0 codes, 30 cycles | +-1 code, 40 cycles | met |
| quiescent (1.8 V, tt, 27 C, from a transient) | 6.61 uA | 16 uA | met |
| bandgap_loop_pm (1.35 and 1.98 V) | at least 66.4 deg | 45 deg | met |
| bandgap_startup, bandgap_startup_fast | valid from 1.198 V, settles in 5.64 us | 1.35 V, 10 us | met |
| ripple_immunity (stretch) | 0 false resets | 0 | met |
| untrimmed_spread (stretch) | 125 % of 1.560 V (ss_cold) | 4 % (3 sigma) | missed, pending |
| model_agreement, logic_bench, logic_reset, flow_routed, flow_slack | not built yet | | pending |

The same run took 90 minutes on 8 cores, against a plan of about 30, and one trim run at tt
took 342 s of CPU time. The mismatch rows miss because the bandgap amplifier's offset is
multiplied at its quarter taps, which is the next work on the circuit.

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
| rtl/ | trim_sar.sv (the search) and its d_cosim wrapper |
| benches/ | ngspice decks and command benches for sign-off; benches/blocks/ holds block testbenches |
| sumtrip/ | Python: measurements, ngspice sessions for the command benches |
| scripts/ | ring NMOS menu, gm/ID tables, block bench runner, divider netlist generator |
| tables/ | generated ring menu and gm/ID, fT and delay tables (each says its generator) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review, datasheet material |

## Running it

The machine needs ngspice 45, Verilator, Magic, netgen, the SKY130 kit under `$PDK_ROOT`
and the `signoff` command. Python packages are in requirements.txt.

| command | what it does |
|---|---|
| `make test` | the project's own tests (pytest); this is the test command that CI calls |
| `make typ` | whole macro on transistors: 0 to 1.8 V over 100 us, brown-out step, trim search, falling threshold at the found code |
| `make trim CORNER=ss TEMP=-40` | TM up, VDD 1.560 V through 100 ohm, found code beside the exhaustive best (`LEVEL=1.500` holds another VDD) |
| `make blocks CORNER=tt` | every block testbench at one corner |
| `make cases CORNER=tt` | steady brown-out staircase and supply dropouts of 1 us to 1 ms |
| `make results RUN="..." CI_MINUTES=N` | doc/results.rst from the last sign-off run |
| `make gmid`, `make elt` | gm/ID tables, ring NMOS menu |
| `make signoff` | the whole sign-off |

`.ci/run` builds everything from source, runs `make test` and then
`signoff run signoff/sumtrip.toml`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs the benches
at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where the
specification asks for it, and holds each figure to the specification's limits, which are
locked in signoff/sumtrip.limits.toml. The last line of its output is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which also names every part of the specification that is not built
yet.
