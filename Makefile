PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

VVP = build/rtl/sith_trim.vvp build/rtl/sith_trim_sweep.vvp build/rtl/sith_trim_edges.vvp \
      build/rtl/model_channel.vvp build/rtl/model_sweep.vvp build/rtl/model_trim.vvp

.PHONY: all rtl gds layout-png test pytest signoff channel channel-mismatch channel-50mhz sim switch-table ablation clamp crossings \
        model model-records noise droop logic flow plots clean

all: rtl

rtl: $(VVP)

build/rtl/sith_trim.vvp: rtl/sith_trim_cosim.sv rtl/sith_trim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s sith_trim_cosim -o $@ $^

build/rtl/sith_trim_sweep.vvp: bench/sith_trim_sweep.sv rtl/sith_trim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s sith_trim_sweep -o $@ $^

build/rtl/sith_trim_edges.vvp: bench/sith_trim_edges.sv rtl/sith_trim_cosim.sv rtl/sith_trim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s sith_trim_edges -o $@ $^

build/rtl/model_%.vvp: bench/model_%.sv model/sith_model.sv rtl/sith_trim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s model_$* -o $@ model/sith_model.sv $< rtl/sith_trim.sv

# the drawn core and its picture
gds:
	$(LAYOUT_PYTHON) tools/draw_sith_core.py build/gds/sith_core.gds

layout-png: gds
	$(LAYOUT_PYTHON) tools/plot_sith_core.py build/gds/sith_core.gds doc/sith_core_layout.png

# what CI runs
test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

# the main job: one channel run at one corner, with its figures
channel: rtl gds
	$(SIGNOFF) sim signoff/sith.toml channel --corner $(CORNER) --samples 0 --at fclk=25e6

# the channel's mismatch samples, and the channel at a 50 MHz clock
channel-mismatch: rtl gds
	$(SIGNOFF) sim signoff/sith.toml channel --corner $(CORNER) --samples 8 --at fclk=25e6 --out build/signoff/channel-mismatch

channel-50mhz: rtl gds
	$(SIGNOFF) sim signoff/sith.toml channel --corner $(CORNER) --samples 0 --at fclk=50e6 --out build/signoff/channel-50mhz

# any bench at one corner: make sim BENCH=loop CORNER=ss
sim: rtl gds
	$(SIGNOFF) sim signoff/sith.toml $(BENCH) --corner $(CORNER)

# doc/switch_conductance.md from the switch bench at every corner
switch-table: gds
	$(PYTHON) tools/switch_table.py

# the channel with parts of the gate switch removed, into doc/ablation.md
ablation: rtl
	$(PYTHON) tools/ablation.py

# recovery from the input clamp and from clipping at one corner
clamp: rtl gds
	$(SIGNOFF) sim signoff/sith.toml clamp --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, into doc/crossings.md
crossings: rtl gds
	$(PYTHON) tools/crossings.py

# the model bench at one corner: fit, the model's own trim and records, the transistor channel
model: rtl gds
	$(SIGNOFF) sim signoff/sith.toml model --corner $(CORNER) --out build/model/bench-$(CORNER)

# records too long for CI on the model, fitted at every corner, into doc/model_records.md
model-records: rtl gds
	$(PYTHON) tools/model_records.py

# doc/noise.md from the noise bench at every corner
noise: gds
	$(PYTHON) tools/noise_table.py

# held current with the clock stopped, at ff and 100 C, at 0, 50 and 100 uA
droop: rtl gds
	$(SIGNOFF) sim signoff/sith.toml droop --corner ff --at level=0,50e-6,100e-6 --out build/droop

# the self-checking bench and reset test of sith_trim around the model
logic: rtl
	sh tools/logic_bench.sh

# sith_trim through the OpenROAD flow, into build/flow
flow:
	sh tools/flow_sith_trim.sh

# the datasheet's plots from the last signoff run, into doc/
plots:
	$(PYTHON) tools/plot_datasheet.py build/signoff/sith

clean:
	rm -rf build
