CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/medra.toml
TANK := signoff/tank.toml
CORNER ?= tt
FLOW_CORES ?= 2
PYTHON ?= python3
LEAF_BENCHES := bias pfd cp lf precharge vco_tuning vco_buf div23_cml cml2cmos div23 mmd div2_out mash
RUN = build/signoff/medra.sim
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all deps rtl layout extracted layout-png test pytest signoff loop logic behavioural benches lopt tuning varactor band-shift standby-blocks clean flow phase-noise crossings crossing-blocks crossing-models check-pump qnc-dac

all: rtl layout extracted

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: build/rtl/mash.vvp

build/rtl/mash.vvp: rtl/mash.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

layout: build/gds/tank.gds

build/gds/tank.gds: layout/tank.py
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/tank.py $@

# Magic's extraction of the tank with its parallel units merged, which the medra benches simulate
extracted: build/extracted/tank_merged.spice

build/extracted/tank_merged.spice: build/gds/tank.gds spice/tank.sp medra/merge_parallel.py
	signoff extract signoff/tank.toml tank
	$(PYTHON) -m medra.merge_parallel build/extracted/tank.spice $@

layout-png:
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/tank.py build/gds/tank.gds --png doc/figures/tank_layout.png

# the unit tests beside every configuration whole, since the sign-off's length sets CI's
test: deps all
	$(MAKE) --no-print-directory -j2 pytest signoff

pytest:
	$(PYTHON) -m pytest -q --durations=10 tests

# The configurations run side by side, each into its own log with its exit status and wall time beside it,
# and their lines reach the terminal with the configuration's name in front. The target prints every
# verdict and fails when any run failed. The tank's few benches take two cores at a lower priority.
# signoff starts the medra benches in the order of the locked rows, and the loop bench, whose transistor
# run at ff is the longest single path, comes after the model, jitter and 13 spur runs. The medra run is
# given two and a half times the machine's cores, so that all 20 of those start at once and each of the six
# planted faults reruns its three corners side by side. Every bench but the loop runs at a lower priority
# (signoff/medra.toml), so the loop keeps the cores and the others fill what it leaves.
SIGNOFF_LOGS = build/signoff/logs
SIGNOFF_CORES_tank ?= 2
SIGNOFF_NICE_tank ?= 10
SIGNOFF_CORES_medra ?= $(shell echo $$((5 * $$(nproc) / 2)))
SIGNOFF_RUNS = $(patsubst signoff/%.toml,$(SIGNOFF_LOGS)/%.status,$(CONFIGS))

signoff:
	rm -rf $(SIGNOFF_LOGS)
	mkdir -p $(SIGNOFF_LOGS)
	$(MAKE) --no-print-directory -j$(words $(CONFIGS)) $(SIGNOFF_RUNS)
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); code=none; seconds=0; \
	  [ -f $(SIGNOFF_LOGS)/$$name.status ] && read code seconds < $(SIGNOFF_LOGS)/$$name.status; \
	  echo "$$config: $$(tail -n 1 $(SIGNOFF_LOGS)/$$name.log 2>/dev/null) (exit $$code after $$seconds s, log $(SIGNOFF_LOGS)/$$name.log)"; \
	  [ "$$code" = 0 ] || status=1; \
	done; exit $$status

$(SIGNOFF_LOGS)/%.status:
	@{ start=$$(date +%s); env -u MAKEFLAGS -u MFLAGS $(if $(SIGNOFF_NICE_$*),nice -n $(SIGNOFF_NICE_$*)) signoff run signoff/$*.toml $(if $(SIGNOFF_CORES_$*),-j $(SIGNOFF_CORES_$*)); \
	   echo "$$? $$(($$(date +%s) - start))" > $@.part; } 2>&1 | tee $(SIGNOFF_LOGS)/$*.log | sed -u 's/^/$*: /'
	@mv $@.part $@

# closed transistor loop at one corner, with its lock transient
loop: deps all
	signoff sim $(CONFIG) loop --corner $(CORNER)
	cp $(RUN).loop/spec/loop/$(CORNER)/lock.png doc/figures/lock_$(CORNER).png

# logic: reset test and cocotb bench around the loop model
logic: deps
	$(PYTHON) -m medra.logic_bench

# the logic through OpenROAD-flow-scripts into build/flow, with its routing and slack figures
flow:
	NUM_CORES=$(FLOW_CORES) $(PYTHON) -m medra.flow_bench

# design aid: the loop with behavioural blocks at the plan's values
behavioural:
	mkdir -p build/behavioural
	sed 's#$$ROOT#$(CURDIR)#g' benches/behavioural/loop.sp > build/behavioural/loop.sp
	cd build/behavioural && ngspice -b loop.sp > loop.log 2>&1 && grep lock_ loop.log

benches:
	for bench in $(LEAF_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# the pump's up/down match at the three corners against the plan's 2%, an own check with its planted fault
PUMP = build/pump_match
check-pump:
	signoff sim $(CONFIG) pump_match --corner tt,ss,ff -j 3 --out $(PUMP)
	$(PYTHON) -m medra.pump_match --sim $(PUMP) tt ss ff

# the cancellation dac against the pump at the three corners and over ten mismatch samples at typical
QNC_DAC = build/qnc_dac
qnc-dac:
	signoff sim $(CONFIG) qnc_dac --corner tt,ss,ff -j 3 --out $(QNC_DAC)
	signoff sim $(CONFIG) qnc_dac --corner tt --samples 10 -j 5 --out $(QNC_DAC)_samples
	$(PYTHON) -m medra.qnc_dac --sim $(QNC_DAC) --samples $(QNC_DAC)_samples tt ss ff

# standby supply of each block, in the standby folder of a model run at typical (make bench-model)
STANDBY = $(RUN).model/spec/model/tt/standby
standby-blocks:
	cd $(STANDBY) && SPICE_USERINIT_DIR=$(CURDIR)/$(RUN).model/spice ngspice -b $(CURDIR)/benches/loop/standby_blocks.sp > standby_blocks.log
	! grep -Eiq "^(error|fatal)|failed|aborted" $(STANDBY)/standby_blocks.log
	grep "_ua =" $(STANDBY)/standby_blocks.log

tuning:
	signoff sim $(CONFIG) vco_tuning --corner $(CORNER)
	$(PYTHON) -m medra.tuning $(RUN).vco_tuning/spec/vco_tuning/$(CORNER)/run.log --png doc/figures/tuning.png

# the schematic's tank until its layout is drawn
varactor:
	signoff sim $(TANK) varactor --corner $(CORNER)
	cp build/signoff/tank.sim.varactor/spec/varactor/$(CORNER)/varactor.png doc/figures/varactor.png

# jitter estimate at typical, which the model bench runs after its rows
phase-noise: deps all
	signoff sim $(CONFIG) jitter --corner tt
	cp $(RUN).jitter/spec/jitter/tt/phase_noise.png doc/figures/phase_noise.png

lopt:
	signoff sim $(CONFIG) lopt --corner tt
	cp $(RUN).lopt/spec/lopt/tt/lopt.csv doc/lopt.csv
	cp $(RUN).lopt/spec/lopt/tt/lopt.png doc/figures/lopt.png

# band shift from the schematic tank to the extracted one, by the model bench at three corners
SHIFT = build/band_shift
band-shift: layout extracted
	# the model bench exits 1 at ss and ff, where the jitter and standby rows are not measured; the
	# parameters it wrote are what the table needs
	for corner in tt ss ff; do \
	  for view in schematic extracted; do \
	    signoff sim $(CONFIG) model --corner $$corner $$([ $$view = schematic ] && echo --schematic) \
	      --out $(SHIFT)/$$view.$$corner || test -f $(SHIFT)/$$view.$$corner/spec/model/$$corner/parameters.json || exit 1; \
	  done; \
	done
	$(PYTHON) -m medra.band_shift \
	  --schematic $(foreach c,tt ss ff,$(c)=$(SHIFT)/schematic.$(c)/spec/model/$(c)/parameters.json) \
	  --extracted $(foreach c,tt ss ff,$(c)=$(SHIFT)/extracted.$(c)/spec/model/$(c)/parameters.json) \
	  --table doc/band_shift.rst --png doc/figures/band_shift.png

# crossings of process, supply, temperature and passives, outside CI
# Every block bench is one run. The model bench runs at every crossing, and at the slow corner and its chip
# at 1.26 V and -40 C, which give the band drift both ways with the band and pump code frozen from the
# search. The drift bench runs at the slow corner, from which it measures both ends of the temperature range
# at 1.14 V with settled curves (about 70 minutes on two cores). The bands bench's figures are read back
# from the model's parameters, which hold every band's curve, the taps and the pump at every code. A run that measured its figures and missed a row is kept,
# since the table records it. Each run's CPU time (user, system) and wall time go to its .time file.
CROSSINGS := ss_cold ff_hot ss_bcs ff_wcs
CROSSING_CONFIG := signoff/crossings/medra.toml
CROSSING_BENCHES := bias pfd cp lf precharge vco_buf div23_cml cml2cmos div23 mmd div2_out tank
CROSS = build/crossings
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(CROSS)/$(corner)/$(bench).time))
CROSSING_MODELS := $(foreach corner,ss ss_high_cold $(CROSSINGS),$(CROSS)/$(corner)/model_crossing.time)
MODEL_PARAMETERS = $(CROSS)/$(1)/model_crossing/spec/model_crossing/$(1)/parameters.json

# about eight ngspice processes at once: the model runs take two each, the loop three
crossings: layout extracted
	$(MAKE) -j4 $(CROSS)/ss_cold/loop.time $(CROSS)/ss/drift.time crossing-models crossing-blocks
	for corner in ss ss_high_cold $(CROSSINGS); do \
	  $(PYTHON) -m medra.bands --read $(call MODEL_PARAMETERS,$$corner) > $(CROSS)/$$corner/bands_read.log || exit 1; \
	done
	$(PYTHON) -m medra.drift --model $(call MODEL_PARAMETERS,ss) $(call MODEL_PARAMETERS,ss_high_cold) \
	  > $(CROSS)/drift_ss.log
	$(PYTHON) -m medra.drift --model $(call MODEL_PARAMETERS,ss_high_cold) $(call MODEL_PARAMETERS,ss) \
	  > $(CROSS)/drift_ss_reverse.log
	$(PYTHON) -m medra.crossings --root $(CROSS) --out doc/crossings_table.rst

crossing-blocks: $(CROSSING_RUNS)

crossing-models: $(CROSSING_MODELS)

$(CROSS)/%.time:
	mkdir -p $(@D)
	corner=$$(dirname $*); bench=$$(basename $*); \
	config=$(CROSSING_CONFIG); [ $$bench = tank ] && config=signoff/crossings/tank.toml; \
	/usr/bin/time -o $@.part -f "%U %S %e" signoff sim $$config $$bench --corner $$corner --out $(CROSS)/$* \
	  > $(CROSS)/$*.log 2>&1 \
	  || { grep -q ", missed:" $(CROSS)/$*.log && ! grep -q "exited with\|Error" $(CROSS)/$*.log; }
	mv $@.part $@

clean:
	rm -rf build
