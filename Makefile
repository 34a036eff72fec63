# ELM Broadband: make targets.
#   make test   what CI runs: the drawn leaves, the measurement code's tests, then the
#               whole sign-off of the amplifier and of each drawn leaf
#   make run    the drawn leaves, then the main benches at tt through `signoff sim`, and their table
#   make pytest the measurement code's tests alone
#   make results  after a whole run: the README's tables, doc/curves.png and doc/model_noise.png
#   make datasheet  after a whole run: doc/datasheet.md (tools/datasheet.py), with
#               `make codes` (the ac and noise benches at every R_F code and corner)
#   make crossings  the crossings (signoff/crossings.toml), once, outside CI; doc/crossings.md
#   make layout the drawn leaves (build/layout/elm_core.gds, elm_bias.gds, elm_balun.gds)
#   make wiring the extracted capacitance between the leaves, into the README
#   make pictures  the leaves' pictures (doc/LEAF_layout.png)
#   make reach  the joint study of NF, S11, IIP3, the stack and the power (doc/nf_reach.md)
#   make xload  x's capacitance by part on the extracted core (doc/x_load.md)
#   make im3split  the core's third-order product split by mechanism at ss_cold and ss_hot
#               (scratch decks under build/im3, table for doc/core_im3.md)
CONFIG   := signoff/elm.toml
LEAF_CONFIGS := signoff/elm_core.toml signoff/elm_bias.toml signoff/elm_balun.toml
CORNER   ?= tt
BENCHES  := ac noise iip3 headroom startup tran stability rfmap bias_loop
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk

# the corner names of a configuration or limits file, in its order
corners = $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('$(1)','rb'))['corner']))")
ALL_CORNERS = $(call corners,signoff/elm.limits.toml)

.PHONY: test pytest signoff run dc results codes datasheet pending clean crossings layout reach im3split xload wiring pictures

test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, whole, even when one before it fails; any failing fails
signoff: layout
	@rc=0; \
	for c in $(CONFIG) $(LEAF_CONFIGS); do signoff run $$c || rc=1; done; \
	exit $$rc

pending:
	@cat signoff/pending

# each bench into its own folder, its output and signoff's exit status to build/run/BENCH.log;
# every bench runs, then the table (tools/results_table.py) fails the target when one gave no
# result (SIGNOFF ERROR, no figures, a row not measured). A row that misses ran: `signoff sim`
# exits 1 for it too, so the status alone does not tell the two apart.
RUN_DIR := build/run
run: layout
	@rm -rf $(RUN_DIR)
	@mkdir -p $(RUN_DIR)
	@for b in $(BENCHES); do \
	  echo "== $$b at $(CORNER)"; \
	  { signoff sim $(CONFIG) $$b --corner $(CORNER) --samples 0 --out $(RUN_DIR)/$$b 2>&1; \
	    echo "signoff sim exit $$?"; } | tee $(RUN_DIR)/$$b.log; \
	done
	@echo "== table"
	@$(PYTHON) tools/results_table.py $(foreach b,$(BENCHES),$(RUN_DIR)/$(b).log)

# the extracted capacitance of the nets between the leaves, into the README's wiring table
# (`make layout` extracts each leaf into build/extracted on the way to its merged netlist)
wiring: layout
	$(PYTHON) tools/wiring.py --readme "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- layout design || echo ' with uncommitted changes')"

# the DC point of every named node at the five corners (headroom bench)
dc: layout
	@mkdir -p build/dc
	@for c in $(ALL_CORNERS); do \
	  signoff sim $(CONFIG) headroom --corner $$c --samples 0 > build/dc/$$c.sim.log || exit 1; \
	  cp build/signoff/elm.sim.headroom/spec/headroom/$$c/run.log build/dc/$$c.log; \
	done

# the leaves' pictures for the README (doc/LEAF_layout.png)
pictures: layout
	klayout -zz -r tools/layout_png.py

# rewrite the README's tables from the last whole run and `make dc`
results: dc
	$(PYTHON) tools/results.py
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/model_curves.py

# the joint study (doc/nf_reach.md): the model bench at the corners it reads, each
# into its own folder, then elm/model.py with the transistor figures of
# tools/nf_reach_data.toml
REACH_CORNERS := ss_cold ss_hot ff_hot
reach:
	@mkdir -p build
	@for c in $(REACH_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$c --samples 0 --out build/reach/$$c > build/reach.$$c.log 2>&1 || \
	    { tail -5 build/reach.$$c.log; exit 1; }; \
	done
	$(PYTHON) tools/nf_reach.py

# x's capacitance by part (doc/x_load.md): the model bench at each corner, each into
# its own folder, then tools/x_load.py on its decks
XLOAD_CORNERS := tt ss_hot
xload: layout
	@for c in $(XLOAD_CORNERS); do \
	  echo "== model bench at $$c"; \
	  signoff sim $(CONFIG) model --corner $$c --samples 0 --out build/xload/$$c > build/xload.$$c.log 2>&1 || \
	    { tail -5 build/xload.$$c.log; exit 1; }; \
	done
	$(PYTHON) tools/x_load.py $(foreach c,$(XLOAD_CORNERS),--corner $(c))

# the core's third-order product at fb split by mechanism (doc/core_im3.md): the
# iip3 bench's deck at each slow corner (extracted core), then scratch copies of it
# with one part linearised or held at a time, and the pair's current and density
IM3_CORNERS := ss_cold ss_hot
im3split: layout
	@for c in $(IM3_CORNERS); do \
	  rm -rf build/im3/signoff.$$c; \
	  signoff sim $(CONFIG) iip3 --corner $$c --samples 0 --out build/im3/signoff.$$c || true; \
	  test -f build/im3/signoff.$$c/spec/iip3/$$c/iip3_1.dat || exit 1; \
	done
	$(PYTHON) tools/im3_split.py $(foreach c,$(IM3_CORNERS),--corner $(c))
	$(PYTHON) tools/im3_split.py $(foreach c,$(IM3_CORNERS),--corner $(c)) --sensitivity

# the ac and noise benches at every R_F code and corner, for the datasheet's
# per-code table: each run's figures (post.log) to build/codes/BENCH.CORNER.CODE.log
# and the hashes of the sources they ran on to build/codes/sources.sha256. signoff
# sim exits 1 when a row misses at a code other than 01 (the limits are code 01's),
# so its status is not taken; tools/datasheet.py fails on a figure that is not there. The ac
# bench also runs its rows' own supply and temperature points; their folders are left out.
CODE_BENCHES := ac noise
codes: layout
	@rm -rf build/codes
	@mkdir -p build/codes
	@sha256sum design/*.spice benches/*.sp benches/lib/*.spice $(GDS) > build/codes/sources.sha256
	@for c in $(ALL_CORNERS); do for r in 0 1 2 3; do for b in $(CODE_BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $$c --samples 0 --at rfsel=$$r > build/codes/$$b.$$c.$$r.sim.log 2>&1; \
	  logs=$$(ls build/signoff/elm.sim.$$b/spec/$$b/*/post.log 2>/dev/null | grep -v -e _temp_ -e _vdd_); \
	  [ $$(echo "$$logs" | grep -c post.log) -eq 1 ] || { echo "codes: $$b $$c rfsel=$$r left no single post.log"; exit 1; }; \
	  cp $$logs build/codes/$$b.$$c.$$r.log; \
	done; done; done
	@echo "codes: build/codes/ holds the ac and noise figures at every code and corner"

# write doc/datasheet.md from tools/datasheet_template.md, the last whole run
# (build/signoff/elm, and build/signoff/elm_core for the drawn core's area) and
# `make codes`
datasheet: codes
	$(PYTHON) tools/datasheet.py

# the crossings of the specification's ranges that the locked corners do not
# hold: each block's short benches once at each corner of signoff/crossings.toml;
# every line printed goes to build/crossings/crossings.log, and
# tools/crossings.py writes it into doc/crossings.md (failures too)
CROSS_CORNERS = $(call corners,signoff/crossings.toml)
CROSS_BENCHES := ac noise startup bias_loop headroom
crossings: layout
	@mkdir -p build/crossings
	@rm -f build/crossings/crossings.log
	@for c in $(CROSS_CORNERS); do \
	  for b in $(CROSS_BENCHES); do \
	    signoff sim signoff/crossings.toml $$b --corner $$c --samples 0 2>&1 | tee -a build/crossings/crossings.log; \
	  done; \
	  for r in 0 1 2 3; do \
	    for b in stability rfmap; do \
	      signoff sim signoff/crossings.toml $$b --corner $$c --samples 0 --at rfsel=$$r 2>&1 | tee -a build/crossings/crossings.log; \
	    done; \
	  done; \
	done
	$(PYTHON) tools/crossings.py build/crossings/crossings.log doc/crossings.md

# the drawn leaves: layout/LEAF.tcl run headless in Magic with the kit's device
# generators (layout/draw.tcl holds the painting primitives); each writes
# build/layout/elm_LEAF.gds and .mag (never committed) and its log LEAF.log. A GDS is
# rebuilt only when its script changes, because Magic stamps the time into it and
# the datasheet checks that `make codes` ran on the GDS of the whole run.
LEAVES := core bias balun
GDS := $(foreach b,$(LEAVES),build/layout/elm_$(b).gds)
MERGED := $(foreach b,$(LEAVES),build/merged/elm_$(b).spice)
layout: $(GDS) $(MERGED)
	@for b in $(LEAVES); do grep "^elm_$$b: " build/layout/$$b.log; done

# each leaf's extraction (`signoff extract`, Magic) with its parallel MOS fingers as one
# instance each (tools/merge_fingers.py): the netlist that the configurations simulate
# (their `extracted` keys), since a finger a kit instance made the transients several
# times slower
build/merged/elm_%.spice: build/layout/elm_%.gds $(wildcard design/*.spice) tools/merge_fingers.py
	@mkdir -p build/merged
	@signoff extract signoff/elm_$*.toml elm_$* > build/merged/extract_$*.log 2>&1 || \
	  { tail -5 build/merged/extract_$*.log; exit 1; }
	@$(PYTHON) tools/merge_fingers.py build/extracted/elm_$*.spice $@

build/layout/elm_%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl > build/layout/$*.log 2>&1 </dev/null
	@grep -q "^elm_$*: " build/layout/$*.log || { tail -20 build/layout/$*.log; rm -f $@; exit 1; }

clean:
	rm -rf build
