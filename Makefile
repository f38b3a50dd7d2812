# THUMP readout channel

CORNER ?= tt
CORNERS := tt slow cold fast
PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
CONFIG := signoff/thump.toml
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/csa.gds build/layout/shaper.gds

.PHONY: all rtl model tables sim ramp crossings noise-bias check kit corner layout extract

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

tables: kit
	$(PYTHON) -m thump.tables build/tables doc

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

noise-bias: kit
	$(PYTHON) -m thump.noise_bias build/noise_bias doc

sim: corner kit rtl $(CORE_GDS)
	signoff sim $(CONFIG) channel --corner $(CORNER)

ramp: corner kit rtl $(CORE_GDS)
	signoff sim $(CONFIG) ramp --corner $(CORNER)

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
