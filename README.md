# Ignel

Ignel draws a pitch-matched dual-rail NULL Convention Logic (NCL) adder macro for sky130A
from its own leaf cells: static threshold gates whose transistor order, in-cell wiring and
placement come from solvers. This release holds the leaf flow and its first two signed-off
leaves; everything the plan holds that is not built yet is listed in `signoff/pending`.

| leaf | function | drawn | size (um) | area (um2) |
|---|---|---|---|---|
| `ignel_ncl__inv_1` | Y = !A | yes | 1.38 x 4.08 | 5.63 |
| `ignel_ncl__th22_1` | TH22 (C-element): set A&B, reset !A&!B, hold otherwise | yes | 4.60 x 4.08 | 18.77 |
| `ignel_ncl__th12_1`, `th23_1`, `th34w2_1` | TH12 (OR), TH23, TH34w2 | netlist and order only | | |

Sizes are the LEF `SIZE` lines, written by `make views`; areas are signoff's `area_um2` figures.

## Tools this project needs

- **`signoff`**, the sign-off command of this machine. It judges DRC (the kit's KLayout deck and
  Magic's full rules), LVS (Magic and Netgen), extraction, LEF, originality and abutment; it builds
  nothing. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item
  stands in `signoff/pending` with its reason; it is not a sign-off.
- Magic, Netgen, KLayout and ngspice with the sky130A kit under `$PDK_ROOT`, Icarus Verilog.
- Python 3.11 with the pinned packages of `pyproject.toml` (OR-Tools CP-SAT, networkx, gdstk,
  klayout, pytest): `python3 -m pip install -e .`

## Use

    make            # every view, into build/: GDS, .mag, LEF, CDL, Verilog, reports
    make views      # copy the built LEF, CDL and Verilog into lef/, cdl/, verilog/ (committed)
    make test       # pytest, the plug check, the order cross-check, signoff on each configuration,
                    # then the open items of signoff/pending
    make build/gds/ignel_ncl__th22_1.gds   # one leaf (each leaf has its own targets)

`make test` is what `.ci/run` calls.

## The flow

    cells/X.spice --netlist--> transistor graphs --order--> columns and diffusion breaks
      --route--> li1/met1/mcon on the track grid --draw--> build/gds/X.gds --magic--> build/mag/X.mag
      --views--> lef/X.lef, cdl/X.cdl, verilog/X.v

| step | module | command | output |
|---|---|---|---|
| threshold | `ignel.threshold` | `python -m ignel threshold --all` | `cells/*.spice` |
| order | `ignel.order`, `ignel.enumerate` | `python -m ignel order --all --report reports/order.md` | `reports/order.md` |
| route | `ignel.route` | `python -m ignel route --report reports/route.md CELL ...` | `reports/route.md` |
| draw | `ignel.draw` | `python -m ignel draw CELL` | `build/gds/CELL.gds`, `build/plan/CELL.json` |
| views | `ignel.views` | `python -m ignel views {lef,cdl,verilog,site} CELL` | `build/{lef,cdl,verilog}/` |
| plugs | `ignel.plugs` | `python -m ignel plugs CELL` | one line per rail |

Rules come from `rules/sky130A.toml`, keyed by the kit's rule names; no rule value is typed
in the code. The leaf height is 12 tracks of 0.34 um (4.08 um); `reports/height.md` holds the
study of 10 against 12 tracks.

## Repository

    cells/ rules/                      inputs (cells/ written by ignel.threshold)
    ignel/                             the package, one module a step
    lef/ cdl/ verilog/ reports/        committed views and reports (generated; headers say by what)
    magic/                             Magic Tcl
    signoff/                           configurations, the locked limits, the open items (pending)
    docs/review.md                     the design review's findings and what shows each fixed
    doc/design_review.rst              cases of the second review of the plan
    tests/                             pytest; tests/faults/*.patch are planted faults
