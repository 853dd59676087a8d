# blstash: the words users type.
#   make setup           .venv (Python 3.12) with the pinned packages, by uv
#   make rules-probe     the kit's KLayout deck confirms every rule value the generator uses
#   make cells           every cell's GDS, LEF, SPICE and Verilog (function only) into build/
#   make lib             extract every drawn cell (signoff extract), characterise it at each corner:
#                        build/lib/CORNER/blstash_CORNER.lib, Verilog with specify delays
#   make build           cells, then lib
#   make compare         characterise the kit's sg13g2_and2_1 the same way and compare its
#                        tables with the kit's Liberty (median error of delays and slews)
#   make compare-latch   characterise the kit's sg13g2_dlhq_1 the same way, for the latch's
#                        datasheet (build/char/kit/CORNER/sg13g2_dlhq_1.lib); not in CI
#   make oracle          prove each balloon's claims (recover 2, 3 and 4; RECOVER=4 for one)
#                        by explicit search and z3: build/oracle/balloon_rN.json; recover 4
#                        as bl_rdff_r4_x1's, with the choice of its read node
#                        (build/oracle/bl_rdff_r4_x1.json)
#   make upset           the upset engine's CI run: the paper's lists on bl_rlat_r4_x1 at ss
#                        (build/upset/CELL/LISTS/CORNER.csv); signoff's fault
#                        upset_sense_reversed strikes them at tt, and its benches upset_r2 and
#                        upset_r2_control strike bl_rlat_r2_x1's lists
#   make upset-paper     the paper's lists at UPSET_CORNERS (tt ss)
#   make upset-r2        every 1- and 2-node list and every control list of bl_rlat_r2_x1 on
#                        build/extracted's netlist, else its schematic (R2_NETLIST=... names
#                        another), at tt and ss; not in CI
#   make upset-oracle    every 1- to 3-node set of the 8-CE balloon at tt, beside the
#                        oracle's verdicts (doc/upset_oracle_r2.md); not in CI
#   make qcrit           critical charges of every balloon node and of sg13g2_dlhq_1's
#                        storage nodes at tt (doc/upset_qcrit.md); not in CI
#   make upset-full      every 1- to 4-node set of the 24-CE balloon at tt and ss; not in CI
#   make retention       the retention bench on bl_rdff_r4_x1's schematic (signoff sim, with the
#                        drawn cells' schematics too) at RETENTION_CORNERS (tt ss), printing
#                        every figure; fails when a binding row is missed (the signoff run
#                        holds the flop's schematic to the same rows)
#   make pex2            a second extraction of bl_rlat_r2_x1, by KLayout-PEX, from its GDS in
#                        build/gds (make cells first): build/pex2/bl_rlat_r2_x1.spice; not in CI
#   make upset-extractions
#                        pex2, then bl_rlat_r2_x1's 1- and 2-node lists and critical charges at
#                        tt and ss on its schematic, signoff's Magic extraction and KLayout-PEX's,
#                        side by side (doc/upset_extraction.md); not in CI
#   make sizing          the balloon's CE and TG widths on a small grid (doc/balloon_sizing.md);
#                        not in CI
#   make block           the routed block (block/) from the cells in build/: ORFS on
#                        ihp-sg13g2 with pdngen's switches, then the block's odb checks;
#                        results in build/block/ (BLOCK_TO=place stops after placement)
#   make place           search the balloon latches' slot orders: build/place/CELL.order, which
#                        the committed src/blstash/cells/CELL.order must equal
#   make views           build and place, then copy what is committed (lef/, spice/, verilog/,
#                        lib/, the slot orders)
#   make drc lvs pex     signoff's checks of the drawn cells (signoff runs them; nothing here parses)
#   make test            pytest alone
#   make check           the test command: pytest, the oracle, the upset runs, the rules probe, the
#                        slot orders, a fresh build, compare, the whole signoff run
#   make signoff         the whole sign-off run
# Python 3.12: pyenv's build on the machine image; PY312=... names another.
PY312   ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV    := .venv
PY      := $(VENV)/bin/python
UV      := $(VENV)/bin/uv
CONFIG  := signoff/blstash.toml

# Pinned: requirements.in names gdsfactory 9.51.0 and what the package imports;
# requirements.lock pins them with everything they pull in. ihp-gdsfactory 2.0.1 comes
# without its dependencies.
UV_PIN      := uv==0.9.30
IHP_GF      := ihp-gdsfactory==2.0.1

.PHONY: setup lock cells lib build compare compare-latch oracle place retention test-retention test-others upset upset-paper upset-r2 upset-oracle qcrit upset-full sizing block block-finish views rules-probe drc lvs pex test check signoff clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml requirements.lock Makefile
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(UV_PIN)
	$(UV) pip install --python $(PY) -r requirements.lock
	$(UV) pip install --python $(PY) --no-deps $(IHP_GF)
	# the package itself from src/, with no build backend fetched from a registry
	echo "$(CURDIR)/src" > $$($(PY) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/blstash-src.pth
	printf '#!%s\nfrom blstash.cli import main\nraise SystemExit(main())\n' "$(CURDIR)/$(PY)" > $(VENV)/bin/blstash
	chmod +x $(VENV)/bin/blstash
	touch $@

# renew the pins after a change of requirements.in
lock: $(VENV)/.done
	$(UV) pip compile --python-version 3.12 --custom-compile-command "make lock" requirements.in -o requirements.lock

# the kit cell whose Liberty checks the characteriser
KIT_CELL := sg13g2_and2_1

cells: setup
	$(VENV)/bin/blstash build --all --out build/

# the cells with a layout; bl_rdff_r4_x1 has only its schematic so far
DRAWN := bl_iso_and_x1 bl_hdrsw_x2 bl_rlat_r2_x1

lib: setup
	signoff extract $(CONFIG) $(DRAWN)
	$(VENV)/bin/blstash char --all --out build/

build: cells
	$(MAKE) --no-print-directory lib

compare: setup
	signoff extract $(CONFIG) $(KIT_CELL)
	$(VENV)/bin/blstash char --kit $(KIT_CELL) --out build/

# the kit's latch by the same engine, for bl_rlat_r2_x1's datasheet; not in CI
KIT_LATCH := sg13g2_dlhq_1
compare-latch: setup
	signoff extract $(CONFIG) $(KIT_LATCH)
	$(VENV)/bin/blstash char --kit $(KIT_LATCH) --out build/

# the balloons `make oracle` proves; the paper's QNU lists go with recover 4
RECOVER ?= 2 3 4
PAPER_LISTS := tests/cases/r4_paper_qnu.txt

oracle: setup
	@rc=0; for n in $(RECOVER); do \
	  subject="--recover $$n"; [ $$n = 4 ] && subject="bl_rdff_r4_x1 --lists $(PAPER_LISTS)"; \
	  $(VENV)/bin/blstash oracle $$subject --out build/ || rc=1; \
	done; exit $$rc

# the upset engine on the balloons' schematics (the extracted netlists once drawn)
BLSTASH := $(VENV)/bin/blstash
UPSET_CORNERS ?= tt ss
R2_LISTS := tests/cases/r2_lists.txt
R2_CONTROL := tests/cases/r2_control_lists.txt

upset-paper: setup
	$(BLSTASH) upset bl_rlat_r4_x1 --corner $(UPSET_CORNERS) --lists $(PAPER_LISTS)

# ss only: the fault upset_sense_reversed strikes the same lists at tt in signoff's clean
# copy, and no list set runs twice in CI
upset: setup
	$(BLSTASH) upset bl_rlat_r4_x1 --corner ss --lists $(PAPER_LISTS)

# signoff's benches strike the same lists on the extracted netlist in CI
R2_NETLIST ?=
upset-r2: setup
	$(BLSTASH) upset bl_rlat_r2_x1 --corner $(UPSET_CORNERS) --lists $(R2_LISTS) $(if $(R2_NETLIST),--netlist $(R2_NETLIST))
	$(BLSTASH) upset bl_rlat_r2_x1 --corner $(UPSET_CORNERS) --lists $(R2_CONTROL) $(if $(R2_NETLIST),--netlist $(R2_NETLIST))

upset-oracle: setup
	$(BLSTASH) upset bl_rlat_r2_x1 --corner tt --lists tests/cases/r2_sets3.txt
	$(PY) tools/upset_table.py oracle doc/upset_oracle_r2.md build/upset/bl_rlat_r2_x1/r2_sets3/tt.csv

qcrit: setup
	signoff extract $(CONFIG) sg13g2_dlhq_1
	$(BLSTASH) upset --kit sg13g2_dlhq_1 --qcrit --corner tt
	$(BLSTASH) upset bl_rlat_r2_x1 --qcrit --corner tt
	$(BLSTASH) upset bl_rlat_r4_x1 --qcrit --corner tt
	$(PY) tools/upset_table.py qcrit doc/upset_qcrit.md build/upset/sg13g2_dlhq_1/qcrit/tt.csv \
	  build/upset/bl_rlat_r2_x1/qcrit/tt.csv build/upset/bl_rlat_r4_x1/qcrit/tt.csv

upset-full: setup
	mkdir -p build/upset
	$(PY) tools/upset_lists.py --r4-sets4 build/upset/
	$(BLSTASH) upset bl_rlat_r4_x1 --corner $(UPSET_CORNERS) --lists build/upset/r4_sets4.txt

sizing: setup
	signoff extract $(CONFIG) sg13g2_dlhq_1
	$(PY) tools/balloon_sizing.py --out build/sizing --doc doc/balloon_sizing.md

# the routed block: ORFS reads block/config.mk; the odb checks read its always-on ports from it
FLOW_HOME  ?= /opt/orfs/flow
BLOCK_CORES ?= $(shell nproc)
ORFS       := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
              WORK_HOME=$(CURDIR)/build/block/work NUM_CORES=$(BLOCK_CORES)
BLOCK_RUN  := build/block/work/results/ihp-sg13g2/bl_block/base
BLOCK_CELLS := build/lef/bl_site.lef $(foreach c,$(DRAWN),build/lef/$(c).lef build/gds/$(c).gds) \
              build/lib/tt/blstash_tt.lib build/lib/ss/blstash_ss.lib
BLOCK_TO   ?= finish
block_check = set -f; $(VENV)/bin/blstash block-check $(1) --switch $$($(ORFS) -s print-BLOCK_SWITCH | sed 's/^[^:]*: *//') \
              --always-on $$($(ORFS) -s print-BLOCK_ALWAYS_ON | sed 's/^[^:]*: *//')

block: setup
	@for f in $(BLOCK_CELLS); do [ -f $$f ] || { echo "block: $$f is missing: make build first"; exit 2; }; done
	rm -rf build/block
	$(ORFS) floorplan
	@$(call block_check,$(BLOCK_RUN)/2_floorplan.odb --stage pdn)
	$(ORFS) place
	@$(call block_check,$(BLOCK_RUN)/3_place.odb --stage place)
	@[ "$(BLOCK_TO)" = place ] || $(MAKE) --no-print-directory block-finish

block-finish:
	$(ORFS) finish
	cp $(BLOCK_RUN)/6_final.odb $(BLOCK_RUN)/6_final.gds build/block/
	@$(call block_check,build/block/6_final.odb --stage final --report build/block/report.txt \
	  --metrics build/block/work/logs/ihp-sg13g2/bl_block/base)

# the balloon latches' slot orders (a search of about half a minute on four cores)
PLACED := bl_rlat_r2_x1

place: setup
	@for c in $(PLACED); do $(VENV)/bin/blstash place $$c --out build/ || exit 1; done

views: build place
	cp build/place/*.order src/blstash/cells/
	cp build/lef/*.lef lef/
	cp build/spice/*.spice spice/
	cp build/verilog/*.v verilog/
	cp build/lib/tt/blstash_tt.lib build/lib/ss/blstash_ss.lib lib/

rules-probe: setup
	$(VENV)/bin/blstash rules --probe --out build/rules

drc:
	signoff run $(CONFIG) --only drc,abutment

lvs:
	signoff run $(CONFIG) --only lvs

pex:
	signoff run $(CONFIG) --only pex

RETENTION_CORNERS ?= tt ss
retention: setup
	@for c in $(RETENTION_CORNERS); do signoff sim $(CONFIG) retention --corner $$c --schematic || exit 1; done

test: setup
	$(PY) -m pytest -q tests

# `make check` runs pytest in two processes, the retention bench's tests apart: CI has two
# cores
RETENTION_TESTS := tests/test_retention_bench.py tests/test_retention_hand.py
test-retention: setup
	$(PY) -m pytest -q $(RETENTION_TESTS)
test-others: setup
	$(PY) -m pytest -q tests $(addprefix --ignore=,$(RETENTION_TESTS))

# each step's wall time is appended to $(TIMES) (doc/ci-budget.md)
TIMES ?= build/check-times.txt
timed = t0=$$(date +%s); $(2); rc=$$?; echo "$(1) $$(( $$(date +%s) - t0 )) s" | tee -a $(TIMES); exit $$rc

check: setup
	@mkdir -p build
	@$(call timed,pytest,$(MAKE) --no-print-directory -j2 test-others test-retention)
	@$(call timed,oracle,$(MAKE) --no-print-directory oracle)
	@$(call timed,upset,$(MAKE) --no-print-directory upset)
	@$(call timed,rules-probe,$(MAKE) --no-print-directory rules-probe)
	@$(call timed,place,$(MAKE) --no-print-directory place)
	@rm -rf build/gds build/lef build/spice build/verilog build/extracted build/lib build/char
	@$(call timed,cells,$(MAKE) --no-print-directory cells)
	@$(call timed,lib,$(MAKE) --no-print-directory lib)
	@$(call timed,compare,$(MAKE) --no-print-directory compare)
	@$(call timed,block,$(MAKE) --no-print-directory block)
	@$(call timed,signoff,signoff run $(CONFIG))

signoff:
	signoff run $(CONFIG)

# a second extraction of the latch by KLayout-PEX (build/pex2), and the upset study on three
# netlists of the cell: its schematic, signoff's Magic extraction and KLayout-PEX's
# (doc/upset_extraction.md); not in CI
.PHONY: pex2 upset-extractions
PEX2_CELL := bl_rlat_r2_x1
STUDY := build/upset/extraction
STUDY_CORNERS ?= tt ss
STUDY_LISTS := tests/cases/r2_lists.txt
study = $(VENV)/bin/blstash upset $(PEX2_CELL) --corner $(STUDY_CORNERS) --out $(STUDY)/$(1) $(2) --lists $(STUDY_LISTS) \
        && $(VENV)/bin/blstash upset $(PEX2_CELL) --corner $(STUDY_CORNERS) --out $(STUDY)/$(1) $(2) --qcrit

pex2: setup
	$(PY) tools/pex2.py extract $(PEX2_CELL) --gds build/gds/$(PEX2_CELL).gds --out build/pex2

upset-extractions: pex2
	signoff extract $(CONFIG) $(PEX2_CELL)
	$(PY) tools/pex2.py match $(PEX2_CELL) build/extracted/$(PEX2_CELL).spice
	# the schematic: an --extracted folder that holds no netlist of the cell
	$(call study,schematic,--extracted $(STUDY)/schematic)
	$(call study,magic,--extracted build/extracted)
	$(call study,kpex,--netlist build/pex2/$(PEX2_CELL).spice)
	$(PY) tools/upset_table.py extraction doc/upset_extraction.md $(notdir $(STUDY_LISTS:.txt=)) \
	  schematic=$(STUDY)/schematic/upset/$(PEX2_CELL) Magic=$(STUDY)/magic/upset/$(PEX2_CELL) \
	  KLayout-PEX=$(STUDY)/kpex/upset/$(PEX2_CELL)

clean:
	rm -rf build
