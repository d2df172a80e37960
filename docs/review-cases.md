# Ignel: cases of the second plan review

Four cases raised against the plan ("Ignel: architecture") in a second review of the plan; the design
review enters them as R12 to R15, and docs/review.md names the test or run that shows each. Each held
for the plan as written. Cases 1 to 3 concern parts not built yet (macro, proof, slices), so none could
be simulated; each stands on the pending list, and its rule below is what the part must follow when it
is built. Case 4 is fixed: the hold bench visits every held state.

| case | finding | part | status | pending key |
|---|---|---|---|---|
| 1 | R12 | macro supply straps | not built yet | `ignel:review2:supply-straps` |
| 2 | R13 | proof ordering cases | not built yet | `ignel:review2:ack-last-arrival` |
| 3 | R14 | completion lanes | not built yet | `ignel:review2:completion-lanes` |
| 4 | R15 | hold bench states | fixed | (none: spec rows `held_*` of the leaves' sign-off) |

## 1. Slice supply rails are not joined in the macro

**Where.** Architecture, section 6 (slices and macro); section 3 (rails, n-well).

**Case.** Six slices of two rows give six VPWR met1 rails, each over its own n-well.
Nothing between slices joins them and the macro lists no supply pins. Extraction
joins equal labels by name, so LVS and the proof see one supply and pass; a
router reading one LEF pin connects one rail. On silicon five row pairs float.
Straps added after slice sign-off cost met2 tracks in placed slices.

**Rule.** Every slice (bit, carry-in, control) carries VPWR and VGND strap columns, joined
to each of its rails by vias and continuous across slices by abutment. The
macro's supply pins are those straps, in the macro LEF and Verilog. Macro
connectivity (LVS, extraction for the proof) runs with joining by label off.

**Status.** Not built yet; listed in the pending list under `ignel:review2:supply-straps`.

## 2. The proof passes an ack that ignores one operand

**Where.** Architecture, section 7 (proof, handshake, cases).

**Case.** An input completion tree that takes a2 twice and b2 never matches its own
layout, so LVS passes. The bench applies all nine operand signals (a0..a3,
b0..b3, cin) together and holds them until `done`: every sum is right in all
512 cases. In use, a late b2 is asked for NULL before its DATA is sent, and the
adder hangs.

**Rule.** `ack` switches only after all nine operand signals have arrived, for DATA and
for NULL. The proof has, at each corner, a case per operand signal in which
that signal arrives last, for DATA and for NULL (18 cases); a case fails if
`ack` switches before the last signal arrives. Some cases apply NULL at
`ack` falling, before `done` rises.

**Status.** Not built yet; listed in the pending list under `ignel:review2:ack-last-arrival`.

## 3. Identical bit slices cannot carry each bit's completion net

**Where.** Architecture, section 6 (slices and macro); section 2 (`carry_x_um`).

**Case.** The completion trees sit in the control slice over bit 3 and need each bit's
own TH12 outputs. An identical slice has one x per crossing net on both edges,
so bit 0's output lands on bit 1's pin of the same name: a pass-through shorts
bits 0..3, no pass-through cuts bit 0 off. The crossing list also lacks `rst`,
`req` and the input register's Ki. A lone slice passes sign-off (stage 2a);
the conflict shows only in the stacked macro (stage 2b).

**Rule.** No two bits' completion outputs share a net below the control slice. With
identical slices this takes completion lanes that shift by one lane position a
slice: each slice puts its own outputs in the first lanes and moves every lane
from below one position on. `rst`, `req` and the input register's Ki cross
every slice straight through. Every crossing net, lanes included, has an x in
`carry_x_um`. The check is on the stacked macro (LVS of `ignel_add4`), not a
lone slice.

**Status.** Not built yet; listed in the pending list under `ignel:review2:completion-lanes`.

## 4. The hold bench visits only some held states

**Where.** Architecture, section 7 (`benches/hold`).

**Case.** TH22 with the hold1 nfet gated by A missing: removing A then B from DATA
visits only B = 1, where B's hold nfet holds. In A = 1, B = 0 the internal node
floats, and the bench never goes there. TH34w2 has seven states that must hold
a high output; removing A, B, C, D in that order visits two of them (CD, D).

**Rule.** Held states are every input state whose weighted sum is above 0 and below the
threshold. The bench enters each from DATA (output 1) and from NULL (output 0),
draws the test current (both polarities) there, and requires `held = 1` in
each; a state not visited fails.

Held states (weighted sum above 0, below the threshold):

| leaf | weights; threshold | held states (inputs at 1, weighted sum) | states | held rows (from DATA and from NULL) |
|---|---|---|---|---|
| TH22 | A = 1, B = 1; 2 | A (1), B (1) | 2 | 4 |
| TH23 | A = 1, B = 1, C = 1; 2 | A (1), B (1), C (1) | 3 | 6 |
| TH34w2 | A = 2, B = 1, C = 1, D = 1; 3 | A (2), B (1), C (1), D (1), BC (2), BD (2), CD (2) | 7 | 14 |
| TH33 | A = 1, B = 1, C = 1; 3 | A (1), B (1), C (1), AB (2), AC (2), BC (2) | 6 | 12 |
| TH44 | A = 1, B = 1, C = 1, D = 1; 4 | A (1), B (1), C (1), D (1), AB (2), AC (2), AD (2), BC (2), BD (2), CD (2), ABC (3), ABD (3), ACD (3), BCD (3) | 14 | 28 |
| TH22N | A = 1, B = 1; 2 | A (1), B (1) | 2 | 4 |

Listed by enumerating every input vector of `ignel.threshold.GATES` (weights and thresholds as
above; TH22N's RST low). AB, AC, AD of TH34w2 reach 3 and set the output; they
are not held states.

**Status.** Fixed. `benches/hold.py` derives the held states from the threshold functions and enters
each from DATA and from NULL, with 1 uA drawn from and pushed into Z for 1 us, on all six gates with
hysteresis (three benches: `hold`, `hold_th44`, `hold_th33_th22n`); the leaves' sign-off has one spec row
per state and origin, 68 rows, all met at tt, ss and ff in `signoff run signoff/leaves.toml`. The planted
fault `th22_hold_drop` (TH22 without its hold1 nfet on A) is seen to fail exactly the row
`held_th22_A_data`, the state this case names; `th33_hold_drop` and `th22n_hold_drop` fail their own
rows; figures in benches/README.md.
