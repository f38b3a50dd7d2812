# THUMP readout channel

CORNER ?= tt
CORNERS := tt slow cold fast
PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
CONFIG := signoff/thump.toml

.PHONY: all rtl tables sim ramp noise-bias check kit corner

all: rtl

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2" >&2; exit 2; }
	@test -d "$(KIT)/libs.tech/ngspice/models" || { echo "no IHP SG13G2 kit under $(PDK_ROOT) (looked for $(KIT)/libs.tech/ngspice/models)" >&2; exit 2; }

rtl: build/rtl/calibration.vvp

build/rtl/calibration.vvp: rtl/calibration.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

tables: kit
	$(PYTHON) -m thump.tables build/tables doc

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

noise-bias: kit
	$(PYTHON) -m thump.noise_bias build/noise_bias doc

sim: corner kit rtl
	signoff sim $(CONFIG) channel --corner $(CORNER)

ramp: corner kit rtl
	signoff sim $(CONFIG) ramp --corner $(CORNER)

check: kit rtl
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
