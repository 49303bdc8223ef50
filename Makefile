CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all build channel check test signoff sizing review gds clean

all: build channel

build: build/rx_cal_cosim.vvp

build/rx_cal_cosim.vvp: rtl/rx_cal.sv rtl/rx_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/rx_cal_cosim.sv rtl/rx_cal.sv

channel: build
	signoff sim signoff/baklava_rx.toml channel --corner tt

check: build test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: build gds
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# drawn blocks
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/gds/tia.gds

build/gds/tia.gds: layout/tia.tcl
	@mkdir -p build/gds && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl > build/gds/tia.log 2>&1 < /dev/null
	@grep -q 'Generating output for cell tia$$' build/gds/tia.log || { echo "$@: magic failed, see build/gds/tia.log"; exit 1; }

sizing:
	$(PYTHON) -m baklava_rx.sizing tt

# recorded runs outside the sign-off corners, kept in doc/design_review.rst
REVIEW := build/review
BLOCKS := $(filter-out circuits/rx_channel.spice,$(wildcard circuits/*.spice))
MZ_SHORTED := $(filter-out circuits/tia.spice,$(BLOCKS)) $(REVIEW)/tia_mz_shorted.spice
# a patched copy that misses its pattern would silently repeat the unpatched run
require = grep -q '$(1)' $(2) || { echo "$(2): patch did not apply"; exit 1; }
review_deck = { head -n 1 $(1); $(PYTHON) -m baklava_rx.kit $(2); cat $(3) circuits/rx_channel.spice; \
	tail -n +2 $(1) | grep -v '^\.include'; } > $(REVIEW)/$(4).sp && \
	{ ngspice -b $(REVIEW)/$(4).sp > $(REVIEW)/$(4).log 2>&1 || { echo "$(4): ngspice failed"; exit 1; }; } && \
	echo "$(4): $$(grep -hE '^[a-z0-9_]+ = ' $(REVIEW)/$(4).log | tr '\n' ' ')"

review: build
	@mkdir -p $(REVIEW)
	@sed 's/^xmz .*/vmz n1 cc 0/' circuits/tia.spice > $(REVIEW)/tia_mz_shorted.spice
	@$(call require,^vmz n1 cc 0,$(REVIEW)/tia_mz_shorted.spice)
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		$(call review_deck,benches/tia_loop.sp,$$corner,$(MZ_SHORTED),mz_shorted_$$corner); \
	done
	@for corner in ss_cold_res_low ss_cold; do \
		$(call review_deck,benches/review/headroom.sp,$$corner,$(BLOCKS),headroom_$$corner); \
		$(call review_deck,benches/tia_loop.sp,$$corner,$(BLOCKS),tia_loop_$$corner); \
	done
	@$(call review_deck,benches/review/trip_sweep.sp,ss_hot,$(BLOCKS),trip_sweep_ss_hot)
	@for code in 32 48; do \
		trip=$$(sed -n "s/^trip_code$${code}_ua = //p" $(REVIEW)/trip_sweep_ss_hot.log); \
		[ -n "$$trip" ] || { echo "trip_sweep_ss_hot: no trip at code $$code"; exit 1; }; \
		inject=$$(echo "$$trip" | awk -v code=$$code '{ print ($$1 - (code == 32 ? 0.05 : 0.04)) * 1e-6 }'); \
		sed "s/^\.param inject=0/.param inject=$$inject/" benches/review/trip_calibration.sp > $(REVIEW)/trip_$$code.sp; \
		$(call review_deck,$(REVIEW)/trip_$$code.sp,ss_hot,$(BLOCKS),trip_calibration_$$code); \
	done
	@for corner in tt ss_cold; do \
		$(call review_deck,benches/review/power_up.sp,$$corner,$(BLOCKS),power_up_$$corner); \
	done
	@sed 's/^cpd pd 0 1.5p/cpd pd 0 1.5p\nishift pd 0 pwl(0 0 1259.5n 0 1260.5n 0.4u)/; s#\$$ROOT/##' \
		benches/offset.sp > $(REVIEW)/offset_low_threshold_deck.sp
	@$(call require,^ishift pd 0,$(REVIEW)/offset_low_threshold_deck.sp)
	@$(call review_deck,$(REVIEW)/offset_low_threshold_deck.sp,tt,$(BLOCKS),offset_low_threshold)
	@sed 's/1714.5n 0 1715.5n 2u 1764.5n 2u 1765.5n 0/1749.5n 0 1750.5n 2u 1799.5n 2u 1800.5n 0/; s#\$$ROOT/##' \
		benches/channel.sp > $(REVIEW)/channel_pulse_on_edge_deck.sp
	@$(call require,1749.5n 0 1750.5n 2u,$(REVIEW)/channel_pulse_on_edge_deck.sp)
	@$(call review_deck,$(REVIEW)/channel_pulse_on_edge_deck.sp,tt,$(BLOCKS),channel_pulse_on_edge)

clean:
	rm -rf build spec
