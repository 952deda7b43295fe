PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test pytest signoff channel-plot clean

all: rtl

rtl: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole. Only SIGNOFF PASS is signed off.
signoff: rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# The channel at typical, and its main waveforms as a PNG.
channel-plot: rtl
	signoff sim signoff/teapix.toml channel --corner tt
	$(PYTHON) bench/plot_channel.py build/signoff/teapix.sim.channel/spec/channel/tt/channel.data -o doc/channel_tt.png

clean:
	rm -rf build
