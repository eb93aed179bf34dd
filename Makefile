XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := krenca_match krenca_aux krenca_follower krenca_bias
NETLISTS := $(LEAVES:%=build/%.spice) build/krenca_core.spice build/krenca_lna.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all netlist layout extract layout-plot characterise test unit model-check signoff clean noise-contributions \
  crossings twotone-extracted compression-extracted model-records datasheet

all: netlist extract characterise

netlist: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several runs start at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# the core's schematic for lvs and for --schematic runs: its level and the three leaves
build/krenca_core.spice: spice/krenca_core.spice build/krenca_match.spice build/krenca_aux.spice build/krenca_follower.spice
	cat $^ > $@

# the top cell's schematic for lvs: its level without the wire loads, which are ideal
# capacitors, then the core and the bias network
build/krenca_lna.spice: spice/krenca_lna.spice build/krenca_core.spice build/krenca_bias.spice
	grep -iv '^c' spice/krenca_lna.spice > $@
	cat build/krenca_core.spice build/krenca_bias.spice >> $@

# every cell is drawn and extracted again on every call, so that no extraction of an older
# drawing is ever simulated; the top cell's LEF is written with its GDS
LAYOUT_VIEWS := krenca_core.gds krenca_core.budget krenca_bias.gds krenca_bias.budget krenca_lna.gds krenca_lna.budget \
  krenca_lna.lef

layout: netlist
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/krenca.tcl > magic.log 2>&1 \
	  || { cat magic.log; exit 1; }
	@for view in $(LAYOUT_VIEWS); do \
	  test -s build/layout/$$view || { cat build/layout/magic.log; echo "layout script wrote no $$view" >&2; exit 1; }; \
	done

# the blocks' extractions and the flat top's, which the wire-load test compares; the
# core's comes without the own extraction that is built from it
extract: netlist layout
	@rm -rf build/extracted build/extracted_own && mkdir -p build/extracted_own
	@for cell in krenca_core krenca_bias; do \
	  signoff extract -D core_extraction= -D bias_extraction= signoff/krenca.toml $$cell || exit 1; \
	  python3 -m krenca.extraction $$cell build/layout/$$cell.budget build/extracted/$$cell.spice \
	    build/extracted_own/$$cell.spice || exit 1; \
	done
	signoff extract signoff/krenca_lna.toml krenca_lna

# the layout pictures of the README, drawn with KLayout's python module
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/krenca_core.gds doc/plots/krenca_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/krenca_bias.gds doc/plots/krenca_bias_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/krenca_lna.gds doc/plots/krenca_lna_layout.png

characterise: netlist extract
	@for bench in ac noise twotone stability tran startup model; do \
	  signoff sim signoff/krenca.toml $$bench --corner $(CORNER) --samples 0 > build/$$bench.$(CORNER).log 2>&1 \
	    || { cat build/$$bench.$(CORNER).log; exit 1; }; \
	  head -n 1 build/$$bench.$(CORNER).log; \
	done

unit: extract
	python3 -m pytest -q tests

# the model's own bench, then two parameter files that must stop it
MODEL_CHECK = iverilog -g2012 -I model -Pkrenca_check.PARAMS=\"$(CURDIR)/$(1)\" \
  -Pkrenca_check.WHITE_PARAMS=\"$(CURDIR)/tests/cases/model_white.params\" \
  -o build/model/$(2).vvp model/krenca_check.sv model/krenca.sv

model-check:
	@mkdir -p build/model
	$(call MODEL_CHECK,tests/cases/model_known.params,check)
	vvp -n build/model/check.vvp > build/model/check.log; status=$$?; cat build/model/check.log; \
	  test $$status -eq 0 && grep -q '^MODEL CHECK PASS' build/model/check.log
	@for case in absent missing; do \
	  $(call MODEL_CHECK,tests/cases/model_$$case.params,$$case) || exit 1; \
	  if vvp -n build/model/$$case.vvp > build/model/$$case.log; then \
	    echo "model check: tests/cases/model_$$case.params did not stop the model" >&2; exit 1; \
	  fi; \
	  grep -q 'FATAL' build/model/$$case.log || { cat build/model/$$case.log; exit 1; }; \
	  echo "model check: tests/cases/model_$$case.params stops the model: $$(grep -o 'krenca: .*' build/model/$$case.log)"; \
	done

signoff: netlist extract
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "signoff run $$config: $$(( $$(date +%s) - start )) s wall time"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: netlist extract unit model-check signoff

clean:
	rm -rf build

# records outside CI

CONTRIBUTIONS_RUN := build/signoff/krenca_extracted_records.sim.noise_contributions/spec/noise_contributions/tt

noise-contributions:
	@mkdir -p build doc
	@failure=; log=; \
	$(MAKE) extract || failure="make extract exited with status $$?, so the noise run was not made"; \
	if [ -z "$$failure" ]; then \
	  log=build/noise_contributions.tt.log; \
	  signoff sim records/krenca_extracted_records.toml noise_contributions --corner tt > $$log 2>&1 \
	    || failure="signoff sim exited with status $$?"; \
	  cat $$log; \
	fi; \
	python3 -m krenca.contributions page doc/noise_contributions.rst $(CONTRIBUTIONS_RUN) --failure "$$failure" $${log:+--log $$log}; \
	echo "wrote doc/noise_contributions.rst"; \
	test -z "$$failure"

crossings: netlist extract
	@for corner in ss_cold_low ff_hot_low ss_res_low ff_res_high; do \
	  for bench in ac tran startup; do \
	    signoff sim records/krenca_crossings.toml $$bench --corner $$corner > build/crossing.$$bench.$$corner.log 2>&1 \
	      || { cat build/crossing.$$bench.$$corner.log; exit 1; }; \
	    head -n 1 build/crossing.$$bench.$$corner.log; \
	  done; \
	done

# the page is written whatever fails, with the failure in place of the table
TWOTONE_RUN := build/signoff/krenca_extracted_records.sim.twotone_sweep/spec/twotone_sweep/tt

twotone-extracted:
	@mkdir -p build doc
	@failure=; log=; \
	$(MAKE) extract || failure="make extract exited with status $$?, so the sweep was not run"; \
	if [ -z "$$failure" ]; then \
	  log=build/twotone_extracted.tt.log; \
	  signoff sim records/krenca_extracted_records.toml twotone_sweep --corner tt > $$log 2>&1 \
	    || failure="signoff sim exited with status $$?"; \
	  cat $$log; \
	fi; \
	python3 -m krenca.sweep page doc/twotone_extracted.rst $(TWOTONE_RUN) --failure "$$failure" $${log:+--log $$log}; \
	echo "wrote doc/twotone_extracted.rst"; \
	test -z "$$failure"

# the single-tone record at tt and at ss_hot, which had the least compression point when the record
# ran once at the five corners (-7.7 dBm, against -6.8 at ss_cold, -5.4 at tt, -5.2 at ff_hot and
# -3.1 at ff_cold). both corners run at once, and the page is written whatever fails
COMPRESSION_CORNERS := tt ss_hot
COMPRESSION_OUT := build/compression_extracted

compression-extracted:
	@mkdir -p build doc
	@failure=; \
	$(MAKE) extract || failure="make extract exited with status $$?, so the record was not run"; \
	for corner in $(COMPRESSION_CORNERS); do \
	  rm -f $(COMPRESSION_OUT).$$corner.status $(COMPRESSION_OUT).$$corner.log; \
	  if [ -z "$$failure" ]; then \
	    { signoff sim records/krenca_extracted_records.toml compression --corner $$corner \
	        --out $(COMPRESSION_OUT)/$$corner > $(COMPRESSION_OUT).$$corner.log 2>&1; \
	      echo $$? > $(COMPRESSION_OUT).$$corner.status; } & \
	  fi; \
	done; \
	wait; \
	runs=; \
	for corner in $(COMPRESSION_CORNERS); do \
	  if [ -f $(COMPRESSION_OUT).$$corner.log ]; then cat $(COMPRESSION_OUT).$$corner.log; fi; \
	  runs="$$runs --run $$corner $(COMPRESSION_OUT)/$$corner/spec/compression/$$corner $(COMPRESSION_OUT).$$corner.log"; \
	  runs="$$runs $$(cat $(COMPRESSION_OUT).$$corner.status 2>/dev/null || echo -)"; \
	done; \
	python3 -m krenca.compression page doc/compression_extracted.rst --failure "$$failure" $$runs; status=$$?; \
	echo "wrote doc/compression_extracted.rst"; \
	test -z "$$failure" && test $$status -eq 0

# the model's two-tone record beside the extracted one; the page is written whatever fails
MODEL_RUN := build/model_records/spec/model/tt

model-records:
	@mkdir -p build doc
	@failure=; log=; \
	$(MAKE) extract || failure="make extract exited with status $$?, so the model bench was not run"; \
	if [ -z "$$failure" ] && [ ! -d $(TWOTONE_RUN) ]; then \
	  $(MAKE) twotone-extracted || failure="make twotone-extracted exited with status $$?"; \
	fi; \
	if [ -z "$$failure" ]; then \
	  log=build/model_records.tt.log; \
	  signoff sim signoff/krenca.toml model --corner tt --out build/model_records > $$log 2>&1 \
	    || failure="signoff sim exited with status $$?"; \
	  cat $$log; \
	fi; \
	python3 -m krenca.model_record doc/twotone_model.rst $(MODEL_RUN) $(TWOTONE_RUN) \
	  --work build/model_records/levels --levels-csv build/model_records/levels/levels.csv \
	  --failure "$$failure" $${log:+--log $$log}; status=$$?; \
	echo "wrote doc/twotone_model.rst"; \
	test -z "$$failure" && test $$status -eq 0

# the datasheet's plots and row table, from the last whole run and both two-tone records
RUNS := build/signoff/krenca/spec

datasheet:
	python3 -m krenca.datasheet plots $(RUNS) doc/plots --twotone $(TWOTONE_RUN) \
	  --model-levels build/model_records/levels/levels.csv
	python3 -m krenca.datasheet table $(RUNS) doc/datasheet_rows.rst
