PYTHON ?= python3
JOBS ?= 2  # ngspice runs at once in the record targets
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout crossings offset-seeds offset-spread model-records test pytest signoff channel-plot plots clean

all: rtl

rtl: build/cal_sar.vvp

# cal_sar's sources and options, with the kit's models of its clock gate, come from measure/rtl.py,
# which the benches that compile it also use.
build/cal_sar.vvp: rtl/cal_sar.sv measure/rtl.py
	mkdir -p build
	sources="$$($(PYTHON) -m measure.rtl)" && iverilog -g2012 -o $@ $$sources

# LAYOUT
# Each script under layout/ but helpers.tcl draws one block and writes BLOCK.gds in the folder that
# Magic runs in.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/helpers.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)

# Magic exits 0 when a script stops on a Tcl error, so the old GDS is removed first and its absence
# stops the build.
build/layout/%.gds: layout/%.tcl layout/helpers.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# CROSSINGS
# Each block's shortest bench once at the five crossings, outside CI.
CROSSING_CORNERS := ss_cold_1v9,ff_hot_1v7,ss_cold_1v7_low_rc,ff_hot_1v9_high_rc,ff_cold_1v7_high_rc
CROSSING_BENCHES := ctia buffer inl vref noise memory offset channel

crossings: rtl layout
	signoff sim crossings/teapix_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS)

# OFFSET SEEDS
# The offset bench with 40 mismatch seeds at each locked corner, and at the trim span's worst point, a
# crossing, outside CI, and the recorded table.
SEED_CORNERS := tt slow_cold fast_hot
SPAN_WORST := ff_cold_1v7_high_rc
SEEDS := 40

offset-seeds: rtl layout
	@for corner in $(SEED_CORNERS); do \
		echo "== offset, $(SEEDS) seeds at $$corner"; \
		signoff sim signoff/teapix.toml offset --samples $(SEEDS) --corner $$corner --out build/signoff/seeds-$$corner -j $(JOBS); \
	done
	@echo "== offset, $(SEEDS) seeds at $(SPAN_WORST)"
	signoff sim crossings/teapix_crossings.toml offset --samples $(SEEDS) --corner $(SPAN_WORST) --out build/signoff/seeds-$(SPAN_WORST) -j $(JOBS)
	$(PYTHON) measure/seeds.py --seeds $(SEEDS) --output doc/offset_seeds.rst \
		$(foreach corner,$(SEED_CORNERS),$(corner)=build/signoff/seeds-$(corner)) \
		crossings/teapix_crossings.toml:$(SPAN_WORST)=build/signoff/seeds-$(SPAN_WORST)

# OFFSET SPREAD
# Model columns at each locked corner, their mismatch drawn from the 40-seed runs of the offset bench
# in build/signoff, each calibrated by cal_sar in Icarus, and the recorded table and histograms.
SPREAD_COLUMNS := 1000
SPREAD_DRAW_SEED := 2027

# On a fresh clone the seed runs are made first, one corner at a time, and an existing run is reused.
SEED_RUNS := $(foreach corner,$(SEED_CORNERS),build/signoff/seeds-$(corner)/spec/values.csv)

build/signoff/seeds-%/spec/values.csv: | rtl layout
	signoff sim signoff/teapix.toml offset --samples $(SEEDS) --corner $* --out build/signoff/seeds-$* -j $(JOBS)

offset-spread: $(SEED_RUNS)
	$(PYTHON) bench/offset_spread.py --seeds $(SEEDS) --columns $(SPREAD_COLUMNS) --draw-seed $(SPREAD_DRAW_SEED) \
		--work build/offset_spread --output doc/offset_spread.rst --plot doc/offset_spread.png \
		$(foreach corner,$(SEED_CORNERS),$(corner)=build/signoff/seeds-$(corner))

# MODEL RECORDS
# The model bench at each locked corner, then the model's fine linearity sweep with each corner's
# parameters, outside CI. A corner that fails is recorded as failed, and the target then fails too.
MODEL_CORNERS := tt slow_cold fast_hot

model-records: rtl layout
	@status=0; \
	for corner in $(MODEL_CORNERS); do \
		echo "== model bench at $$corner"; \
		signoff sim signoff/teapix.toml model --corner $$corner --out build/signoff/model-$$corner -j 1 || status=1; \
	done; \
	$(PYTHON) bench/model.py records --output doc/model_records.rst \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=build/signoff/model-$(corner)) || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole. Only SIGNOFF PASS is signed off.
signoff: rtl layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# The channel at typical, and its main waveforms as a PNG.
channel-plot: rtl layout
	signoff sim signoff/teapix.toml channel --corner tt
	$(PYTHON) bench/plot_channel.py build/signoff/teapix.sim.channel/spec/channel/tt/channel.data -o doc/channel_tt.png

# DATASHEET PLOTS
# The noise terms and the trim transfer at the three locked corners, each drawn block's layout and
# cal_sar's routed layout from the stock flow, as small PNGs under doc/.
PLOT_CORNERS := tt slow_cold fast_hot
PLOT_CORNER_LIST := tt,slow_cold,fast_hot
LAYOUT_PLOTS := pixel:pixel:900 comparator_core:comparator:900 trim_dac:trim:460 column:column:500 sar_io:sar_io:700

plots: rtl layout
	signoff sim signoff/teapix.toml noise --corner $(PLOT_CORNER_LIST) --out build/signoff/plots-noise -j $(JOBS)
	$(PYTHON) bench/plot_noise.py $(foreach corner,$(PLOT_CORNERS),$(corner)=build/signoff/plots-noise/spec/noise/$(corner)_temp_85) -o doc/noise_terms.png
	signoff sim signoff/trim_dac.toml trim --corner $(PLOT_CORNER_LIST) --samples 0 --out build/signoff/plots-trim -j $(JOBS)
	$(PYTHON) bench/plot_trim.py $(foreach corner,$(PLOT_CORNERS),$(corner)=build/signoff/plots-trim/spec/trim/$(corner)) -o doc/trim_transfer.png
	@for entry in $(LAYOUT_PLOTS); do \
		set -- $$(echo $$entry | tr : ' '); \
		echo "$(PYTHON_EXE) layout/plot.py build/layout/$$1.gds doc/$$2_layout.png --width $$3"; \
		$(PYTHON_EXE) layout/plot.py build/layout/$$1.gds doc/$$2_layout.png --width $$3 || exit 1; \
	done
	signoff sim signoff/teapix.toml flow --out build/signoff/plots-flow
	$(PYTHON_EXE) layout/plot.py build/signoff/plots-flow/spec/flow/tt/orfs/results/sky130hd/cal_sar/base/6_final.gds doc/cal_sar_layout.png --width 600 --no-labels

clean:
	rm -rf build
