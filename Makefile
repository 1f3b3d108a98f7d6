IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build/rtl
VENV := build/venv

RTL := rtl/gwalock_ctrl.sv
BENCH_RTL := rtl/gwalock_ctrl_bench.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim logic channel test pytest signoff clean-rtl

all: cosim logic

cosim: $(BUILD)/gwalock_ctrl.vvp

$(BUILD)/gwalock_ctrl.vvp: $(RTL) $(BENCH_RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s gwalock_ctrl_bench -o $@ $(RTL) $(BENCH_RTL)

$(BUILD)/ctrl_tb.vvp: $(RTL) tests/ctrl_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ctrl_tb -o $@ $(RTL) tests/ctrl_tb.sv

# prints failures = N and unknown_outputs = N, and fails on either
logic: $(BUILD)/ctrl_tb.vvp
	@$(VVP) -n $< | tee $(BUILD)/ctrl_tb.log
	@grep -Eq '^failures = 0$$' $(BUILD)/ctrl_tb.log
	@grep -Eq '^unknown_outputs = 0$$' $(BUILD)/ctrl_tb.log

$(BUILD):
	mkdir -p $@

# python for the post scripts and the tests
$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the main job: one conversion at typical, counts and errors
channel: cosim $(VENV)/ok
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/gwalock.toml channel --corner tt --samples 0

pytest: cosim $(VENV)/ok
	$(VENV)/bin/python -m pytest -q

signoff: cosim $(VENV)/ok
	@for config in $(CONFIGS); do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; \
	done

# what CI runs
test: pytest signoff

clean-rtl:
	rm -rf $(BUILD)
