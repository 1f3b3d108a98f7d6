IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build/rtl
VENV := build/venv
comma := ,
space := $(empty) $(empty)
KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

RTL := rtl/gwalock_ctrl.sv
BENCH_RTL := rtl/gwalock_ctrl_bench.sv
TB := rtl/tb/ctrl_tb.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim logic layout channel flow plots test pytest signoff crossings stress transfer model-records clean-rtl

all: cosim logic

cosim: $(BUILD)/gwalock_ctrl.vvp

$(BUILD)/gwalock_ctrl.vvp: $(RTL) $(BENCH_RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s gwalock_ctrl_bench -o $@ $(RTL) $(BENCH_RTL)

$(BUILD)/ctrl_tb.vvp: $(RTL) $(TB) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ctrl_tb -o $@ $(RTL) $(TB)

# prints failures = N and unknown_outputs = N for signoff to judge
# signoff reads a failed command as a run with no figure, so this fails only when a figure is missing
logic: $(BUILD)/ctrl_tb.vvp
	@$(VVP) -n $< | tee $(BUILD)/ctrl_tb.log
	@grep -Eq '^failures = [0-9]+$$' $(BUILD)/ctrl_tb.log
	@grep -Eq '^unknown_outputs = [0-9]+$$' $(BUILD)/ctrl_tb.log

$(BUILD):
	mkdir -p $@

# the matched core, drawn from the netlists' sizes; the plot is committed, the GDS never
layout: build/gds/gwalock_core.gds

build/gds/gwalock_core.gds: layout/gwalock_core.py spice/gwalock_core.spice spice/gwalock_mult.spice spice/gwalock_integ.spice
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/gwalock_core.py -rd output=$@

doc/gwalock_core.png: build/gds/gwalock_core.gds layout/plot_core.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot_core.py -rd gds=$< -rd png=$@

# python for the post scripts and the tests
$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the main job: one conversion at typical, counts and errors
channel: cosim $(VENV)/ok
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gwalock.toml channel --corner tt --samples 0

# the control logic through the stock OpenROAD flow at the slow and fast corners, in build/flow
# about 2 minutes on NUM_CORES=2, the default
flow:
	flow/run

pytest: cosim $(VENV)/ok
	$(VENV)/bin/python -m pytest -q

signoff: cosim layout $(VENV)/ok
	@for config in $(CONFIGS); do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; \
	done

# the crossing corners, outside CI: every bench once at each, about 40 minutes on 4 cores
# headroom probes devices by name, which the extracted core has lost, so it runs on the schematic
CROSS_BENCHES := channel,noise,tia_loop,cmfb_loop,powerdown,wakeup,startup,iq_gain,cmp_th,drv_pulse
CROSS_SCHEMATIC := headroom
CROSS_CORNERS := slow_cold_high,fast_hot_low,slow_bcs,fast_wcs
CROSS_JOBS ?= 4

crossings: cosim layout $(VENV)/ok
	mkdir -p build/crossings
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim crossings/gwalock_crossings.toml \
		$(subst $(comma), ,$(CROSS_BENCHES)) --corner $(CROSS_CORNERS) --samples 0 -j $(CROSS_JOBS) \
		--out build/crossings/runs | tee build/crossings/summary.txt
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim crossings/gwalock_crossings.toml \
		$(subst $(comma), ,$(CROSS_SCHEMATIC)) --corner $(CROSS_CORNERS) --samples 0 -j $(CROSS_JOBS) --schematic \
		--out build/crossings/schematic | tee -a build/crossings/summary.txt
	python3 crossings/table.py build/crossings/summary.txt --benches $(CROSS_BENCHES),$(CROSS_SCHEMATIC) \
		--corners $(CROSS_CORNERS) --runs build/crossings/runs/spec --runs build/crossings/schematic/spec \
		--schematic $(CROSS_SCHEMATIC) --run "make crossings at $$(git describe --always --dirty)" \
		> doc/corner_crossings.md

# the channel's stop record, outside CI: the three corners with both forced offsets at the extreme two,
# ten mismatch samples at tt under a second seed, and the crossing corners; about 80 minutes on 3 cores
# a run that stops is recorded, not fatal, so the exit status of signoff sim is ignored here
STRESS_JOBS ?= 3
STRESS_SIM := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim
STRESS_CORNERS := channel --corner ss_cold,ff_hot --samples 0
STRESS_SAMPLES := channel --corner tt --samples 10 --seed 2
STRESS_CROSSINGS := channel --corner $(CROSS_CORNERS) --samples 0

stress: cosim layout $(VENV)/ok
	rm -rf build/stress && mkdir -p build/stress
	-$(STRESS_SIM) signoff/gwalock.toml $(STRESS_CORNERS) -j $(STRESS_JOBS) --out build/stress/corners \
		> build/stress/corners.txt 2>&1
	-$(STRESS_SIM) signoff/gwalock.toml $(STRESS_SAMPLES) -j $(STRESS_JOBS) --out build/stress/samples \
		> build/stress/samples.txt 2>&1
	-$(STRESS_SIM) crossings/gwalock_crossings.toml $(STRESS_CROSSINGS) -j $(STRESS_JOBS) --out build/stress/crossings \
		> build/stress/crossings.txt 2>&1
	$(VENV)/bin/python -m gwalock.stress --commit "$(shell git describe --always --dirty)" \
		--summary "signoff sim signoff/gwalock.toml $(STRESS_CORNERS)" build/stress/corners.txt \
		--summary "signoff sim signoff/gwalock.toml $(STRESS_SAMPLES)" build/stress/samples.txt \
		--summary "signoff sim crossings/gwalock_crossings.toml $(STRESS_CROSSINGS)" build/stress/crossings.txt \
		--samples "signoff sim signoff/gwalock.toml $(STRESS_SAMPLES)" build/stress/samples/spec/channel \
		> doc/channel_stress.md

# count against input amplitude, outside CI: ten frames a run, each path at each corner,
# about 65 minutes a run at tt on one thread
TRANSFER_CORNERS := tt,ss_cold,ff_hot
TRANSFER_JOBS ?= 3

transfer: cosim layout $(VENV)/ok
	mkdir -p build/transfer
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim records/gwalock_records.toml transfer \
		--corner $(TRANSFER_CORNERS) --samples 0 --at lag=0,10 -j $(TRANSFER_JOBS) --out build/transfer/runs
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gwalock.toml iq_gain \
		--corner $(TRANSFER_CORNERS) --samples 0 -j $(TRANSFER_JOBS) --out build/transfer/iq_gain
	$(VENV)/bin/python records/transfer.py --corners $(TRANSFER_CORNERS) --output doc/transfer.md \
		--runs "build/transfer/runs=make transfer at $$(git describe --always --dirty)" \
		--steps "build/transfer/iq_gain=iq_gain of make transfer at $$(git describe --always --dirty)"

# datasheet plots, outside CI: the channel at one corner and the tia loop at the three corners
PLOT_RUNS := build/plots
PLOT_CORNER ?= tt

plots: cosim layout $(VENV)/ok
	rm -rf $(PLOT_RUNS)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gwalock.toml tia_loop \
		--corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(PLOT_RUNS)/tia
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gwalock.toml channel \
		--corner $(PLOT_CORNER) --samples 0 --out $(PLOT_RUNS)/channel
	$(VENV)/bin/python -m gwalock.plots --channel $(PLOT_RUNS)/channel/spec/channel/$(PLOT_CORNER) --corner $(PLOT_CORNER) \
		--tia-loop $(PLOT_RUNS)/tia/spec/tia_loop --output doc \
		--run "make plots at $$(git describe --always --dirty)"

# what CI runs
test: pytest signoff

clean-rtl:
	rm -rf $(BUILD)

# the model's records, outside CI: the model bench at the three sign-off corners (one transistor
# conversion each, about 15 minutes on one thread), then the records on each corner's parameters.
# A stopped conversion still leaves its parameters, so the exit status of signoff sim is ignored here.
# MODEL_SIM=0 writes the records from the runs already in MODEL_RUNS
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_JOBS ?= 2
MODEL_RUNS ?= build/model/runs
MODEL_SIM ?= 1
MODEL_COMMIT ?= $(shell git describe --always --dirty)

model-records: cosim layout $(VENV)/ok
ifeq ($(MODEL_SIM),1)
	mkdir -p build/model
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gwalock.toml model \
		--corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 0 -j $(MODEL_JOBS) --out $(MODEL_RUNS) \
		> build/model/summary.txt 2>&1
endif
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(VENV)/bin/python -m gwalock.model_records \
		$(foreach corner,$(MODEL_CORNERS),--corner $(corner) $(MODEL_RUNS)/spec/model/$(corner)/parameters.json \
		"signoff sim signoff/gwalock.toml model --corner $(corner) on $(MODEL_COMMIT)") > doc/model_records.md
