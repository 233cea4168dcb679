PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PYTHON_EXE
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/lna_core.gds
EXTRACTED := build/extracted/lna_core.merged.spice
FINGERS := build/extracted/lna_core.fingers.spice
# signoff's own folder for Magic's run of layout/extract.toml, whose flat layout and netlist name the wells' nodes
MAGIC_RUN := build/signoff/extract.extract.lna_core/cells/lna_core
CELLS := ota_fc ota_ab comp bias fbnet testsw vmid wake
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := ac noise loop startup margin thd power teststep echo powerup ramp mode testecho psrr overload model
MODEL := build/model/lna_ota.osdi
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout extract model characterise test tcltest signoff clean
.DELETE_ON_ERROR:

all: netlist layout extract model characterise

netlist: $(NETLISTS)

layout: $(LAYOUT)

# magic runs the fix-up beside the script; the log must show it ran
$(LAYOUT): layout/lna_core.tcl layout/gds_fixup.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -q 'rppd cells fixed' build/layout/magic.log || { echo "layout: no GDS fix-up in build/layout/magic.log"; exit 1; }

# parallel fingers merged back (the signed-off form, near the schematic's speed) and Magic's fingers apart,
# both with each n-well's junction capacitance, which Magic does not extract, and with each resistor body's
# capacitance moved onto the resistor's ends
extract: $(EXTRACTED) $(FINGERS)

$(EXTRACTED) $(FINGERS) &: $(LAYOUT) $(NETLISTS) spice/lna_core.spice scripts/merge_fingers.tcl scripts/wells.tcl \
		scripts/bodies.tcl layout/wells.py layout/well_bias.txt layout/extract.toml
	signoff extract layout/extract.toml lna_core
	@mkdir -p build/magic_extract
	cp build/extracted/lna_core.spice build/magic_extract/lna_core.spice
	cp $(MAGIC_RUN)/flat.gds $(MAGIC_RUN)/flat.spice $(MAGIC_RUN)/flat.ext build/magic_extract/
	tclsh scripts/wells.tcl measure $(LAYOUT) build/magic_extract layout/well_bias.txt build/magic_extract/wells.spice > build/extracted/wells.log
	@cat build/extracted/wells.log
	tclsh scripts/bodies.tcl build/magic_extract build/magic_extract/lna_core.spice build/magic_extract/lna_core.bodies.spice > build/extracted/bodies.log
	@cat build/extracted/bodies.log
	tclsh scripts/merge_fingers.tcl build/magic_extract/lna_core.bodies.spice build/magic_extract/lna_core.merged.spice
	tclsh scripts/wells.tcl insert build/magic_extract/lna_core.merged.spice build/magic_extract/wells.spice $(EXTRACTED)
	tclsh scripts/wells.tcl insert build/magic_extract/lna_core.bodies.spice build/magic_extract/wells.spice $(FINGERS)

# the Verilog-A model; generic code, because OpenVAF tunes for the build machine's CPU otherwise
model: $(MODEL)

$(MODEL): model/lna_ota.va
	@mkdir -p build/model
	openvaf --target_cpu generic $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# the model fitted at the four corners, outside CI; each corner's card lands in build/model/CORNER.inc
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
FITS := $(MODEL_CORNERS:%=build/model/%.inc)

.PHONY: model-fit
model-fit: $(FITS)

$(FITS) &: $(MODEL) $(NETLISTS) $(EXTRACTED) scripts/model.tcl scripts/fit.tcl
	rm -rf build/model/fit
	signoff sim signoff/cowrie_echo.toml model --out build/model/fit -j 4 > build/model/fit.log || { cat build/model/fit.log; exit 1; }
	@cat build/model/fit.log
	@for corner in $(MODEL_CORNERS); do \
		cp build/model/fit/spec/model/$$corner/fit.inc build/model/$$corner.inc || exit 1; \
	done

# long runs on the fitted model, outside CI; each keeps three ngspice runs going, so run one at a time
LONGRUN_INPUTS := $(FITS) $(NETLISTS) benches/parts.spice scripts/longrun.tcl scripts/measure.tcl

.PHONY: longrun longrun-thd longrun-echo longrun-check
longrun: $(LONGRUN_INPUTS) $(EXTRACTED)
	tclsh scripts/longrun.tcl thd echo check doc

longrun-thd: $(LONGRUN_INPUTS)
	tclsh scripts/longrun.tcl thd

longrun-echo: $(LONGRUN_INPUTS)
	tclsh scripts/longrun.tcl echo

longrun-check: $(LONGRUN_INPUTS) $(EXTRACTED)
	tclsh scripts/longrun.tcl check

# generated from the layout by layout/render.py
doc/lna_core.png: $(LAYOUT) layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# xschem exits 1 with no netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

characterise: netlist layout extract model
	@rm -f build/characterise.log
	@for bench in $(BENCHES); do \
		signoff sim signoff/cowrie_echo.toml $$bench --corner tt | tee -a build/characterise.log || exit 1; \
	done
	tclsh scripts/results.tcl build/signoff $(BENCHES) | tee build/results_tt.md

tcltest:
	tclsh tests/all.tcl

# the configurations run side by side, the core's on one core and the macro's on every core, because the
# core's runs end within minutes and a machine may have only two cores; each log is printed whole once
# both have ended
CORES := $(shell nproc)
MACRO_CORES := $(CORES)
OTHER_CORES := $(shell echo $$(( $(CORES) - $(MACRO_CORES) > 0 ? $(CORES) - $(MACRO_CORES) : 1 )))

signoff: netlist layout extract model
	@mkdir -p build/logs
	@pids=; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=$(OTHER_CORES); [ $$name = cowrie_echo ] && cores=$(MACRO_CORES); \
		signoff run $$config -j $$cores > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
		tail -1 build/logs/$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

test: tcltest signoff

clean:
	rm -rf build

# datasheet plots from the project's own runs
DATASHEET_BENCHES := ac noise loop teststep psrr
DATASHEET_CORNERS := tt,ss_hot,ss_cold,ff_cold
THD_TABLE := build/longrun/thd.csv
# the commit that make test and make longrun ran on, which the datasheet names
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)

# the finger-by-finger netlist has no trusted operating point at ff_cold (doc/notes/fingers_operating_point.md)
# --samples 0 runs teststep without its mismatch samples, so that every plot shows the nominal design;
# the tables come from the last make signoff, which must have run on the same tree
.PHONY: datasheet
datasheet: $(NETLISTS) $(EXTRACTED) $(FINGERS) $(MODEL) doc/lna_core.png
	@test -r $(THD_TABLE) || { echo "datasheet: no $(THD_TABLE); the THD plots need the Verilog-A model's long THD run"; exit 1; }
	@for config in cowrie_echo lna_core; do \
		test -r build/signoff/$$config/spec/values.csv || { echo "datasheet: no signoff run of $$config; run make signoff first"; exit 1; }; \
	done
	@for bench in $(DATASHEET_BENCHES); do \
		signoff sim signoff/cowrie_echo.toml $$bench --corner $(DATASHEET_CORNERS) --samples 0 \
			--out build/datasheet/$$bench -j 4 || exit 1; \
	done
	signoff sim signoff/cowrie_echo.toml powerup --corner tt --out build/datasheet/powerup -j 4
	signoff sim signoff/cowrie_echo.toml ac --corner $(DATASHEET_CORNERS) --samples 12 --out build/datasheet/offset -j 4
	signoff sim signoff/cowrie_echo.toml toggle --corner tt --out build/datasheet/toggle -j 1
	signoff sim signoff/cowrie_echo.toml noise -D form=fingers --corner tt,ss_hot,ss_cold --out build/datasheet/fingers -j 4
	tclsh scripts/plots.tcl build/datasheet $(THD_TABLE) doc/plots
	tclsh scripts/datasheet.tcl doc/datasheet.in doc/datasheet.md $(RUN_COMMIT)
