# Ignel: every view of the leaves is a target; each leaf has its own targets (build/gds/X.gds ...).
# `make` builds the views into build/ and `make views` copies them into the committed folders;
# `make test` runs pytest, the plug check, the order cross-check, signoff on each configuration, prints
# signoff/pending, and ends with a summary of what they wrote into build/test/.

PYTHON ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := ignel_ncl__inv_1 ignel_ncl__th12_1 ignel_ncl__th22_1 ignel_ncl__th23_1 ignel_ncl__th34w2_1 \
  ignel_ncl__th33_1 ignel_ncl__th44_1 ignel_ncl__th22n_1 ignel_ncl__inv_4
FILLS := ignel_ncl__fill_1 ignel_ncl__fill_2 ignel_ncl__fill_4
# leaves drawn: the specification's nine and the fill leaves
DRAWN := $(LEAVES) $(FILLS)
CONFIGS := signoff/leaves.toml signoff/adder.toml

GDS := $(DRAWN:%=build/gds/%.gds)
MAG := $(DRAWN:%=build/mag/%.mag)
LEF := $(DRAWN:%=build/lef/%.lef) build/lef/ignel_ncl_site.lef
CDL := $(DRAWN:%=build/cdl/%.cdl)
VERILOG := $(DRAWN:%=build/verilog/%.v)
SHEETS := $(DRAWN:%=build/datasheets/%.md)
SVGS := $(DRAWN:%=build/datasheets/%.svg)
# Liberty corners: tt and ss of the locked limits, ff of signoff/leaves.toml (the order ignel.char reads them in)
CORNERS := tt ss ff
LIBS := $(CORNERS:%=build/lib/ignel_ncl__%.lib)
COMMITTED_LIBS := $(CORNERS:%=lib/ignel_ncl__%.lib)

.PHONY: all leaves views cells order reports height plugs signoff test extracted clean routed lib routed-link
.SECONDARY:

all: leaves $(MAG) $(LEF) $(CDL) $(VERILOG) $(SHEETS) $(SVGS) slices reports

leaves: $(GDS)

FLOW := ignel/netlist.py ignel/rules.py ignel/plan.py ignel/order.py ignel/route.py ignel/draw.py
# the switch-level check that runs before each leaf is drawn
CHECK := ignel/threshold.py ignel/switch.py

# one plan (order + route) and one GDS a leaf; the netlist is checked at switch level against its
# threshold function before it is drawn
build/plan/%.json build/gds/%.gds: cells/%.spice rules/sky130A.toml $(FLOW) $(CHECK)
	$(PYTHON) -m ignel threshold --check $*
	$(PYTHON) -m ignel draw $* --out build/gds/$*.gds

# fill leaves: no devices, so no plan; checked for their ports and no device
build/gds/ignel_ncl__fill_%.gds: cells/ignel_ncl__fill_%.spice rules/sky130A.toml $(FLOW) $(CHECK)
	$(PYTHON) -m ignel threshold --check ignel_ncl__fill_$*
	$(PYTHON) -m ignel draw ignel_ncl__fill_$* --out $@

build/lef/ignel_ncl__fill_%.lef: build/gds/ignel_ncl__fill_%.gds ignel/views/lef.py
	$(PYTHON) -m ignel views lef ignel_ncl__fill_$* --out build

# Magic needs the kit: without PDK_ROOT, or with one that holds no sky130A, the rule stops with one line
# (Magic would read the GDS with no technology and save an empty .mag). mag.tcl loads the kit itself and
# fails in one line "mag.tcl: ..."; that line is shown (the whole log when there is none), and no .mag is left.
build/mag/%.mag: build/gds/%.gds magic/mag.tcl
	@test -n "$(PDK_ROOT)" || { echo "$@: PDK_ROOT is not set (the folder that holds sky130A)" >&2; exit 1; }
	@test -f "$(MAGIC_RC)" || { echo "$@: PDK_ROOT=$(PDK_ROOT) holds no sky130A (no $(MAGIC_RC))" >&2; exit 1; }
	@mkdir -p build/mag
	@rm -f $@
	CELL=$* GDS=$< MAG=$@ magic -dnull -noconsole -norcfile magic/mag.tcl > build/mag/$*.log 2>&1 && test -s $@ || \
	  { rm -f $@; grep '^mag.tcl: ' build/mag/$*.log >&2 || cat build/mag/$*.log >&2; exit 1; }

build/lef/ignel_ncl_site.lef: rules/sky130A.toml ignel/views/write.py ignel/views/lef.py
	$(PYTHON) -m ignel views site --out build

build/lef/%.lef: build/plan/%.json ignel/views/lef.py
	$(PYTHON) -m ignel views lef $* --out build

build/cdl/%.cdl: cells/%.spice ignel/views/cdl.py
	$(PYTHON) -m ignel views cdl $* --out build

build/datasheets/%.md: build/gds/%.gds ignel/views/datasheet.py ignel/char.py $(COMMITTED_LIBS)
	$(PYTHON) -m ignel views datasheet $* --out build

# the datasheet's layout drawing, from the GDS
build/datasheets/%.svg: build/gds/%.gds ignel/views/datasheet.py
	$(PYTHON) -m ignel views svg $* --out build

build/verilog/%.v: cells/%.spice ignel/views/verilog.py ignel/char.py lib/ignel_ncl__tt.lib
	$(PYTHON) -m ignel views verilog $* --out build

# fill leaves: supply ports only, no specify block, so no Liberty read
build/verilog/ignel_ncl__fill_%.v: cells/ignel_ncl__fill_%.spice ignel/views/verilog.py
	$(PYTHON) -m ignel views verilog ignel_ncl__fill_$* --out build

# The routed block of leaves (architecture, section 8).
# OpenROAD on the committed leaf LEFs (lef/, so `make views` first when a leaf changes), then the leaves'
# GDS merged under the DEF's wires. route.tcl exits 1 on any router violation, before writing 6_final.*.

ROUTED := build/block/6_final.odb build/block/6_final.def build/block/6_final.v

.PHONY: routed
routed: build/block/6_final.gds

$(ROUTED) &: block/route.tcl block/figures.tcl block/ncl_bit.v lef/ignel_ncl_site.lef $(DRAWN:%=lef/%.lef)
	@mkdir -p build/block
	openroad -no_init -exit block/route.tcl > build/block/route.log 2>&1 || (tail -30 build/block/route.log; exit 1)
	@grep -v '^#' build/block/figures.txt

build/block/6_final.gds: build/block/6_final.def block/merge_gds.py $(GDS)
	$(PYTHON) block/merge_gds.py --def build/block/6_final.def --gds-folder build/gds --out $@

# the routed netlist (fill leaves included) simulated in Icarus on verilog/*.v, and linked by OpenSTA against
# lib/*.lib with every instance's master found; any tool warning or error fails (block/routed_link.py)
routed-link: build/block/6_final.v block/routed_link.py block/routed_bench.v block/link.tcl \
  $(DRAWN:%=verilog/%.v) $(COMMITTED_LIBS)
	$(PYTHON) block/routed_link.py

# The bit slice (architecture, section 6): its netlist views from the adder's logic, the placement ILP, the placed
# DEF and GDS (the placed GDS judged by signoff in drc only), the routed slice (slices/route.tcl: OpenROAD on the
# fixed placement, the straps via'd to every rail), its GDS (the leaves' GDS under the DEF's wires, every port
# labelled), .mag and LEF, the routed GDS judged by signoff in drc only (throwaway configurations written beside
# them), and reports/slice.md; the two-bit stack (its netlist views, GDS and LEF) and the LVS schematics of both, which
# signoff/adder.toml judges. `make slices`.
SLICE := ignel_add4_bit
# the two-bit stack: two bit slices abutted, the upper one not flipped (signoff/adder.toml judges both)
STACK := ignel_add4_bit2
SPEC_SRC := specs/add4.toml ignel/spec.py rules/sky130A.toml $(DRAWN:%=lef/%.lef)
ROUTED_SLICE := build/slices/$(SLICE).routed.def build/slices/$(SLICE).routed.odb build/slices/route_figures.txt

.PHONY: slices slice-views slice-lvs
slices: slice-views slice-lvs build/slices/$(SLICE).def build/slices/drc.txt build/slices/slice.md \
  build/slices/route_check.txt build/slices/$(SLICE).gds build/mag/$(SLICE).mag build/lef/$(SLICE).lef \
  build/slices/$(STACK).gds build/lef/$(STACK).lef
slice-views: build/verilog/$(SLICE).v build/cdl/$(SLICE).cdl build/verilog/$(STACK).v build/cdl/$(STACK).cdl

build/verilog/$(SLICE).v build/cdl/$(SLICE).cdl build/verilog/$(STACK).v build/cdl/$(STACK).cdl &: ignel/slice.py $(SPEC_SRC)
	$(PYTHON) -m ignel slice --out build

# the schematics signoff's lvs compares with: each cell's subcircuit and every one under it, the leaves' from cells/
slice-lvs: build/lvs/$(SLICE).spice build/lvs/$(STACK).spice

build/lvs/$(SLICE).spice build/lvs/$(STACK).spice &: ignel/slice.py $(SPEC_SRC) $(LEAVES:%=cells/%.spice)
	$(PYTHON) -m ignel slice --schematic --out build

# the stack's GDS: two references of a label-free copy of the routed slice, the stack's labels in its top cell
build/slices/$(STACK).gds: build/slices/$(SLICE).gds ignel/views/stack.py ignel/slice.py $(SPEC_SRC)
	$(PYTHON) -m ignel views stack-gds --slice $< --out $@

# the stack's LEF (CLASS BLOCK) read from its GDS by the block LEF writer; `make views` copies it to lef/
build/lef/$(STACK).lef: build/slices/$(STACK).gds ignel/views/stack.py ignel/views/block_lef.py ignel/slice.py $(SPEC_SRC)
	$(PYTHON) -m ignel views stack-lef --gds $< --out $@

# the slice's extracted netlist that its benches simulate (flat, the schematic's port order; architecture, section 5)
build/extracted/$(SLICE).spice: build/slices/$(SLICE).gds build/lvs/$(SLICE).spice signoff/adder.toml
	signoff extract signoff/adder.toml $(SLICE)

build/slices/$(SLICE).place.json: ignel/place.py ignel/slice.py $(SPEC_SRC)
	$(PYTHON) -m ignel place --out $@

build/slices/$(SLICE).def build/slices/$(SLICE).placed.gds build/slices/placed.toml &: \
  build/slices/$(SLICE).place.json ignel/views/placed.py signoff/adder.limits.toml $(GDS)
	$(PYTHON) -m ignel views placed --placement $< --out build/slices

# signoff's drc of the placed leaves and fills (leaves abut, rows share rails); the verdict line is kept
build/slices/drc.txt: build/slices/$(SLICE).placed.gds build/slices/placed.toml build/cdl/$(SLICE).cdl
	set -o pipefail && signoff run build/slices/placed.toml --only drc -v 2>&1 | tee $@.part
	mv $@.part $@

# OpenROAD routes the placed DEF on the committed leaf LEFs (lef/, so `make views` first when a leaf changes);
# route.tcl exits 1 on any router violation, before writing the routed DEF and ODB
$(ROUTED_SLICE) &: build/slices/$(SLICE).def slices/route.tcl slices/figures.tcl block/figures.tcl \
  lef/ignel_ncl_site.lef $(DRAWN:%=lef/%.lef)
	openroad -no_init -exit slices/route.tcl > build/slices/route.log 2>&1 || (tail -30 build/slices/route.log; exit 1)

# the run's figures beside their second count from the routed DEF (fails where they part)
build/slices/route_check.txt: build/slices/route_figures.txt build/slices/$(SLICE).routed.def slices/figures.py
	$(PYTHON) slices/figures.py build/slices/route_figures.txt build/slices/$(SLICE).routed.def > $@.part
	mv $@.part $@
	@cat $@

# the leaves' own GDS under the routed DEF's wires, vias and straps; pins labelled by net, the straps by VPWR, VGND
build/slices/$(SLICE).gds: build/slices/$(SLICE).routed.def block/merge_gds.py $(GDS) lef/ignel_ncl_site.lef \
  $(DRAWN:%=lef/%.lef)
	$(PYTHON) block/merge_gds.py --def $< --gds-folder build/gds --out $@ --supply-pins met2

# Magic's view of the routed slice, as the leaves' (the .mag uses the leaves' .mag beside it)
build/mag/$(SLICE).mag: build/slices/$(SLICE).gds magic/mag.tcl $(MAG)
	@test -n "$(PDK_ROOT)" || { echo "$@: PDK_ROOT is not set (the folder that holds sky130A)" >&2; exit 1; }
	@test -f "$(MAGIC_RC)" || { echo "$@: PDK_ROOT=$(PDK_ROOT) holds no sky130A (no $(MAGIC_RC))" >&2; exit 1; }
	@mkdir -p build/mag
	@rm -f $@
	CELL=$(SLICE) GDS=$< MAG=$@ magic -dnull -noconsole -norcfile magic/mag.tcl > build/mag/$(SLICE).log 2>&1 && test -s $@ || \
	  { rm -f $@; grep '^mag.tcl: ' build/mag/$(SLICE).log >&2 || cat build/mag/$(SLICE).log >&2; exit 1; }

# the routed slice's LEF (CLASS BLOCK) read from its GDS; `make views` copies it to lef/
build/lef/$(SLICE).lef: build/slices/$(SLICE).gds ignel/views/block_lef.py ignel/slice.py specs/add4.toml
	$(PYTHON) -m ignel views blocklef --gds $< --spec specs/add4.toml --out $@

# the metal-only supply check (finding R17): every VPWR and VGND rail piece of the routed slice and the two-bit
# stack reaches its strap on li1, mcon, met1, via and met2 alone (no licon: no path through a tap or the substrate)
.PHONY: rails
rails: build/slices/$(SLICE).gds build/slices/$(STACK).gds ignel/rails.py
	$(PYTHON) -m ignel rails build/slices/$(SLICE).gds --cell $(SLICE)
	$(PYTHON) -m ignel rails build/slices/$(STACK).gds --cell $(STACK)

# the slice report; `make reports` copies it to reports/slice.md (signoff's rebuilt check compares the two)
build/slices/slice.md: build/slices/$(SLICE).place.json build/slices/$(SLICE).def ignel/place.py
	$(PYTHON) -m ignel place --report $@ --placement build/slices/$(SLICE).place.json --def build/slices/$(SLICE).def

# the netlist signoff simulates (architecture, section 5)
build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/leaves.toml $*

extracted: $(DRAWN:%=build/extracted/%.spice)

# committed views: copies of the built ones (signoff's rebuilt check compares them)
views: $(LEF) $(CDL) $(VERILOG) $(SHEETS) $(SVGS) slice-views build/lef/$(SLICE).lef build/lef/$(STACK).lef
	@mkdir -p lef cdl verilog datasheets
	cp $(LEF) build/lef/$(SLICE).lef build/lef/$(STACK).lef lef/
	cp $(CDL) build/cdl/$(SLICE).cdl build/cdl/$(STACK).cdl cdl/
	cp $(VERILOG) build/verilog/$(SLICE).v build/verilog/$(STACK).v verilog/
	cp $(SHEETS) $(SVGS) datasheets/

cells:
	$(PYTHON) -m ignel threshold --all

reports: reports/order.md reports/route.md reports/leaves.md build/slices/slice.md
	cp build/slices/slice.md reports/slice.md

# every leaf's size, delay and energy (README's leaf table), from the committed LEF and Liberty and the saved plans
reports/leaves.md: $(LEAVES:%=lef/%.lef) $(CORNERS:%=lib/ignel_ncl__%.lib) $(LEAVES:%=build/plan/%.json) \
  ignel/views/datasheet.py ignel/views/write.py ignel/char.py
	$(PYTHON) -m ignel views table --out .

reports/order.md: $(LEAVES:%=cells/%.spice) ignel/order.py ignel/enumerate.py reports/height.md
	$(PYTHON) -m ignel order --all --report $@ --height reports/height.md

# the leaf height study: every leaf routed at 12, 11, 10 and 9 tracks, one process a leaf (make -j8 height);
# slow, so not part of `all`
HEIGHTS := 12,11,10,9
build/height/%.json: cells/%.spice rules/sky130A.toml $(FLOW)
	$(PYTHON) -m ignel route --study $(HEIGHTS) --json $@ $*

height: $(LEAVES:%=build/height/%.json)
	$(PYTHON) -m ignel route --study-report reports/height.md $^

reports/route.md: $(LEAVES:%=build/plan/%.json)
	$(PYTHON) -m ignel route --report $@ $(LEAVES)

plugs: $(GDS) $(CDL)
	@for c in $(DRAWN); do $(PYTHON) -m ignel plugs $$c --gds build/gds/$$c.gds --cdl build/cdl/$$c.cdl || exit 1; done

signoff: $(GDS) $(LEF) $(CDL) $(VERILOG) slices build/block/6_final.odb build/block/6_final.gds $(LIBS)
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

# pytest and each signoff run are teed into build/test/ (emptied first), and ignel.summary reads them
# back; pipefail keeps a failing pytest or signoff failing the target through the tee
test: $(GDS) $(LEF) $(CDL) $(VERILOG) $(SHEETS) $(SVGS) slices build/block/6_final.odb build/block/6_final.gds $(LIBS)
	@rm -rf build/test && mkdir -p build/test
	set -o pipefail && $(PYTHON) -m pytest -q 2>&1 | tee build/test/pytest.txt
	$(MAKE) --no-print-directory plugs
	$(MAKE) --no-print-directory rails
	$(MAKE) --no-print-directory routed-link
	$(PYTHON) -m ignel order --all
	@set -o pipefail && for c in $(CONFIGS); do signoff run $$c 2>&1 | tee build/test/$$(basename $$c .toml).signoff.txt || exit 1; done
	@echo "== signoff/pending: open items (no release while it holds a row)"
	@awk '!/^#/ && !/^ *$$/' signoff/pending
	@$(PYTHON) -m ignel.summary build/test $(CONFIGS)

clean:
	rm -rf build

# Characterisation and Liberty (architecture, section 5). One ngspice process per cell, corner and run (an arc, or the leakage states),
# so `make -j8 lib` spreads the runs over the cores, and a change to one leaf remakes only its runs,
# its fragments and the merged libraries (design review, finding R11).

# CELL.RUN for every run of every leaf: ignel_ncl__th22_1.A_rise ... ignel_ncl__th22_1.leakage
CHAR_RUNS := $(shell $(PYTHON) -m ignel char --list)
CHAR_SRC := ignel/char.py ignel/threshold.py
# the cell of a run stem CELL/RUN, and the run files of cell $(1) at corner $(2)
char_cell = $(patsubst %/,%,$(dir $(1)))
char_runs = $(patsubst %,build/char/$(2)/%.json,$(subst .,/,$(filter $(1).%,$(CHAR_RUNS))))

.SECONDEXPANSION:

# a corner's process, vdd and temp as ignel.char reads them from the locked limits and signoff/leaves.toml;
# rewritten only when they change, so that an edit elsewhere in signoff/leaves.toml remakes no run
build/corner/%.txt: signoff/leaves.limits.toml signoff/leaves.toml ignel/char.py
	$(PYTHON) -m ignel char --corner $* --stamp $@

# the rules of one corner $(1) (written once, made for each of CORNERS below)
define corner_rules
# one run: build/char/$(1)/CELL/RUN.json, beside its deck (.sp) and ngspice log (.log)
build/char/$(1)/%.json: build/extracted/$$$$(call char_cell,$$$$*).spice $(CHAR_SRC) build/corner/$(1).txt
	$$(PYTHON) -m ignel char $$(call char_cell,$$*) --corner $(1) --run $$(notdir $$*)

# a leaf's Liberty fragment (its area from the built LEF)
build/lib/%.$(1).lib: $$$$(call char_runs,$$$$*,$(1)) build/lef/%.lef
	$$(PYTHON) -m ignel char $$* --corner $(1)

# a fill leaf's Liberty fragment: area (from the built LEF) and supply pins, no run
$(FILLS:%=build/lib/%.$(1).lib): build/lib/%.$(1).lib: build/lef/%.lef ignel/views/liberty.py ignel/char.py build/corner/$(1).txt
	$$(PYTHON) -m ignel views liberty $$* --corner $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# one library per corner: ignel.char's header, the nine fragments and the fill leaves' (a static pattern, so
# that it cannot take a fragment build/lib/ignel_ncl__X.tt.lib for a library)
$(LIBS): build/lib/ignel_ncl__%.lib: $(LEAVES:%=build/lib/%.$$*.lib) \
  $(FILLS:%=build/lib/%.$$*.lib) ignel/char.py ignel/views/liberty.py build/corner/%.txt
	$(PYTHON) -m ignel views liberty --merge --corner $*

# committed libraries: copies of the built ones (signoff's rebuilt check compares them)
lib: $(LIBS)
	@mkdir -p lib
	cp $^ lib/

# The leaf sizing study (reports/sizing.md): TH23, TH34w2 and TH22N drawn, extracted and characterised at each
# named sizing of ignel.threshold in its own run folder build/sizing/NAME/; benches/sizing.py runs as many
# processes at a time (one ngspice or CP-SAT run each) as make's -j gives. Slow, so not part of `all`.
SIZING_JOBS = $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),1)
.PHONY: sizing
sizing:
	$(PYTHON) benches/sizing.py run --jobs $(SIZING_JOBS)
	$(PYTHON) benches/sizing.py report --out reports/sizing.md
