# THUMP readout channel

CORNER ?= tt
CORNERS := tt slow cold fast
PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
CONFIG := signoff/thump.toml
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/csa.gds build/layout/shaper.gds
CARD ?= build/model_card_$(CORNER).sp
SEEDS ?= 200
NOISE_CODES := 14,18,22,26,30
NOISE_CDETS := 2p,6p,13p,20p
MODEL_BENCH := thump/model_bench.py thump/model_fit.py $(wildcard circuits/*.sp benches/*.inc benches/model_*.sp)
MODEL_BENCH += benches/noise.sp benches/servo_loop.sp

.PHONY: all rtl model tables sim ramp crossings noise-bias power-blocks check kit corner layout extract scurve model-runs logic flow datasheet moscaps supply-dvdd

all: rtl model

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2" >&2; exit 2; }
	@test -d "$(KIT)/libs.tech/ngspice/models" || { echo "no IHP SG13G2 kit under $(PDK_ROOT) (looked for $(KIT)/libs.tech/ngspice/models)" >&2; exit 2; }

rtl: build/rtl/calibration.vvp

build/rtl/calibration.vvp: rtl/calibration.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

model: build/model/thump.osdi

build/model/thump.osdi: model/thump.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# model card of a corner, fitted by the model bench to its block runs
build/model_card_%.sp: build/model/thump.osdi $(MODEL_BENCH) $(CORE_GDS)
	signoff sim $(CONFIG) model --corner $* -j 1 --out build/model_card/$*
	cp build/model_card/$*/spec/model/$*/model_channel/model_card.sp $@

# threshold scans on the model, noise sized to the card's ENC
scurve: kit $(CARD)
	$(PYTHON) -m thump.scurve --card $(CARD) --seeds $(SEEDS) --out build/scurve

# calibrations with noise (tt and slow), strip relaxation, shift against the hit rate, tail after a large hit
model-runs: kit rtl build/model_card_tt.sp build/model_card_slow.sp
	$(PYTHON) -m thump.model_runs --card build/model_card_tt.sp --out build/model_runs
	$(PYTHON) -m thump.model_runs --card build/model_card_slow.sp --runs majority --out build/model_runs/slow

tables: kit
	$(PYTHON) -m thump.tables build/tables doc

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# noise bench over BIAS codes and strip capacitances, four corners, extracted core, 2 runs at a time
noise-bias: kit rtl $(CORE_GDS)
	signoff sim $(CONFIG) noise --corner tt,slow,cold,fast --at bias_code=$(NOISE_CODES) -j 2 --out build/noise_bias/bias
	signoff sim $(CONFIG) noise --corner tt,slow,cold,fast --at cdet=$(NOISE_CDETS) -j 2 --out build/noise_bias/cdet
	$(PYTHON) -m thump.noise_bias build/noise_bias

# each block's supply current and power, four corners
power-blocks: kit rtl $(CORE_GDS)
	signoff sim $(CONFIG) power_blocks --corner tt,slow,cold,fast -j 2 --out build/power_blocks

# the supply-step bench with a 50 mV DVDD step too, four corners, both signs
supply-dvdd: kit rtl $(CORE_GDS)
	signoff sim $(CONFIG) supply_step --corner tt,slow,cold,fast --at record_dvdd=1 -j 2 --out build/supply_dvdd

# each MOS capacitor's value at its node's level and over a 10 fC hit, four corners: the HV NMOS
# capacitors of shaper and servo, and the csa's load-gate filter capacitor
moscaps: kit rtl $(CORE_GDS)
	signoff sim $(CONFIG) moscap_nmos --corner tt,slow,cold,fast -j 2 --out build/moscaps
	signoff sim $(CONFIG) filter_cap --corner tt,slow,cold,fast -j 2 --out build/filter_cap

# from the last sign-off runs and sweeps, each made first where there is none; a partial sign-off run
# (make layout leaves one) is run again whole, and both are checked before the sweeps start
datasheet: kit rtl model $(CORE_GDS)
	$(PYTHON) -m thump.datasheet --whole build/signoff/core || signoff run signoff/core.toml || true
	$(PYTHON) -m thump.datasheet --whole build/signoff/thump || signoff run $(CONFIG) || true
	$(PYTHON) -m thump.datasheet --whole build/signoff/core build/signoff/thump
	test -f build/noise_bias/enc_bias.csv -a -f build/noise_bias/enc_cdet.csv || $(MAKE) noise-bias
	test -f build/power_blocks/spec/power_blocks/fast/blocks.csv || $(MAKE) power-blocks
	test -f build/scurve/scurve.csv || $(MAKE) scurve
	test -f build/model_runs/tail.csv -a -f build/model_runs/slow/majority_summary.csv || $(MAKE) model-runs
	$(PYTHON) -m thump.datasheet

sim: corner kit rtl $(CORE_GDS)
	signoff sim $(CONFIG) channel --corner $(CORNER)

ramp: corner kit rtl $(CORE_GDS)
	signoff sim $(CONFIG) ramp --corner $(CORNER)

# the calibration logic: its own bench and reset test, then the stock OpenROAD flow
logic: rtl
	signoff sim $(CONFIG) logic --corner tt --out build/logic

flow:
	signoff sim $(CONFIG) flow --corner tt --out build/flow

# each block's shortest bench at the corners between the locked ones
crossings: kit rtl $(CORE_GDS)
	signoff sim benches/crossings.toml pulse loop servo_loop startup timewalk offset --samples 0 \
		--corner fast_hot_low,ss_bcs,ff_wcs,split_low,split_high --out build/crossings

check: kit rtl model $(CORE_GDS)
	$(PYTHON) -m pytest -q tests
	status=0; signoff run signoff/core.toml || status=$$?; signoff run $(CONFIG) || status=$$?; exit $$status

# the drawn core: gdstk script, then the kit's DRC and the match
layout: kit
	$(LAYOUT_PYTHON) layout/core.py
	signoff run signoff/core.toml --only drc,lvs

$(CORE_GDS) &: layout/core.py
	$(LAYOUT_PYTHON) layout/core.py

extract: corner kit $(CORE_GDS)
	signoff extract signoff/core.toml csa shaper
	signoff sim signoff/core.toml core_gain --corner $(CORNER)
