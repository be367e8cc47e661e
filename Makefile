PYTHON ?= python3
IVERILOG ?= iverilog
NGSPICE ?= ngspice
SIGNOFF ?= signoff

CONFIG := signoff/megaf.toml
REF_CONFIG := signoff/megaf_ref.toml
LEAVES := ota cap_c1 cap_c2 cap_c3
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := cmfb bias quadrature hd3 integrator refdet loop
MC_CORNERS := ss_cold ss_hot
MC_SAMPLES := 200
SEQUENCER_VVP := build/seq/megaf_seq.vvp
SEQUENCER_SMOKE := build/seq/smoke

.PHONY: all typ test unit ladder seq seq-smoke corners mc layout ota-netlist model figures clean

all: seq

typ: seq ota-netlist
	$(SIGNOFF) sim $(CONFIG) lock --corner tt

# The macro's two configurations run side by side, the lost-REF cases on 2
# cores and the rest on 6, with the drawn leaves' own configurations one after
# another beside them. The logs follow in that order, the macro's last, since
# CI reads the verdict from the last line. Ten runs on the 8 cores slowed the
# lock and wake runs past their time-outs, while the leaves' one extra run
# lasts about five minutes.
test: unit seq layout ota-netlist
	(status=0; for leaf in $(LEAVES); do $(SIGNOFF) run signoff/$$leaf.toml || status=1; done; exit $$status) \
		> build/leaves.log 2>&1 & leaves_pid=$$!; \
	$(SIGNOFF) run $(REF_CONFIG) -j 2 > build/megaf_ref.log 2>&1 & ref_pid=$$!; \
	$(SIGNOFF) run $(CONFIG) -j 6 > build/megaf.log 2>&1; main_status=$$?; \
	wait $$leaves_pid; leaves_status=$$?; \
	wait $$ref_pid; ref_status=$$?; \
	cat build/leaves.log build/megaf_ref.log build/megaf.log; \
	test $$leaves_status -eq 0 && test $$ref_status -eq 0 && test $$main_status -eq 0

unit:
	$(PYTHON) -m pytest -q tests

ladder:
	$(PYTHON) model/ladder.py --order 3 --ripple-db 0.5 --gm 12.5e-6 --edge 1e6

seq: $(SEQUENCER_VVP)

$(SEQUENCER_VVP): rtl/megaf_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s megaf_seq -o $@ rtl/megaf_seq.sv

# sequencer smoke run
# The run folder mirrors benches/ and cells/, so the deck's own include works.
# $ROOT becomes a path relative to the run folder, because ngspice may lower
# the case of a path in sim_args.
seq-smoke: $(SEQUENCER_VVP)
	rm -rf $(SEQUENCER_SMOKE)
	mkdir -p $(SEQUENCER_SMOKE)/benches $(SEQUENCER_SMOKE)/cells
	sed 's|\$$ROOT|../../../..|g' cells/sequencer.spice > $(SEQUENCER_SMOKE)/cells/sequencer.spice
	cp benches/sequencer_smoke.sp $(SEQUENCER_SMOKE)/benches/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SEQUENCER_SMOKE)/benches/
	echo 'set num_threads=1' >> $(SEQUENCER_SMOKE)/benches/.spiceinit
	cd $(SEQUENCER_SMOKE)/benches && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
		$(NGSPICE) -b sequencer_smoke.sp > sequencer_smoke.log 2>&1
	grep -E '^[a-z_0-9.]+ = [^ ]' $(SEQUENCER_SMOKE)/benches/sequencer_smoke.log

# crossings
# Each block's shortest bench at the corners beyond the locked five. Every
# bench's output and row table is kept in runs/corners/, failures too, and
# the target fails at the end if any bench did.
corners: seq
	mkdir -p runs/corners
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim $(CROSSINGS) $$bench > runs/corners/$$bench.txt 2>&1 || status=1; \
		cp build/signoff/crossings.sim.$$bench/spec/table.md runs/corners/$$bench.md || status=1; \
	done; \
	exit $$status

# mismatch
# 200 fixed-seed samples of the quadrature bench at each slow corner
mc: ota-netlist
	mkdir -p runs/mc
	status=0; \
	for corner in $(MC_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) quadrature --corner $$corner --samples $(MC_SAMPLES) > runs/mc/$$corner.txt 2>&1 || status=1; \
		$(PYTHON) benches/mc_summary.py build/signoff/megaf.sim.quadrature/spec/values.csv --row mismatch_edge \
			--samples $(MC_SAMPLES) --target 1.0 --min 0.94 --max 1.06 > runs/mc/$$corner.md || status=1; \
	done; \
	exit $$status

# drawn leaves
# build/layout/CELL.gds for each cell that layout/megaf_layout.py draws
layout:
	$(or $(PYTHON_EXE),python3) layout/megaf_layout.py --out build/layout

# unit OTA as the macro simulates it
# Magic's netlist of the drawn OTA, with each device's fingers joined back into
# the schematic's device so that the benches' device probes find it
ota-netlist: layout
	$(SIGNOFF) extract signoff/ota.toml ota
	$(PYTHON) layout/join_fingers.py build/extracted/ota.spice --schematic cells/ota.spice --cell ota --out build/layout/ota.spice

# model
# The Python model fitted from block runs at every corner, its yield and its
# edge against the transistors' quadrature edge
model: ota-netlist
	$(SIGNOFF) sim $(CONFIG) model

# datasheet curves
# The locked response, the wake transient and the mismatch histogram, drawn
# from a sign-off run's values and its benches' data files
RUN ?= build/signoff/megaf
figures:
	$(PYTHON) doc/figures/plot_datasheet.py $(RUN) --out doc/figures

clean:
	rm -rf build
