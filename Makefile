# Sawquell build, tests and benches
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CORNER ?= typical
CONFIG := signoff/sawquell.toml
PDK_ROOT ?= /opt/pdk

# Measurement library: every source in tools/measure except the command's main
MEASURE_LIBRARY := $(filter-out tools/measure/main.cpp,$(wildcard tools/measure/*.cpp))
MEASURE_SOURCES := $(MEASURE_LIBRARY) $(wildcard tools/measure/*.hpp)
# One known-answer test program for each tests/measure/test_*.cpp
MEASURE_TESTS := $(patsubst tests/measure/%.cpp,build/bin/%,$(wildcard tests/measure/test_*.cpp))

# Loop model around the Verilated logic
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
LOGIC_SOURCES := $(filter-out %_cosim.sv,$(wildcard rtl/sawquell_*.sv))
VERILATED := build/verilated/Vsawquell_logic__ALL.a build/verilated/libverilated.a
MODEL_LIBRARY := $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_SOURCES := $(MODEL_LIBRARY) $(wildcard model/*.hpp)
MODEL_FLAGS := -Imodel -isystem /usr/include/eigen3 -isystem build/verilated \
               -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
MODEL_TESTS := $(patsubst tests/model/%.cpp,build/bin/%,$(wildcard tests/model/test_*.cpp))

COSIM := build/cosim/sawquell_mash111_cosim.vvp build/cosim/sawquell_mmd_model.so
COSIM_SOURCES := rtl/sawquell_mash111.sv rtl/sawquell_mash111_cosim.sv benches/loop/sawquell_mmd_model.v \
                 benches/loop/build_cosim.sh

# Drawn blocks, each built by its own KLayout script with the kit's PCells.
# The kit's PCell library writes a preprocessed module to a fixed name in the
# temporary folder at start-up and deletes it again, so two KLayout runs under
# make -j race on that file (one deletes it while the other reads it); each run
# gets a temporary folder of its own.
LAYOUT_CELLS := cap_bank varactor_main varactor_small0 varactor_small1 varactor_small2
KLAYOUT = mkdir -p build/tmp/$(basename $(@F)) && TMPDIR=$(CURDIR)/build/tmp/$(basename $(@F)) \
          KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all layout reduced tools cosim model test logic-test mash-test loop vco drift start vco-settling loop-whole record-vco record-drift record-loop record-block record-model crossings bw-scan plots signoff clean

all: tools cosim model layout reduced

layout: $(patsubst %,build/gds/%.gds,$(LAYOUT_CELLS))

build/gds/cap_bank.gds: layout/cap_bank.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd out=$@ -r $<

build/gds/varactor_%.gds: layout/varactor_block.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd cell=varactor_$* -rd out=$@ -r $<

# The netlists of the drawn blocks that the loop's benches simulate
# (signoff/sawquell.toml, their extracted keys): Magic's extraction, through
# signoff extract, reduced exactly by tools/reduce_extracted (equal parallel
# units merged, floating wires folded into their neighbours), which halves the
# processor time of the VCO sweep decks (runs/model/ab-reduced).
reduced: build/reduced/.built

build/reduced/.built: $(patsubst %,build/gds/%.gds,$(LAYOUT_CELLS)) tools/reduce_extracted \
                      cells/cap_bank.spice $(wildcard cells/varactor_*.spice)
	@mkdir -p $(@D)
	signoff extract signoff/cap_bank.toml cap_bank
	signoff extract signoff/varactor_blocks.toml
	for cell in $(LAYOUT_CELLS); do \
	    tools/reduce_extracted build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done
	touch $@

tools: build/bin/sqmeasure

cosim: build/cosim/.built

build/cosim/.built: $(COSIM_SOURCES)
	benches/loop/build_cosim.sh build/cosim > /dev/null
	touch $@

build/bin/sqmeasure: $(MEASURE_SOURCES) tools/measure/main.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/measure $(MEASURE_LIBRARY) tools/measure/main.cpp -o $@

model: build/bin/sawquell_model

$(VERILATED) &: $(LOGIC_SOURCES)
	@mkdir -p build
	rm -rf build/verilated
	verilator --cc --build -j 1 --top-module sawquell_logic -Mdir build/verilated -CFLAGS "-std=c++17 -O2" \
	    $(LOGIC_SOURCES) > build/verilated.log

build/bin/sawquell_model: $(MODEL_SOURCES) model/main.cpp $(VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) $(MODEL_LIBRARY) model/main.cpp $(VERILATED) -pthread -o $@

$(MODEL_TESTS): build/bin/%: tests/model/%.cpp $(MODEL_SOURCES) $(VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) $(MODEL_LIBRARY) $< $(VERILATED) -pthread -o $@

build/bin/test_%: $(MEASURE_SOURCES) tests/measure/test_%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/measure $(MEASURE_LIBRARY) tests/measure/test_$*.cpp -o $@

test: $(MEASURE_TESTS) $(MODEL_TESTS) build/bin/sawquell_model build/bin/sqmeasure
	@for program in $(MEASURE_TESTS) $(MODEL_TESTS); do echo "$$program"; $$program || exit 1; done
	tests/model/test_start_time.sh
	tests/rtl/run_mash111.sh
	tests/crossings/test_record_crossing.sh
	tests/tools/test_start_settle.sh
	tests/tools/test_deck_helpers.sh
	tests/tools/test_drift_decks.sh
	tests/tools/test_charge_points.sh
	tests/tools/test_pump_helpers.sh
	tests/tools/test_time_breakdown.sh
	tests/tools/test_reduce_extracted.sh
	$(MAKE) --no-print-directory logic-test
	$(MAKE) --no-print-directory mash-test

# Modulator spectrum against (1 - z^-1)^3, on the Verilated modulator
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)

build/mash/obj/libVsawquell_mash111.a: rtl/sawquell_mash111.sv
	@mkdir -p build/mash
	verilator --cc --build -j 1 -CFLAGS -std=c++17 -Mdir build/mash/obj rtl/sawquell_mash111.sv > build/mash/verilator.log

build/mash/test_mash_spectrum: tests/mash/mash_spectrum.cpp tests/mash/mash_spectrum.hpp \
                               tests/mash/test_mash_spectrum.cpp build/mash/obj/libVsawquell_mash111.a
	$(CXX) $(CXXFLAGS) -Itests/mash -Ibuild/mash/obj -isystem $(VERILATOR_ROOT_DIR)/include \
	    -isystem $(VERILATOR_ROOT_DIR)/include/vltstd tests/mash/mash_spectrum.cpp tests/mash/test_mash_spectrum.cpp \
	    build/mash/obj/libVsawquell_mash111.a build/mash/obj/libverilated.a -pthread -o $@

mash-test: build/mash/test_mash_spectrum
	build/mash/test_mash_spectrum

# Logic: synthesis check, behavioural loop testbench, and the reset test, which must
# see no unknown output bit
logic-test:
	tests/rtl/synth_check.sh
	tests/rtl/run_logic.sh
	@result=$$(tests/rtl/run_reset.sh) && echo "$$result" && echo "$$result" | grep -qx 'reset_unknowns = 0'

# Benches at one corner
# The 64-code sweep alone, the model bench's longest run. No row reads this
# bench, so it goes through a configuration written here that includes ours.
vco: tools
	printf 'include = "$(CONFIG)"\nname = "sawquell-vco"\n\n[[bench]]\nname = "vco"\ncommand = "tools/bench_vco"\ncell = ["coil", "vco_core", "cap_bank", "varactor_main", "varactor_small0", "varactor_small1", "varactor_small2", "band_decoder", "div2_cml", "bias_gen"]\nminutes = 150\n' > build/vco.toml
	signoff sim build/vco.toml vco --corner $(CORNER) --out build/signoff/vco-$(CORNER) | tee build/vco-$(CORNER).log

loop: all
	signoff sim $(CONFIG) loop --corner typical

# The model bench's start-up run alone, about 20 processor minutes a corner on
# one core. No row reads this bench, so it goes through a configuration written
# here that includes ours.
start:
	@mkdir -p build
	printf 'include = "$(CONFIG)"\nname = "sawquell-start"\n\n[[bench]]\nname = "start"\ncommand = "tools/bench_start"\ncell = ["coil", "vco_core", "cap_bank", "varactor_main", "varactor_small0", "varactor_small1", "varactor_small2", "band_decoder", "div2_cml", "bias_gen"]\nminutes = 90\n' > build/start.toml
	signoff sim build/start.toml start --corner $(CORNER) --out build/signoff/start-$(CORNER) | tee build/start-$(CORNER).log

# The model bench's drift decks alone, about 3 minutes a corner on one core. No row
# reads this bench, so it goes through a configuration written here that
# includes ours; the model bench gives the figure that is judged.
drift: tools
	printf 'include = "$(CONFIG)"\nname = "sawquell-drift"\n\n[[bench]]\nname = "drift"\ncommand = "tools/bench_drift"\ncell = ["coil", "vco_core", "cap_bank", "varactor_main", "varactor_small0", "varactor_small1", "varactor_small2", "band_decoder", "div2_cml", "bias_gen"]\nminutes = 30\n' > build/drift.toml
	signoff sim build/drift.toml drift --corner $(CORNER) --out build/signoff/drift-$(CORNER) | tee build/drift-$(CORNER).log

# The sweep's tables at codes 0, 31 and 63 against runs settled for hundreds of
# ns (tools/bench_vco_settling), recorded under runs/vco-settling/. No row reads
# this bench, so it goes through a configuration written here that includes ours.
vco-settling: tools
	printf 'include = "$(CONFIG)"\nname = "sawquell-vco-settling"\n\n[[bench]]\nname = "vco_settling"\ncommand = "tools/bench_vco_settling"\ncell = ["coil", "vco_core", "cap_bank", "varactor_main", "varactor_small0", "varactor_small1", "varactor_small2", "band_decoder", "div2_cml", "bias_gen"]\nminutes = 120\n' > build/vco-settling.toml
	signoff sim build/vco-settling.toml vco_settling --corner $(CORNER) --out build/signoff/vco-settling-$(CORNER) \
	    | tee build/vco-settling-$(CORNER).log
	tools/record vco-settling $(CORNER) build/signoff/vco-settling-$(CORNER)/spec/vco_settling/$(CORNER) \
	    build/vco-settling-$(CORNER).log

# Whole transistor loop at typical, hours on one thread; its figures are recorded.
# The run is longer than the loop bench's time-out, so it goes through a
# configuration written here that includes ours and multiplies the time-outs.
WHOLE_US ?= 2.5
loop-whole: all
	printf 'include = "$(CONFIG)"\nname = "sawquell-whole"\npatience = 12\n' > build/whole.toml
	SAWQUELL_LOOP=whole SAWQUELL_LOOP_US=$(WHOLE_US) signoff sim build/whole.toml loop --corner typical \
	    --out build/signoff/loop-whole | tee build/loop-whole.log
	tools/record loop-whole typical build/signoff/loop-whole/spec/loop/typical build/loop-whole.log

# Bench runs kept under runs/ with their figures and run times; each corner has
# its own folder, so corners can run side by side
record-vco: vco
	tools/record vco $(CORNER) build/signoff/vco-$(CORNER)/spec/vco/$(CORNER) build/vco-$(CORNER).log

record-drift: drift
	tools/record drift $(CORNER) build/signoff/drift-$(CORNER)/spec/drift/$(CORNER) build/drift-$(CORNER).log

# The loop bench at one corner, recorded under runs/loop/CORNER
record-loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop-$(CORNER) \
	    | tee build/loop-$(CORNER).log
	tools/record loop $(CORNER) build/signoff/loop-$(CORNER)/spec/loop/$(CORNER) build/loop-$(CORNER).log

# A block bench at one corner, for example BENCH=tb_pump
record-block: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)-$(CORNER) | tee build/$(BENCH)-$(CORNER).log
	tools/record $(BENCH) $(CORNER) build/signoff/$(BENCH)-$(CORNER)/spec/$(BENCH)/$(CORNER) build/$(BENCH)-$(CORNER).log

# Model bench at one corner, its parameter file kept for the logic bench as
# tests/cases/model_NAME.params; TEMP=cold or TEMP=hot runs it at -40 or 125 C
TEMP ?=
model_temp_cold := -40
model_temp_hot := 125
MODEL_NAME = $(CORNER)$(if $(TEMP),_$(TEMP))
record-model: all
	$(if $(TEMP),$(if $(model_temp_$(TEMP)),,$(error TEMP must be cold or hot)))
	signoff sim $(CONFIG) model --corner $(CORNER) $(if $(TEMP),--at temp=$(model_temp_$(TEMP))) \
	    --out build/signoff/model-$(MODEL_NAME) | tee build/model-$(MODEL_NAME).log
	tools/record_model $(MODEL_NAME) build/signoff/model-$(MODEL_NAME) build/model-$(MODEL_NAME).log

# Loop bandwidth against a common pump-current scale on the recorded parameter
# files, over every band and segment inside the monitor's window (model only, seconds).
# A scan that fails leaves the last table in place.
bw-scan: model
	{ echo "<!-- Generated by tools/bw_scan from tests/cases/model_{typical,slow,fast}.params (make bw-scan); regenerate, do not edit -->"; \
	  tools/bw_scan build/bin/sawquell_model tests/cases/model_typical.params tests/cases/model_slow.params \
	      tests/cases/model_fast.params; } > build/bw_scan.md
	mv build/bw_scan.md runs/model/bw_scan.md

# Block benches at four crossings of the corners (benches/crossings/crossings.toml),
# one run at a time on one core, each recorded under runs/crossings/CROSSING/BENCH
# whether it passes or not; about 75 minutes for the whole set
CROSSINGS ?= slow_cold fast_hot slow_bcs fast_wcs
BLOCK_BENCHES ?= tb_vco tb_varactor tb_div2 tb_out_buffer tb_mmd tb_pump tb_pfd tb_bias tb_monitor tb_counter \
                 tb_counter_rate
crossings:
	signoff validate benches/crossings/crossings.toml
	tools/run_crossings "$(CROSSINGS)" "$(BLOCK_BENCHES)"

# Plots for the datasheet, from the recorded tuning tables and the last typical loop run
build/venv/.ready:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy
	touch $@

plots: build/venv/.ready
	build/venv/bin/python tools/plot_tuning.py runs/model/typical/tuning_table.txt \
	    runs/model/typical/conventional_table.txt doc/plots/tuning_typical.png \
	    --title "model bench sweep, typical, extracted bank and blocks, settled tables (runs/model/typical)"
	build/venv/bin/python tools/plot_lock.py build/signoff/loop-typical/spec/loop/typical/settle.txt \
	    doc/plots/lock_settling_typical.png --core "v(xosc.core)" --ref "v(ref_i)" --vtune "v(vtune)" \
	    --title "loop bench settling run, typical, transistor blocks around the fitted oscillator and dividers"
	build/venv/bin/python tools/plot_step.py runs/loop/typical/step_compare.txt doc/plots/step_agreement_typical.png \
	    --title "loop bench at typical (runs/loop/typical): settling run against the model on its phase step"

signoff: all
	rm -f build/ngspice_times.log
	SAWQUELL_NGSPICE_TIMES=$(CURDIR)/build/ngspice_times.log PATH=$(CURDIR)/tools/ngspice_timed:$$PATH signoff run -j 22 $(CONFIG)
	tools/time_breakdown build/ngspice_times.log

clean:
	rm -rf build
