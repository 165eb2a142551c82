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

## Results

See doc/results.rst for the figures, each with the run that made it.
