# Atarin build, tests and benches
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/atarin.toml
PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

MODEL_OSDI := build/model/dco.osdi
SENSE_PARTS := tdc count
SENSE_LIBS := $(SENSE_PARTS:%=build/model/sense_%.so)
SENSE_INC := build/model/sense.inc
LOGIC_BUILD := build/logic
LOGIC_LIB := $(LOGIC_BUILD)/atarin_cosim.so
NGSPICE_SHIM ?= /usr/local/share/ngspice/scripts/src
LOGIC_SOURCES := model/atarin_cosim.sv rtl/atarin_reset_sync.sv rtl/atarin_sync.sv \
  rtl/atarin_registers.sv rtl/atarin_divider.sv rtl/atarin_dither.sv rtl/atarin_lock_detector.sv \
  rtl/atarin_sequencer.sv rtl/atarin_phase_detector.sv \
  rtl/atarin_loop_filter.sv rtl/atarin_sigma_delta.sv rtl/atarin_logic.sv
LOGIC_VERILATOR := verilator --cc --Mdir $(LOGIC_BUILD)/obj --prefix Vlng --top-module atarin_cosim --CFLAGS -fpic

.PHONY: all setup build model logic test loop model-bench settle-sc logic-bench therm therm-wire2 signoff ci ring-start \
  tdc-sweep crossings spread dither count-capture plots synth-timing logic-power flow layout-plot dco-plot dco-runs jitter-plot wake-plot \
  datasheet-tables logic-tables jitter-seeds detector-errors area mos-cap detector-mismatch power-blocks \
  bw-scatter ripple-transfer clean

all: build

build: model logic

model: $(MODEL_OSDI) $(SENSE_INC)

$(MODEL_OSDI): model/dco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Behavioural TDC and counter, one library each. Linked with -Bsymbolic and hidden libraries,
# because the logic's library carries the same Verilator class names and they would share one copy.
build/model/sense_%.so: model/sense.sv
	rm -rf build/model/sense_$*_obj && mkdir -p build/model/sense_$*_obj
	verilator --cc --Mdir build/model/sense_$*_obj --prefix Vlng --top-module sense_$* --CFLAGS -fpic model/sense.sv
	sed -n 's/.*VL_IN\([0-9]*\)(&\([^;]*\);.*/VL_DATA(\1,\2/p' build/model/sense_$*_obj/Vlng.h > build/model/sense_$*_obj/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^;]*\);.*/VL_DATA(\1,\2/p' build/model/sense_$*_obj/Vlng.h > build/model/sense_$*_obj/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\([^;]*\);.*/VL_DATA(\1,\2/p' build/model/sense_$*_obj/Vlng.h > build/model/sense_$*_obj/inouts.h
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    $(NGSPICE_SHIM)/verilator_shim.cpp > build/model/sense_$*_obj/verilator_shim.cpp
	verilator --cc --Mdir build/model/sense_$*_obj --prefix Vlng --top-module sense_$* --CFLAGS -fpic --build --exe \
	    --CFLAGS -I$(NGSPICE_SHIM) $(NGSPICE_SHIM)/verilator_main.cpp build/model/sense_$*_obj/verilator_shim.cpp model/sense.sv
	g++ -shared -Wl,-Bsymbolic -Wl,--exclude-libs,ALL build/model/sense_$*_obj/verilator_shim.o \
	    build/model/sense_$*_obj/verilated.o build/model/sense_$*_obj/verilated_threads.o \
	    build/model/sense_$*_obj/Vlng__ALL.a -pthread -o $@

$(SENSE_INC): $(SENSE_LIBS)
	printf '%s\n' '.model atarin_sense_tdc d_cosim simulation="$(abspath build/model/sense_tdc.so)" delay=1p irreversible=2' \
	  '.model atarin_sense_count d_cosim simulation="$(abspath build/model/sense_count.so)" delay=1p irreversible=3' > $@

logic: $(LOGIC_LIB)

# The steps of ngspice's vlnggen, which takes only .v files. The shim is patched to keep its
# VerilatedContext alive, because the stock one frees it after setup and the trace file's
# handle table goes with it.
$(LOGIC_LIB): $(LOGIC_SOURCES)
	rm -rf $(LOGIC_BUILD) && mkdir -p $(LOGIC_BUILD)/obj
	$(LOGIC_VERILATOR) $(LOGIC_SOURCES)
	sed -n 's/.*VL_IN\([0-9]*\)(&\([^;]*\);.*/VL_DATA(\1,\2/p' $(LOGIC_BUILD)/obj/Vlng.h > $(LOGIC_BUILD)/obj/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^;]*\);.*/VL_DATA(\1,\2/p' $(LOGIC_BUILD)/obj/Vlng.h > $(LOGIC_BUILD)/obj/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\([^;]*\);.*/VL_DATA(\1,\2/p' $(LOGIC_BUILD)/obj/Vlng.h > $(LOGIC_BUILD)/obj/inouts.h
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    $(NGSPICE_SHIM)/verilator_shim.cpp > $(LOGIC_BUILD)/obj/verilator_shim.cpp
	grep -q 'VerilatedContext \*contextp = new' $(LOGIC_BUILD)/obj/verilator_shim.cpp
	$(LOGIC_VERILATOR) --build --exe --CFLAGS -I$(NGSPICE_SHIM) \
	    $(NGSPICE_SHIM)/verilator_main.cpp $(LOGIC_BUILD)/obj/verilator_shim.cpp $(LOGIC_SOURCES)
	g++ -shared $(LOGIC_BUILD)/obj/verilator_shim.o $(LOGIC_BUILD)/obj/verilated.o \
	    $(LOGIC_BUILD)/obj/verilated_threads.o $(LOGIC_BUILD)/obj/Vlng__ALL.a -pthread -o $@

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make g++
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# main job: the closed loop at the typical corner
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

model-bench: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Behavioural settle of the loop bench at sc, FCW 13 and 16, each in its own report folder. The
# transistor loop run is left out, so the rows that read it have no figure in these reports.
settle-sc: build
	status=0; for fcw in 13 16; do \
	  ATARIN_SETTLE_FCW=$$fcw ATARIN_SETTLE_ONLY=1 $(SIGNOFF) sim $(CONFIG) loop --corner sc \
	    --out build/settle-sc/fcw$$fcw || status=1; \
	done; exit $$status

logic-bench:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

therm:
	$(SIGNOFF) sim $(CONFIG) therm --corner tt

signoff: build
	$(SIGNOFF) run $(CONFIG)

ci:
	bash .ci/run

# Recorded runs outside CI, at tt unless said. Each works in its own folder under build/.
SPICEINIT = printf 'osdi %s\nset num_threads=1\n' $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi

ring-start:
	mkdir -p build/ring_start
	$(SPICEINIT) > build/ring_start/.spiceinit
	ln -sfn ../../circuits build/ring_start/circuits
	cd build/ring_start && ngspice -b ../../benches/ring_start.sp > ring_start.log 2>&1
	grep -E '^(start|diff|freq|correlation)' build/ring_start/ring_start.log

# thermometer steps with every wire load doubled, for the datasheet
therm-wire2:
	$(SIGNOFF) sim $(CONFIG) therm --corner tt --at wire=2

spread:
	mkdir -p build/spread
	$(SPICEINIT) > build/spread/.spiceinit
	$(PYTHON) benches/corner_spread.py build/spread

# datasheet plots from the last 'make loop'; needs matplotlib, which CI does not install
PLOT_RUN ?= build/signoff/atarin.sim.loop/spec/loop/tt
PLOT_LABEL ?= loop bench at tt, signoff sim of the working tree
plots:
	$(PYTHON) -m atarin.plots --run $(PLOT_RUN) --label "$(PLOT_LABEL)" --out doc

# tuning curves from the dco bench runs under DCO_RUNS (one per corner, wire = 1); needs matplotlib
DCO_RUNS ?= build/dco
dco-plot:
	$(PYTHON) -m atarin.plots --dco $$(find $(DCO_RUNS) -name dco_summary.json | sort) --out doc

# dco bench at every corner, one corner a run, each in its own folder under build/dco
dco-runs: build
	for corner in tt ss ff sc; do \
	  $(SIGNOFF) sim -j 1 --out build/dco/$$corner $(CONFIG) dco --corner $$corner --at wire=1 || exit 1; done

# phase noise of the random-jitter budget by source from the last model bench at tt; needs matplotlib
jitter-plot:
	$(PYTHON) -m atarin.jitter_plot --run build/signoff/atarin.sim.model/spec/model/tt --out doc/random_jitter_tt.png

# park, wake and relock of a model bench run folder with the cycles of each phase; needs matplotlib
WAKE_RUN ?= build/signoff/atarin.sim.model/spec/model/tt
wake-plot:
	$(PYTHON) -m atarin.wake_plot --run $(WAKE_RUN) --out doc/wake_timing.png

# results tables of the datasheet and the README from a sign-off run's values.csv, which RUN names.
# RUN is read from the environment, because its text can hold backquotes that the shell would run.
VALUES ?= build/signoff/atarin/spec/values.csv
datasheet-tables: export RUN := $(value RUN)
datasheet-tables:
	test -n "$$RUN"
	$(PYTHON) -m atarin.datasheet --values $(VALUES) --run "$$RUN" --write

# block testbench of the dither delay at tt
DITHER_RUN := build/dither_block
dither:
	mkdir -p $(DITHER_RUN)
	$(SPICEINIT) > $(DITHER_RUN)/.spiceinit
	$(PYTHON) -c "import pathlib; from atarin import macro; \
	  pathlib.Path('$(DITHER_RUN)/kit_cells.inc').write_text(macro.kit_driver(pathlib.Path('$(PDK_ROOT)')))"
	printf '%s\n' '.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm' '.temp 25' \
	  '.param vdd=0.7 rscale=1 cscale=1 wire=1' '.include kit_cells.inc' \
	  $(foreach cell,refbuf strongarm retime ref_dither,'.include ../../circuits/$(cell).sp') \
	  > $(DITHER_RUN)/signoff.inc
	cd $(DITHER_RUN) && ngspice -b ../../benches/ref_dither.sp > ref_dither.log 2>&1
	grep -E '^[a-z_0-9]+ = ' $(DITHER_RUN)/ref_dither.log

# counter and retime capture on ideal full-swing ring phases at CAPTURE_CORNER (tt, ss or ff)
CAPTURE_CORNER ?= tt
CAPTURE_tt := TT 0.7 25 1.0
CAPTURE_ss := SS 0.665 105 1.2
CAPTURE_ff := FF 0.735 -10 0.8
CAPTURE_SET = $(CAPTURE_$(CAPTURE_CORNER))
CAPTURE_RUN = build/count_capture/$(CAPTURE_CORNER)
count-capture:
	test -n "$(CAPTURE_SET)"
	mkdir -p $(CAPTURE_RUN)
	$(SPICEINIT) > $(CAPTURE_RUN)/.spiceinit
	printf '%s\n' '.include $(PDK_ROOT)/asap7/models/ngspice/7nm_$(word 1,$(CAPTURE_SET)).pm' \
	  '.param vdd=$(word 2,$(CAPTURE_SET)) rscale=$(word 4,$(CAPTURE_SET)) cscale=$(word 4,$(CAPTURE_SET)) wire=1' \
	  '.temp $(word 3,$(CAPTURE_SET))' \
	  $(foreach cell,counter retime,'.include $(CURDIR)/circuits/$(cell).sp') > $(CAPTURE_RUN)/signoff.inc
	cd $(CAPTURE_RUN) && ngspice -b $(CURDIR)/benches/count_capture.sp > count_capture.log 2>&1
	grep -E '^([a-z_0-9]+ = |simulation stopped)' $(CAPTURE_RUN)/count_capture.log
	! grep -q 'simulation stopped' $(CAPTURE_RUN)/count_capture.log

# synthesis of the logic and its setup and hold at the slow and fast libraries, 5% derate
synth-timing:
	$(PYTHON) benches/synth_timing.py build/synth_timing

# logic power at tt from a gate-level replay of locked runs at FCW 16 and 12, on a fresh synthesis
logic-power: synth-timing
	$(PYTHON) benches/logic_power.py build/logic_power --netlist build/synth_timing/atarin_logic.v

# stock ORFS flow of the logic through routing, in build/flow (ATARIN_FLOW_CORES caps its threads)
FLOW_WORK ?= build/flow
flow:
	flow/run_flow.sh $(FLOW_WORK)

# plot of the routed logic from the last 'make flow'
PYTHON_EXE ?= python3
layout-plot:
	$(PYTHON_EXE) flow/layout_plot.py $(FLOW_WORK)/results/asap7/atarin/base/6_final.gds --out doc/layout.png

# reference-phase sweep at one device corner; TDC_EDGES=0,2,4,6 is the count-critical half
TDC_CORNER ?= tt
TDC_EDGES ?= 0,1,2,3,4,5,6,7
tdc-sweep: build
	$(PYTHON) benches/tdc_sweep.py --corner $(TDC_CORNER) --edges $(TDC_EDGES) --out build/tdc_sweep/$(TDC_CORNER)

# Shortest bench of each block, once, at each crossing (Crossings in the datasheet), three benches at once
# with one ngspice run each. dco stands for the oscillator, banks, header, bias, counter and output
# buffer, ripple for the bias against supply ripple, model for the loop on the blocks fitted at the
# crossing, and the reference-phase sweep (edges 0 and 4) for the TDC and count capture. therm is not
# run, because its mismatch rows hold at tt alone, and neither is the transistor loop, which is the
# model bench followed by a long run. The whole target takes about 12,400 CPU-s, of which the two
# sweeps at ff devices are about 2900 CPU-s each by estimate.
crossings: build
	$(PYTHON) benches/crossings.py --out build/crossings --jobs 3

# fmin, fmax and band overlap at the 48 combinations of devices, temperature, supply, rscale and
# cscale, band runs alone, three at once with one ngspice run each (about 90 CPU-s a point)
range-sweep: build
	$(PYTHON) benches/range_sweep.py --out build/range_sweep --jobs 3

# area estimate of the analog macro from the schematic, by block
area:
	$(PYTHON) -m atarin.area

# capacitance per fin of the PMOS capacitor that the area estimate assumes for the header gate filter
mos-cap:
	mkdir -p build/mos_cap
	$(SPICEINIT) > build/mos_cap/.spiceinit
	ln -sfn ../../circuits build/mos_cap/circuits
	cd build/mos_cap && ngspice -b ../../benches/mos_cap.sp > mos_cap.log 2>&1
	grep -E '^(bias|vsg|farad_per_fin) =' build/mos_cap/mos_cap.log

clean:
	rm -rf build

# logic bench tables from the model bench's fits at tt and sc (run those first, one corner each,
# and copy each run folder to build/tables/tt and build/tables/sc)
logic-tables:
	$(PYTHON) -m atarin.logicio build/tables/tt/oscillator.json --out tests/cases/logic_macro_tt.json \
	  --source "model bench fit at tt; generated by make logic-tables"
	$(PYTHON) -m atarin.logicio build/tables/sc/oscillator.json --out tests/cases/logic_macro_ss.json \
	  --source "model bench fit at sc (ss devices, -10 C); generated by make logic-tables"

# cold starts from reset, 200 fixed seeds at each FCW of 12 to 16 on both logic bench tables:
# cal_fail, no lock within 1,024 cycles, and the cycles to lock
cold-start-scan:
	$(PYTHON) benches/cold_start_scan.py build/cold_start_scan

# the model bench with two more FCW 16 windows on other tone seeds and a window with the dither
# off (bw_scatter_pct, bw_dither_off_mhz), at RUN_CORNER (tt by default)
RUN_CORNER ?= tt
bw-scatter: build
	ATARIN_MODEL_SCATTER=1 $(SIGNOFF) sim $(CONFIG) model --corner $(RUN_CORNER) --out build/bw_scatter/$(RUN_CORNER)

# the ripple bench with the ripple transfer of the transistors at the FCW 16 lock code against the
# fit's, at RUN_CORNER (tt by default)
ripple-transfer: build
	ATARIN_RIPPLE_TRANSFER=1 $(SIGNOFF) sim $(CONFIG) ripple --corner $(RUN_CORNER) --out build/ripple_transfer/$(RUN_CORNER)

# scatter of the seeded jitter run over fixed seeds, on a model bench run folder (tt by default)
JITTER_RUN ?= build/signoff/atarin.sim.model/spec/model/tt
jitter-seeds: build
	$(PYTHON) benches/jitter_seeds.py --run $(JITTER_RUN) --out build/jitter_seeds/$(notdir $(JITTER_RUN))

# detector reads against the model oscillator's phase over seeded runs in lock, same run folder
detector-errors: build
	$(PYTHON) benches/detector_errors.py --run $(JITTER_RUN) --out build/detector_errors/$(notdir $(JITTER_RUN))

# decision points of the TDC and the clock duty cycle at 3 and 4 GHz over 8 fixed seeds of
# threshold mismatch at tt, against the same run without mismatch
detector-mismatch:
	$(PYTHON) benches/detector_mismatch.py --out build/detector_mismatch

# supply power of the analog macro by block near 4 GHz with the reference running, at tt, ss and ff
# (make -j3 power-blocks runs the three corners at once)
POWER_CORNERS := tt ss ff
power-blocks: $(POWER_CORNERS:%=power-blocks-%)

# At ff the time step collapses at the first reference edge from 2.0 ns, so the edge comes later there
POWER_FIRST_EDGE_ff := 2.13
power-blocks-%:
	$(PYTHON) benches/macro_power.py --corner $* --first-edge $(or $(POWER_FIRST_EDGE_$*),2.0) --out build/macro_power/$*
