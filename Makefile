# Build, simulation and test targets of ArtIncrementalMonitor

IVERILOG ?= iverilog -g2012
VVP ?= vvp -n
PYTHON ?= python3

RTL := $(sort $(wildcard rtl/*.sv))

# Each bench runs once per entry, as BENCH or BENCH@N for another N
RTL_BENCHES := tb_digital tb_digital@192 tb_cosim

.PHONY: all sim test cosim layout model model-sweep method pictures rtl-test unit signoff crossings datasheet clean

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cosim layout model

# One conversion of +0.5 Vref at typical, on transistors with the logic in Icarus (about 20 minutes)
sim: cosim
	signoff sim signoff/adc.toml convert --corner tt

# What CI runs
test: cosim layout model rtl-test unit signoff

# Every configuration, whole; signoff's own exit status decides, and the open list is printed after it
signoff: cosim layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending (open rows, parts not built yet):"; cat signoff/pending; \
	exit $$status

# The first integrator's two drawn cells and their assembly
layout: build/layout/ota1.gds build/layout/sc1.gds build/layout/integ1.gds

build/layout/ota1.gds build/layout/sc1.gds build/layout/integ1.gds &: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/integ1.tcl > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }

# Pictures of the drawn cells for the design notes (committed as doc/ota1.png, doc/sc1.png and doc/integ1.png)
pictures: layout
	$(PYTHON_EXE) layout/plot_gds.py build/layout/ota1.gds doc/ota1.png 900 500
	$(PYTHON_EXE) layout/plot_gds.py build/layout/sc1.gds doc/sc1.png 800 800
	$(PYTHON_EXE) layout/plot_gds.py build/layout/integ1.gds doc/integ1.png 900 480

# Outside CI: each block's shortest bench at the crossings of the supply, temperature and
# passive ranges, and whole conversions at both ends of the input common-mode range
crossings: cosim layout
	@mkdir -p build/crossings
	@for bench in clocks startup settle loop1 loop2 incm convert; do \
		signoff sim crossings/crossings.toml $$bench | tee build/crossings/$$bench.txt; \
	done
	signoff sim crossings/cm_ends.toml convert | tee build/crossings/cm_ends.txt

# Curves of the datasheet from the last signoff run of signoff/adc.toml (outside CI)
# DATASHEET_RUN names that run on every figure; give it when the run was not made in this checkout.
DATASHEET_RUN ?= signoff run signoff/adc.toml, commit $(shell git rev-parse --short HEAD)

datasheet:
	$(PYTHON) doc/plots.py build/signoff/adc --run "$(DATASHEET_RUN)"

# Outside CI: whole conversions at slow of -0.6, -0.3, 0, +0.3 and +0.6 Vref, to set beside
# the model's codes (about 25 minutes of one core each)
model-sweep: cosim layout model
	@mkdir -p build/crossings
	signoff sim crossings/model_sweep.toml sweep -j 4 --out build/signoff/model_sweep \
		| tee build/crossings/model_sweep.txt

# Outside CI: one conversion at each corner under the trapezoidal rule and Gear at the
# converter benches' 50 ns step limit, and the alternate bench under Gear at typical (about
# 25 minutes of one core a conversion). METHOD_RUNS can name the other runs of
# crossings/method.toml: trap20 gear20 damped50 gear50_trtol14 gear50_trtol28.
METHOD_RUNS ?= trap50 gear50

method: cosim layout
	@mkdir -p build/crossings
	signoff sim crossings/method.toml $(METHOD_RUNS) -j 8 --out build/signoff/method \
		| tee build/crossings/method.txt
	signoff sim crossings/method_alternate.toml alternate --out build/signoff/method_alternate \
		| tee build/crossings/method_alternate.txt

clean:
	rm -rf build

cosim: build/adc_cosim.vvp

# Real-number model of the loop, built by Verilator for speed; Icarus runs the same sources
MODEL := model/adc_loop.sv model/model_run.sv
VERILATOR ?= verilator

model: build/model/model_run

build/model/model_run: $(MODEL)
	@mkdir -p build/model
	$(VERILATOR) --binary -j 1 -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC --top-module model_run \
		-Mdir build/model/obj -o ../model_run $(MODEL) > build/model/verilator.log 2>&1 \
		|| { cat build/model/verilator.log; exit 1; }

build/adc_cosim.vvp: $(RTL)
	@mkdir -p build
	$(IVERILOG) -s adc_cosim -o $@ $(RTL)

rtl-test: $(foreach bench,$(RTL_BENCHES),build/rtl/$(subst @,_,$(bench)).vvp)
	@for image in $^; do \
		$(VVP) $$image > $$image.log; status=$$?; cat $$image.log; \
		if [ $$status -ne 0 ] || ! grep -q ', 0 failed$$' $$image.log; then \
			echo "$$image failed"; exit 1; \
		fi; \
	done

build/rtl/%.vvp: tests/rtl/%.sv $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -s $* -o $@ $(RTL) $<

build/rtl/tb_digital_192.vvp: tests/rtl/tb_digital.sv $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -s tb_digital -P tb_digital.N=192 -o $@ $(RTL) $<

unit:
	$(PYTHON) -m pytest -q tests
