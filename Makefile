# SapTrimLowpass
PYTHON ?= python3
CORNER ?= tt
BLOCK_CORNERS = tt slow_cold fast_hot

.PHONY: all setup tables trim model-parameters test layout crossings source-impedance trim-mismatch signoff datasheet mode-check bench-% block-% blocks blocks-ota blocks-cm blocks-cap clean

all: tables trim

# install the Python packages the project imports
setup:
	$(PYTHON) -m pip install --no-cache-dir --root-user-action=ignore -q -r requirements.txt

tables: setup
	$(PYTHON) tools/gmid_tables.py --jobs 2

# MODEL=1 trims the fitted model instead of the transistors, in seconds
trim: setup
ifeq ($(MODEL),1)
	$(PYTHON) -m model trim --corner $(CORNER)
else
	$(PYTHON) -m trim --corner $(CORNER)
endif

# fit the model to block runs at the trim point of each process corner (model/parameters/)
model-parameters: setup
	for corner in $(BLOCK_CORNERS); do $(PYTHON) -m model fit --corner $$corner || exit 1; done

test: setup layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/layout_tables.py --check

# drawn cells, one Magic script a family
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARRAY_CELLS = sapt_cap_array sapt_cap_array_damped sapt_cap_array_n4
OTA_CELLS = sapt_ota_13 sapt_ota_13_13 sapt_ota_13_24 sapt_ota_13_10
CMFB_CELLS = sapt_cmfb_13 sapt_cmfb_36 sapt_cmfb_50
TRIM_CELLS = sapt_comp_bias sapt_switch_driver
BIAS_CELLS = sapt_bias
LAYOUT_CELLS = $(ARRAY_CELLS) $(OTA_CELLS) $(CMFB_CELLS) $(TRIM_CELLS) $(BIAS_CELLS) sapt_vcm_ref sapt_input_rc
BIQUADS = sapt_biquad_a sapt_biquad_b

layout: build/netlist/extracted.stamp

# the extraction and the reduced netlists are redone only when a drawing or the reduction changes
build/netlist/extracted.stamp: $(LAYOUT_CELLS:%=build/layout/%.gds) $(BIQUADS:%=build/layout/%.gds) build/layout/saptrimlowpass.gds \
  tools/extracted_netlist.py signoff/saptrimlowpass_core.toml
	signoff extract signoff/saptrimlowpass_core.toml
	$(PYTHON) tools/extracted_netlist.py $(LAYOUT_CELLS)
	touch $@

$(ARRAY_CELLS:%=build/layout/%.gds): build/layout/%.gds: layout/cap_array.tcl
	mkdir -p build/layout
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cap_array.tcl </dev/null

$(OTA_CELLS:%=build/layout/%.gds): build/layout/%.gds: layout/ota.tcl
	mkdir -p build/layout
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota.tcl </dev/null

$(CMFB_CELLS:%=build/layout/%.gds): build/layout/%.gds: layout/cmfb.tcl
	mkdir -p build/layout
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cmfb.tcl </dev/null

build/layout/sapt_vcm_ref.gds: layout/vcm_ref.tcl
	mkdir -p build/layout
	cd build/layout && CELL=sapt_vcm_ref magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vcm_ref.tcl </dev/null

$(BIAS_CELLS:%=build/layout/%.gds): build/layout/%.gds: layout/bias.tcl
	mkdir -p build/layout
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bias.tcl </dev/null

build/layout/sapt_comp_bias.gds: layout/comp_bias.tcl spice/sapt_comp_bias.spice
	mkdir -p build/layout
	cd build/layout && CELL=sapt_comp_bias magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comp_bias.tcl </dev/null

build/layout/sapt_switch_driver.gds: layout/switch_driver.tcl
	mkdir -p build/layout
	cd build/layout && CELL=sapt_switch_driver magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/switch_driver.tcl </dev/null

build/layout/sapt_input_rc.gds: layout/input_rc.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/input_rc.tcl </dev/null

# the top cell and its abstract
build/layout/saptrimlowpass.gds: layout/top.tcl $(LAYOUT_CELLS:%=build/layout/%.gds) $(BIQUADS:%=build/layout/%.gds)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/top.tcl </dev/null
	test -f build/layout/saptrimlowpass.lef

$(BIQUADS:%=build/layout/%.gds): build/layout/%.gds: layout/biquad.tcl $(LAYOUT_CELLS:%=build/layout/%.gds)
	cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/biquad.tcl </dev/null

signoff:
	for config in $$(ls signoff/*.toml | grep -v limits); do signoff run $$config || exit 1; done

# datasheet and the README's results from a named sign-off run, with an optional make trim log and offset sweep
datasheet: setup
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo "make datasheet needs RUN=FOLDER NAME=\"run name\""; exit 1; }
	$(PYTHON) tools/datasheet.py --run "$(RUN)" --name "$(NAME)" $(if $(TRIM_LOG),--trim-log "$(TRIM_LOG)" --trim-name "$(TRIM_NAME)") \
	  $(if $(OFFSET_SWEEP),--offset-sweep "$(OFFSET_SWEEP)" --offset-name "$(OFFSET_NAME)") \
	  $(if $(CROSSINGS_DIR),--crossings "$(CROSSINGS_DIR)" --crossings-name "$(CROSSINGS_NAME)") \
	  $(if $(SOURCE_DIR),--source "$(SOURCE_DIR)" --source-name "$(SOURCE_NAME)") \
	  $(if $(LEF),--lef "$(LEF)" --lef-name "$(LEF_NAME)")

# the macro in ngspice's default and HSPICE modes, compared at one corner
mode-check:
	$(PYTHON) tools/mode_check.py --corner $(CORNER)

# filter benches at one corner, outside signoff
bench-%:
	$(PYTHON) benches/filter_bench.py $* --corner $(CORNER)

# block benches at one corner
block-%:
	$(PYTHON) tools/run_block.py benches/blocks/$*.sp --corner $(CORNER)

# block benches of the review's findings, at the corners each one needs
OTA_BENCHES = ota_g ota_noise
CM_BENCHES = bias_dc vcm_ref_dc vcm_ref_loop vcm_ref_startup cmfb_loop cmfb_dc
CAP_BENCHES = cap_array_ac comp_bias_dc comp_bias_loop

blocks: blocks-ota blocks-cm blocks-cap

blocks-ota:
	for corner in $(BLOCK_CORNERS); do $(PYTHON) tools/run_block.py benches/blocks/ota_g.sp --corner $$corner || exit 1; done
	$(PYTHON) tools/run_block.py benches/blocks/ota_noise.sp --corner tt
	$(PYTHON) tools/run_block.py benches/blocks/ota_stack.sp --corner slow_cold
	$(PYTHON) tools/run_block.py benches/blocks/ota_in_dc.sp --corner slow_cold
	$(PYTHON) tools/run_block.py benches/blocks/ota_headroom.sp --corner slow_cold
	for seed in $$(seq 1 20); do $(PYTHON) tools/run_block.py benches/blocks/ota_mismatch.sp --corner tt --mismatch --seed $$seed || exit 1; done

blocks-cm:
	for bench in $(CM_BENCHES); do for corner in $(BLOCK_CORNERS); do \
	  $(PYTHON) tools/run_block.py benches/blocks/$$bench.sp --corner $$corner || exit 1; done; done
	for seed in $$(seq 1 20); do $(PYTHON) tools/run_block.py benches/blocks/cmfb_mismatch.sp --corner tt --mismatch --seed $$seed || exit 1; done

blocks-cap:
	for bench in $(CAP_BENCHES); do for corner in $(BLOCK_CORNERS); do \
	  $(PYTHON) tools/run_block.py benches/blocks/$$bench.sp --corner $$corner || exit 1; done; done
	$(PYTHON) tools/run_block.py benches/blocks/switch_settle.sp --corner slow_cold

# trim over the 20 mismatch samples at the supply and temperature ends, outside CI
trim-mismatch:
	signoff sim signoff/saptrimlowpass.toml trim --corner tt --samples 20 --at vdd=1.62,1.98 --out build/trim_mismatch/vdd
	signoff sim signoff/saptrimlowpass.toml trim --corner tt --samples 20 --at temp=-40,85 --out build/trim_mismatch/temp

# shortest bench of every block at each crossing, drawn cells extracted, outside CI
# trimmed response behind 0.4, 1 and 5 kOhm differential sources at each corner, drawn cells extracted
source-impedance: layout
	rm -rf build/source && mkdir -p build/source
	for corner in tt slow_cold fast_hot; do \
	  $(PYTHON) benches/filter_bench.py source --corner $$corner --extracted > build/source/$$corner.txt || exit 1; \
	done

# A bench that fails is listed in build/crossings/misses.txt and the others still run.
CROSSINGS = slow_cold_high_supply fast_hot_low_supply slow_passives_low fast_passives_high
CROSSING_BENCHES = bias_dc vcm_ref_startup ota_g cmfb_loop cap_array_ac comp_bias_loop switch_settle

crossings: layout
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(PYTHON) tools/run_block.py benches/blocks/$$bench.sp --corner $$corner --extracted >> build/crossings/$$corner.txt 2>&1 \
	      || echo "$$corner $$bench" >> build/crossings/misses.txt; \
	  done; \
	  $(PYTHON) benches/filter_bench.py trim --corner $$corner --extracted >> build/crossings/$$corner.txt 2>&1 \
	    || echo "$$corner trim" >> build/crossings/misses.txt; \
	done
	@echo "misses:"; cat build/crossings/misses.txt 2>/dev/null || echo "none"
	@test ! -s build/crossings/misses.txt

# long sweeps of the model and the schematic, outside CI, into build/sweeps/
DC_SAMPLES ?= 200
DC_JOBS ?=
SWEEPS = cutoff_code trim_yield thd_amplitude dc_mismatch
.PHONY: sweeps $(SWEEPS:%=sweep-%)

sweeps: $(SWEEPS:%=sweep-%)

sweep-cutoff_code sweep-trim_yield sweep-thd_amplitude: sweep-%: setup
	$(PYTHON) tools/sweeps.py $*

# signoff sim runs first, and its exit code is kept for the collector, which fails on a non-zero one
sweep-dc_mismatch: setup
	mkdir -p build/sweeps
	rm -f build/sweeps/dc_mismatch.status
	date +%s > build/sweeps/dc_mismatch.start
	{ signoff sim signoff/saptrimlowpass.toml dc --corner tt --samples $(DC_SAMPLES) --out build/sweeps/dc_mismatch $(if $(DC_JOBS),-j $(DC_JOBS)); \
	  echo $$? > build/sweeps/dc_mismatch.status; } 2>&1 | tee build/sweeps/dc_mismatch.log
	$(PYTHON) tools/sweeps.py dc_mismatch --samples $(DC_SAMPLES)

clean:
	rm -rf build
