# ==============================================================================
# Makefile    raimatch build, main job and checks
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PRBS    := build/prbs/prbs7_2g.spice build/prbs/prbs7_1g.spice build/prbs/prbs7_2g_wake.spice

.PHONY: all layout prbs model flow cosim test check records crossings datasheet margin-ctle margin-loss margin-launch margins model-sets model-prbs15 seeded-noise clean

# main job
EYE_RUN := build/signoff/raimatch.sim.eye2g/spec/eye2g/tt
S11_RUN := build/signoff/raimatch.sim.s11/spec/s11/tt_speed_1.0

all: build/requirements.stamp prbs layout model
	signoff sim signoff/raimatch.toml eye2g --corner tt
	signoff sim signoff/raimatch.toml s11 --corner tt --at speed=1
	mkdir -p doc/plots
	$(PYTHON) layout/rx_core.py --out $(CORE_GDS) --png doc/plots/rx_core_layout.png
	$(PYTHON) layout/clamp.py --out $(CLAMP_GDS) --png doc/plots/clamp_layout.png
	$(PYTHON) layout/limiter.py --out $(LIMITER_GDS) --png doc/plots/limiter_layout.png
	$(PYTHON) layout/bias.py --out $(BIAS_GDS) --png doc/plots/bias_layout.png
	$(PYTHON) layout/ctle.py --out $(CTLE_GDS) --png doc/plots/ctle_layout.png
	$(PYTHON) layout/offset_loop.py --out $(LOOP_GDS) --png doc/plots/offset_loop_layout.png
	$(PYTHON) tools/plot.py eye doc/plots/eye2g_tt.png $(EYE_RUN) --rate 2e9 --title "2 Gb/s, tt, every drawn block extracted"
	$(PYTHON) tools/plot.py s11 doc/plots/s11_tt.png $(S11_RUN) --title "Sdd11, 2 Gb/s mode, tt, every drawn block extracted"

# drawn core
# The GDS and the strap resistances that ip/raimatch.spice includes, from the
# layout script; every signoff run reads both, so the main job and the checks
# build them first.
CORE_GDS    := build/layout/rx_core.gds
CORE_STRAPS := build/layout/rx_core_straps.spice
CLAMP_GDS    := build/layout/clamp.gds
CLAMP_STRAPS := build/layout/clamp_straps.spice
LIMITER_GDS  := build/layout/limiter.gds
BIAS_GDS     := build/layout/bias.gds
CTLE_GDS     := build/layout/ctle.gds
CTLE_STRAPS  := build/layout/ctle_straps.spice
LOOP_GDS     := build/layout/offset_loop.gds
LOOP_STRAPS  := build/layout/offset_loop_straps.spice

layout: $(CORE_GDS) $(CORE_STRAPS) $(CLAMP_GDS) $(CLAMP_STRAPS) $(LIMITER_GDS) $(BIAS_GDS) \
        $(CTLE_GDS) $(CTLE_STRAPS) $(LOOP_GDS) $(LOOP_STRAPS)

$(CORE_GDS) $(CORE_STRAPS) &: layout/rx_core.py layout/primitives.py
	$(PYTHON) layout/rx_core.py --out $(CORE_GDS) --straps $(CORE_STRAPS)

$(CLAMP_GDS) $(CLAMP_STRAPS) &: layout/clamp.py layout/primitives.py
	$(PYTHON) layout/clamp.py --out $(CLAMP_GDS) --straps $(CLAMP_STRAPS)

$(LIMITER_GDS): layout/limiter.py layout/primitives.py
	$(PYTHON) layout/limiter.py --out $(LIMITER_GDS)

$(BIAS_GDS): layout/bias.py layout/primitives.py
	$(PYTHON) layout/bias.py --out $(BIAS_GDS)

$(CTLE_GDS) $(CTLE_STRAPS) &: layout/ctle.py layout/primitives.py
	$(PYTHON) layout/ctle.py --out $(CTLE_GDS) --straps $(CTLE_STRAPS)

$(LOOP_GDS) $(LOOP_STRAPS) &: layout/offset_loop.py layout/primitives.py
	$(PYTHON) layout/offset_loop.py --out $(LOOP_GDS) --straps $(LOOP_STRAPS)

# receiver model
# Every simulation loads the compiled model through the [spice] osdi key of the
# sign-off configuration, so each target that simulates builds it first.
MODEL_OSDI := build/model/raimatch_rx.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/raimatch_rx.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# stimulus
prbs: $(PRBS)

build/prbs/prbs7_2g.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --rate 2e9 --out $@

build/prbs/prbs7_1g.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --rate 1e9 --out $@

# one pattern after a long idle, for the wake bench; its post script takes the
# same start
build/prbs/prbs7_2g_wake.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --rate 2e9 --patterns 1 --start 10e-6 --name prbs7_2g_wake --out $@

# calibration logic
# The stock OpenROAD flow places and routes rtl/raimatch_cal.sv once, ahead
# of the checks, because every sign-off corner runs the logic_flow bench and
# the flow must not run four times.  That bench reads this build.
# It also writes the logic's power-down current for the powerdown bench.
FLOW_ODB := build/flow/results/sky130hd/raimatch_cal/base/6_final.odb
FLOW_PD  := build/flow/logic_pd_current.spice

flow: $(FLOW_ODB) $(FLOW_PD)

$(FLOW_ODB) $(FLOW_PD) &: rtl/raimatch_cal.sv rtl/flow.sh rtl/flow/config.mk rtl/flow/constraint.sdc \
                         rtl/flow/pd_power_tb.sv rtl/flow/report.tcl
	rtl/flow.sh build

# the same logic compiled for the wake bench's d_cosim instance
# UNIT_DELAY is left empty, because d_cosim's own output delay stands for the
# clock-to-output time.
KIT_VERILOG := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM_VVP   := build/cosim/raimatch_cal.vvp

cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/raimatch_cal.sv benches/raimatch_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s raimatch_cal_cosim -o $@ \
	    benches/raimatch_cal_cosim.sv rtl/raimatch_cal.sv \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Python packages
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# tests and sign-off
test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

check: build/requirements.stamp prbs layout model flow cosim test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# outside-CI records
# Design-support benches that no row judges.  Each record file is generated
# here and committed with the figures that the design review quotes.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold

records: build/requirements.stamp layout model
	mkdir -p doc/records build/records
	for bench in tail_z limiter_headroom ctle_ac; do \
	    case $$bench in limiter_headroom) speeds="1 0" ;; *) speeds="both" ;; esac; \
	    echo "# generated by make records from signoff sim $$bench --schematic (schematic)" > doc/records/$$bench.txt; \
	    for corner in $(RECORD_CORNERS); do for speed in $$speeds; do \
	        at=""; [ $$speed = both ] || at="--at speed=$$speed"; \
	        rm -rf build/records/$$bench; \
	        signoff sim -j 2 signoff/raimatch.toml $$bench --corner $$corner $$at --schematic \
	            --out build/records/$$bench > build/records/$$bench.log 2>&1 || { cat build/records/$$bench.log; exit 1; }; \
	        echo "== $$corner $$at" >> doc/records/$$bench.txt; \
	        grep -h "^[a-z_0-9]* = " $$(find build/records/$$bench -name run.log) >> doc/records/$$bench.txt; \
	    done; done; \
	done

# crossings outside CI
# Each block's shortest bench runs once at every crossing corner, at both
# speeds where its deck takes {speed}.  The corners come from a configuration
# outside signoff/ that includes the sign-off one, so make check skips it.
# Rows missed there are recorded, and a run that gives no figures fails.
CROSSING_CONFIG  := benches/crossings.toml
CROSSING_CORNERS := ff_hot_low ss_rc_low ff_rc_high
CROSSING_BLOCKS  := rx_core:s11 ctle:ctle_ac limiter,bias:limiter_headroom clamp:ramp offset_loop:loop
CROSSING_RECORD  := doc/records/crossings.txt

crossings: build/requirements.stamp prbs layout model
	mkdir -p doc/records build/crossings
	echo "# generated by make crossings from signoff sim $(CROSSING_CONFIG) BENCH --schematic (schematic)" > $(CROSSING_RECORD)
	status=0; for entry in $(CROSSING_BLOCKS); do \
	    blocks=$${entry%%:*}; bench=$${entry#*:}; \
	    if grep -q '{speed' benches/$$bench.spice; then speeds="1 0"; else speeds="-"; fi; \
	    for corner in $(CROSSING_CORNERS); do for speed in $$speeds; do \
	        at=""; [ $$speed = - ] || at="--at speed=$$speed"; \
	        out=build/crossings/$$bench; rm -rf $$out; \
	        signoff sim -j 2 $(CROSSING_CONFIG) $$bench --corner $$corner $$at --schematic \
	            --out $$out > $$out.log 2>&1; \
	        echo "== $$blocks $$bench $$corner $$at" >> $(CROSSING_RECORD); \
	        figures=$$(grep -h "^[a-z_0-9]* = " $$(find $$out -name run.log) 2>/dev/null); \
	        if [ -z "$$figures" ] || grep -q "not measured\|ngspice: Error\|gave no value" $$out.log; then \
	            echo "run failed:" >> $(CROSSING_RECORD); \
	            grep -h "found nothing\|gave no value\|not measured\|Error" $$out.log | head -3 >> $(CROSSING_RECORD); \
	            cat $$out.log; status=1; \
	        else \
	            echo "$$figures" >> $(CROSSING_RECORD); \
	            grep "^row " $$out.log >> $(CROSSING_RECORD) || true; \
	        fi; \
	    done; done; \
	done; exit $$status

# datasheet plots, outside CI
# The eyes at ff_cold, the corner with the smallest eye, the return loss at
# every corner, the HBM zaps at ss_cold, where the diodes drop the most, and
# the psr seeds at every corner, and the model at ss_hot, where its 1 Gb/s
# peaking error is largest, each on the extracted core.
DS      := build/datasheet
PLOT    := $(PYTHON) tools/plot.py
CORNERS := tt ss_hot ss_cold ff_cold

datasheet: build/requirements.stamp prbs layout model
	mkdir -p $(DS) doc/plots
	rm -rf $(DS)/eye2g $(DS)/eye1g $(DS)/s11 $(DS)/hbm $(DS)/psr $(DS)/model
	signoff sim -j 4 signoff/raimatch.toml eye2g --corner ff_cold --out $(DS)/eye2g > $(DS)/eye2g.log
	signoff sim -j 4 signoff/raimatch.toml eye1g --corner ff_cold --out $(DS)/eye1g > $(DS)/eye1g.log
	signoff sim -j 4 signoff/raimatch.toml s11 --corner tt,ss_hot,ss_cold,ff_cold --at speed=1 --out $(DS)/s11 > $(DS)/s11.log
	signoff sim -j 4 signoff/raimatch.toml hbm --corner ss_cold --at zap=1,4 --at vzap=2000 --out $(DS)/hbm > $(DS)/hbm.log
	signoff sim -j 4 signoff/raimatch.toml psr --corner tt,ss_hot,ss_cold,ff_cold --at speed=0,1 --out $(DS)/psr > $(DS)/psr.log
	signoff sim -j 4 signoff/raimatch.toml model --corner ss_hot --out $(DS)/model > $(DS)/model.log
	$(PLOT) eye doc/plots/eye2g_ff_cold.png $(DS)/eye2g/spec/eye2g/ff_cold --rate 2e9 --title "2 Gb/s, ff_cold, every drawn block extracted"
	$(PLOT) eye doc/plots/eye1g_ff_cold.png $(DS)/eye1g/spec/eye1g/ff_cold --rate 1e9 --title "1 Gb/s, ff_cold, every drawn block extracted"
	$(PLOT) s11-corners doc/plots/s11_corners.png $(foreach c,$(CORNERS),$(c)=$(DS)/s11/spec/s11/$(c)_speed_1.0) \
	    --title "Sdd11, 2 Gb/s mode, every drawn block extracted"
	$(PLOT) hbm doc/plots/hbm_ss_cold.png "PS, 2 kV=$(DS)/hbm/spec/hbm/ss_cold_vzap_2000.0_zap_1.0" \
	    "ND, 2 kV=$(DS)/hbm/spec/hbm/ss_cold_vzap_2000.0_zap_4.0" --title "HBM at ss_cold, every drawn block extracted"
	$(PLOT) psr doc/plots/psr_seeds.png $(DS)/psr/spec/psr --title "psr, 30 seeds, every drawn block extracted"
	$(PLOT) model doc/plots/model_ss_hot.png $(DS)/model/spec/model/ss_hot \
	    --title "Model against transistors, ss_hot, every drawn block extracted"

# margins outside CI
# The eye at the CTLE output, and the largest channel loss and smallest launch
# that still give no bit error, at tt and at the eye's worst corner, on the
# extracted core.  The margin benches take loss_scale and swing through --at.
MARGIN_CONFIG  := benches/margins.toml
MARGIN_CORNERS := tt,ff_cold
MARGIN_CHANNEL := build/margin/channel_scaled.spice
MARGIN_DEPS    := build/requirements.stamp prbs layout model $(MARGIN_CHANNEL)

$(MARGIN_CHANNEL): tools/channel_fit.py
	mkdir -p $(dir $@)
	$(PYTHON) tools/channel_fit.py --scale-param loss_scale --out $@

margin-ctle margin-loss margin-launch: margin-%: $(MARGIN_DEPS)
	$(PYTHON) tools/margin.py $* --config $(MARGIN_CONFIG) --corners $(MARGIN_CORNERS) \
	    --out doc/records/margin_$*.txt --work build/margin/$*

margins: margin-ctle margin-loss margin-launch

# model parameter sets
# The model bench fits every corner and leaves its fresh set beside the run.
# The committed set is held against the fit by the bench itself, so a corner
# whose committed set is stale or missing fails there and is still written.
# The datasheet's table of the sets is then written from the new files.
SET_CORNERS := tt ss_hot ss_cold ff_cold

model-sets: build/requirements.stamp layout model
	mkdir -p model/sets build/model_sets
	for corner in $(SET_CORNERS); do \
	    out=build/model_sets/$$corner; rm -rf $$out; \
	    signoff sim -j 2 signoff/raimatch.toml model --corner $$corner --out $$out > $$out.log 2>&1; \
	    fresh=$$(find $$out -name set.spice | head -1); \
	    [ -n "$$fresh" ] || { cat $$out.log; exit 1; }; \
	    cp $$fresh model/sets/$$corner.spice; \
	done
	$(PYTHON) tools/set_table.py doc/datasheet.rst

# PRBS15 record of the model, outside CI
# PRBS15 at 2 Gb/s through the bench channel into the model with the tt and
# ss_cold sets, beside the transistors' PRBS7 eye2g at the same corners.  The
# model runs share one set file, so they go one after the other, beside the
# transistor runs.  Each CPU time is that of the whole signoff sim command.
P15        := build/model_prbs15
P15_CONFIG := benches/model_prbs15.toml
P15_RECORD := doc/records/model_prbs15.txt
P15_CPU    := /usr/bin/time -f "%U %S"

build/prbs/prbs15_2g.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --rate 2e9 --order 15 --out $@

model-prbs15: build/requirements.stamp prbs layout model build/prbs/prbs15_2g.spice
	mkdir -p doc/records $(P15)
	rm -rf $(P15)/model_* $(P15)/eye2g_*
	( for corner in tt ss_cold; do \
	    cp model/sets/$$corner.spice $(P15)/set.spice; \
	    $(P15_CPU) -o $(P15)/model_$$corner.cpu signoff sim -j 1 $(P15_CONFIG) model_prbs15 \
	        --corner $$corner --out $(P15)/model_$$corner > $(P15)/model_$$corner.log 2>&1 || exit 1; \
	done ) & models=$$!; \
	( for corner in tt ss_cold; do \
	    $(P15_CPU) -o $(P15)/eye2g_$$corner.cpu signoff sim -j 1 signoff/raimatch.toml eye2g \
	        --corner $$corner --out $(P15)/eye2g_$$corner > $(P15)/eye2g_$$corner.log 2>&1 || exit 1; \
	done ) & eyes=$$!; \
	status=0; wait $$models || status=1; wait $$eyes || status=1; \
	[ $$status = 0 ] || { tail -5 $(P15)/*.log; exit 1; }
	$(PYTHON) tools/speed_record.py --out $(P15_RECORD) \
	    --title "generated by make model-prbs15: model PRBS15 (signoff sim $(P15_CONFIG) model_prbs15), transistors PRBS7 (signoff sim signoff/raimatch.toml eye2g, every drawn block extracted)" \
	    --model tt=$(P15)/model_tt --model ss_cold=$(P15)/model_ss_cold \
	    --transistors tt=$(P15)/eye2g_tt --transistors ss_cold=$(P15)/eye2g_ss_cold

# seeded-noise check, outside CI
# At tt and 2 Gb/s a small launch crosses the channel with seeded noise at the
# pads.  Chunk 0 is the clean run and chunks 1 to 3 carry independent noise,
# each over 20 judged PRBS7 patterns.  The psr bench's noise run at the same corner
# gives the output rms for the prediction.
NC          := build/noise_check
NC_PATTERNS := 21
NC_RECORD   := doc/records/seeded_noise.txt
NC_RUNS     := $(NC)/runs/spec/seeded_noise

seeded-noise: build/requirements.stamp layout model
	mkdir -p doc/records $(NC)
	$(PYTHON) tools/noise_check.py stimulus --patterns $(NC_PATTERNS) --out $(NC)/prbs7_2g_long.spice
	rm -rf $(NC)/noise $(NC)/runs
	signoff sim -j 2 signoff/raimatch.toml psr --corner tt --at speed=1 --samples 0 \
	    --out $(NC)/noise > $(NC)/noise.log 2>&1 || { cat $(NC)/noise.log; exit 1; }
	signoff sim -j 4 benches/noise_check.toml seeded_noise --corner tt --at chunk=0,1,2,3 \
	    --out $(NC)/runs > $(NC)/runs.log 2>&1 || { cat $(NC)/runs.log; exit 1; }
	$(PYTHON) tools/noise_check.py record --patterns $(NC_PATTERNS) \
	    --clean $(NC_RUNS)/tt_chunk_0.0 --noisy $(NC_RUNS)/tt_chunk_1.0 $(NC_RUNS)/tt_chunk_2.0 $(NC_RUNS)/tt_chunk_3.0 \
	    --noise-log $(NC)/noise/spec/psr/tt_speed_1.0/run.log --out $(NC_RECORD) \
	    --header "generated by make seeded-noise from signoff sim benches/noise_check.toml seeded_noise --corner tt --at chunk=0,1,2,3 and signoff sim signoff/raimatch.toml psr --corner tt --at speed=1 (every drawn block extracted)"

clean:
	rm -rf build spec
