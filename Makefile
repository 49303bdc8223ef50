CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all build channel logic check test signoff datasheet sizing model review drift window latch_history decision_noise reference mismatch gds flow clean

all: build gds channel

build: build/rx_cal_cosim.vvp

build/rx_cal_cosim.vvp: rtl/rx_cal.sv rtl/rx_cal_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/rx_cal_cosim.sv rtl/rx_cal.sv

channel: build gds
	signoff sim signoff/baklava_rx.toml channel --corner tt

logic:
	sh tb/logic.sh

check: build test signoff

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side with more jobs than cores, each in
# proportion to its work, so that the cores stay busy until the last one ends.
# signoff shares a configuration's jobs among its faults, so baklava_rx's nine
# give each of its three faults three. Their reports follow one another once
# all have ended, and GNU time gives each one's wall and CPU time, its
# simulators included.
SIGNOFF_LOGS := build/signoff-logs
TIME := /usr/bin/time

signoff: build gds
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@started=$$(date +%s); for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in baklava_rx) jobs=9;; ambient|supply) jobs=3;; trim_switching) jobs=2;; *) jobs=1;; esac; \
		{ $(TIME) -f '%e %U %S' -o $(SIGNOFF_LOGS)/$$name.time \
			signoff run -j $$jobs $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
		  echo $$? > $(SIGNOFF_LOGS)/$$name.status; } & \
	done; wait; echo $$(( $$(date +%s) - started )) > $(SIGNOFF_LOGS)/wall
	@failed=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat $(SIGNOFF_LOGS)/$$name.log; \
		[ "$$(cat $(SIGNOFF_LOGS)/$$name.status)" = 0 ] || failed=1; \
	done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		awk -v config=$$config 'NF == 3 { printf "%s: wall %.0f s, cpu %.0f s (user %.0f, system %.0f)\n", config, $$1, $$2 + $$3, $$2, $$3; found = 1 } \
			END { if (!found) print config ": no time recorded" }' $(SIGNOFF_LOGS)/$$name.time 2>/dev/null || \
			echo "$$config: no time recorded"; \
	done | tee $(SIGNOFF_LOGS)/summary; \
	! grep -q 'no time recorded' $(SIGNOFF_LOGS)/summary || failed=1; \
	cat $(SIGNOFF_LOGS)/*.time | awk -v wall=$$(cat $(SIGNOFF_LOGS)/wall) 'NF == 3 { user += $$2; sys += $$3 } \
		END { printf "signoff: wall %d s, cpu %.0f s (%.1f CPU-minutes; user %.0f, system %.0f)\n", wall, user + sys, (user + sys) / 60, user, sys }' | tee -a $(SIGNOFF_LOGS)/summary; \
	exit $$failed

# results table and curves, from the run folders that make signoff leaves
datasheet:
	$(PYTHON) -m baklava_rx.datasheet
	$(PYTHON) -m baklava_rx.plots

# drawn blocks
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/gds/tia.gds

build/gds/tia.gds: layout/tia.tcl
	@mkdir -p build/gds && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl > build/gds/tia.log 2>&1 < /dev/null
	@grep -q 'Generating output for cell tia$$' build/gds/tia.log || { echo "$@: magic failed, see build/gds/tia.log"; exit 1; }

sizing:
	$(PYTHON) -m baklava_rx.sizing tt

# rx_cal placed and routed, in build/flow
flow:
	flow/run.sh

# the model bench at every corner, tia extracted; residuals in build/signoff/baklava_rx.sim.model/spec/model/*/
model: build gds
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		signoff sim signoff/baklava_rx.toml model --corner $$corner || exit 1; \
	done

# recorded runs outside the sign-off corners, kept in doc/design_review.rst
REVIEW := build/review
# The drawn tia carries no wire estimates, so the recorded runs put them back.
BLOCKS := $(filter-out circuits/rx_channel.spice circuits/tia.spice,$(wildcard circuits/*.spice)) \
	$(REVIEW)/tia_estimated.spice
with_tia = $(filter-out $(REVIEW)/tia_estimated.spice,$(BLOCKS)) $(REVIEW)/tia_$(1).spice
# a patched copy that misses its pattern would silently repeat the unpatched run
require = grep -q '$(1)' $(2) || { echo "$(2): patch did not apply"; exit 1; }
# deck, corner, blocks, run name and optional deck parameters (name=value ...)
review_deck = { head -n 1 $(1) > $(REVIEW)/$(4).sp && \
	$(PYTHON) -m baklava_rx.kit $(2) >> $(REVIEW)/$(4).sp && \
	cat $(3) circuits/rx_channel.spice >> $(REVIEW)/$(4).sp && \
	awk -v params="$(5)" -f benches/review/deck.awk $(1) >> $(REVIEW)/$(4).sp || \
	{ echo "$(4): deck not built"; exit 1; }; } && \
	{ ngspice -b $(REVIEW)/$(4).sp > $(REVIEW)/$(4).log 2>&1 || { echo "$(4): ngspice failed"; exit 1; }; } && \
	echo "$(4): $$(grep -hE '^[a-z0-9_]+ = ' $(REVIEW)/$(4).log | tr '\n' ' ')"

# tia variant name, sed program and a pattern that the variant must hold
tia_variant = sed '$(2)' $(REVIEW)/tia_estimated.spice > $(REVIEW)/tia_$(1).spice && \
	$(call require,$(3),$(REVIEW)/tia_$(1).spice)

$(REVIEW)/tia_estimated.spice: circuits/tia.spice
	@mkdir -p $(REVIEW)
	@sed 's/^\.ends tia/cwn1 n1 vss 20f\ncwout out vss 40f\ncwtail tail vss 10f\n.ends tia/' \
		circuits/tia.spice > $@
	@$(call require,^cwout out vss 40f,$@)

review: build $(REVIEW)/tia_estimated.spice
	@$(call tia_variant,mz_drawn,,^xmz n1 rg cc n1)
	@$(call tia_variant,mz_shorted,s/^xmz .*/vmz n1 cc 0/,^vmz n1 cc 0)
	@$(call tia_variant,mz_poly,s/^xmz .*/xmz n1 cc vss sky130_fd_pr__res_high_po_0p69 l=8.68/,^xmz n1 cc vss)
	@$(call tia_variant,mz_long,/^xmz\(r_[0-9]\)\? /s/ l=0.35 / l=0.5 /,^xmz n1 rg cc n1 .* l=0.5 )
	@$(call tia_variant,mz_long_replica,/^xmzr_/s/ l=0.35 / l=0.5 /,^xmzr_3 rg rg rs rs .* l=0.5 )
	@$(call tia_variant,mz_narrow_replica,/^xmzr_/s/w=2 l=0.35/w=1 l=0.35/; /^xmz /s/w=7.8 l=0.35/w=3.9 l=0.35/,^xmz .*w=3.9 )
	@$(call tia_variant,mz_clamp,/^xmz /s/w=7.8 l=0.35/w=3.2 l=0.35/; s/^xcc /xrz n1 cc vss sky130_fd_pr__res_high_po_0p35 l=7.51\nxcc /,^xrz n1 cc vss)
	@$(call tia_variant,shorted_m6_1p5,s/^xmz .*/vmz n1 cc 0/; /^xm6_/s/w=7 l=0.5/w=10.5 l=0.5/; /^xm7_/s/w=5 l=1/w=7.5 l=1/,^xm7_19 .*w=7.5 l=1 )
	@$(call tia_variant,shorted_m6_2x,s/^xmz .*/vmz n1 cc 0/; /^xm6_/s/w=7 l=0.5/w=14 l=0.5/; /^xm7_/s/w=5 l=1/w=10 l=1/,^xm7_19 .*w=10 l=1 )
	@$(call tia_variant,shorted_cc_1p5,s/^xmz .*/vmz n1 cc 0/; s/^xcc cc out \(.*\) w=17 l=17/xcc cc out \1 w=20.8 l=20.8/,^xcc .*w=20.8 l=20.8)
	@$(call tia_variant,mzr_wide,/^xmzr_/s/w=2 l=0.35/w=4 l=0.35/; /^xmz /s/w=7.8 /w=11 /,^xmz .*w=11 )
	@$(call tia_variant,m6r_wide,/^xm6r_/s/w=7 l=0.5/w=10.5 l=0.5/; /^xmz /s/w=7.8 /w=5.5 /,^xm6r_3 .*w=10.5 )
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		$(call review_deck,benches/review/tia_op.sp,$$corner,$(BLOCKS),tia_op_$$corner); \
		$(call review_deck,benches/tia_loop.sp,$$corner,$(BLOCKS),mz_drawn_$$corner); \
		for variant in mz_shorted mz_poly mz_clamp; do \
			$(call review_deck,benches/tia_loop.sp,$$corner,$(call with_tia,$$variant),$${variant}_$$corner); \
		done; \
		for variant in mz_long mz_long_replica mz_narrow_replica; do \
			$(call review_deck,benches/review/tia_op.sp,$$corner,$(call with_tia,$$variant),$${variant}_$$corner); \
		done; \
		for variant in shorted_m6_1p5 shorted_m6_2x shorted_cc_1p5; do \
			$(call review_deck,benches/tia_loop.sp,$$corner,$(call with_tia,$$variant),$${variant}_$$corner); \
		done; \
	done
	@for corner in sf_cold tt ss_cold ss_hot ff_cold ff_hot; do \
		for variant in mzr_wide m6r_wide; do \
			$(call review_deck,benches/review/tia_op.sp,$$corner,$(call with_tia,$$variant),$${variant}_op_$$corner); \
			$(call review_deck,benches/tia_loop.sp,$$corner,$(call with_tia,$$variant),$${variant}_loop_$$corner); \
		done; \
	done
	@for corner in sf_cold sf_cold_res_nom fs_hot fs_hot_vdd_low; do \
		$(call review_deck,benches/review/tia_op.sp,$$corner,$(BLOCKS),tia_op_$$corner); \
		for variant in mz_drawn mz_clamp; do \
			$(call review_deck,benches/tia_loop.sp,$$corner,$(call with_tia,$$variant),$${variant}_$$corner); \
		done; \
	done
	@$(call review_deck,benches/review/headroom.sp,ss_cold,$(BLOCKS),headroom_ss_cold)
	@for corner in ss_cold_res_low ff_hot_vdd_low; do \
		$(call review_deck,benches/review/headroom.sp,$$corner,$(BLOCKS),headroom_$$corner); \
		$(call review_deck,benches/review/tia_op.sp,$$corner,$(BLOCKS),tia_op_$$corner); \
		$(call review_deck,benches/tia_loop.sp,$$corner,$(BLOCKS),tia_loop_$$corner); \
	done
	@for corner in tt ss_hot; do \
		$(call review_deck,benches/review/trip_sweep.sp,$$corner,$(BLOCKS),trip_sweep_$$corner); \
	done
	@for code in 32 48; do \
		trip=$$(sed -n "s/^trip_code$${code}_ua = //p" $(REVIEW)/trip_sweep_ss_hot.log); \
		[ -n "$$trip" ] || { echo "trip_sweep_ss_hot: no trip at code $$code"; exit 1; }; \
		inject=$$(echo "$$trip" | awk -v code=$$code '{ print ($$1 - (code == 32 ? 0.05 : 0.04)) * 1e-6 }'); \
		$(call review_deck,benches/review/trip_calibration.sp,ss_hot,$(BLOCKS),trip_calibration_$$code,inject=$$inject); \
	done
	@for corner in tt ss_cold ss_hot ff_cold ff_hot sf_cold_vdd_high fs_cold; do \
		$(call review_deck,benches/review/logic_clock.sp,$$corner,$(BLOCKS),logic_clock_$$corner); \
	done
	@for corner in tt ss_cold; do \
		$(call review_deck,benches/review/power_up.sp,$$corner,$(BLOCKS),power_up_$$corner); \
		$(call review_deck,benches/review/supply_step.sp,$$corner,$(BLOCKS),supply_step_$$corner); \
	done
	@$(call review_deck,benches/offset.sp,tt,$(BLOCKS),offset_low_threshold,input_step_ua=0.4)
	@$(call review_deck,benches/channel.sp,tt,$(BLOCKS),channel_pulse_on_edge,first_lead=0)

# threshold at 105 C with the codes found at -40 C and 27 C, and after recalibration at 105 C
drift: build $(REVIEW)/tia_estimated.spice
	@for corner in tt_cold tt tt_hot; do \
		$(call review_deck,benches/review/trip_calibration.sp,$$corner,$(BLOCKS),drift_calibration_$$corner); \
	done
	@for corner in tt_cold tt tt_hot; do \
		code=$$(sed -n 's/^trim_code = \([0-9.]*\)$$/\1/p' $(REVIEW)/drift_calibration_$$corner.log); \
		[ -n "$$code" ] || { echo "drift_calibration_$$corner: no trim code"; exit 1; }; \
		code=$$(printf '%.0f' "$$code"); \
		$(call review_deck,benches/review/held_code.sp,tt_hot,$(BLOCKS),drift_held_$${corner}_code,code=$$code); \
	done

# latch with and without the buffers on its regeneration nodes, with the step bound and with 5 ps steps
latch_history: build $(REVIEW)/tia_estimated.spice
	@mkdir -p $(REVIEW)
	@sed -e '/^xbufset /d' -e '/^xbufreset /d' -e 's/^xset setb_buf /xset setb /' -e 's/^xreset resetb_buf /xreset resetb /' \
		circuits/latch.spice > $(REVIEW)/latch_direct.spice
	@$(call require,^xset setb decb,$(REVIEW)/latch_direct.spice)
	@for amplitude in 0.1m 1m; do \
		for latch in circuits/latch.spice $(REVIEW)/latch_direct.spice; do \
			name=latch_history_$$(basename $$latch .spice)_$$amplitude; \
			blocks="$$(echo $(BLOCKS) | sed "s#circuits/latch.spice#$$latch#")"; \
			$(call review_deck,benches/review/latch_history.sp,tt,$$blocks,$$name,amplitude=$$amplitude); \
			sed 's/^tran 0.05n 2.02u$$/tran 0.05n 2.02u 0 5p/' $(REVIEW)/$$name.sp > $(REVIEW)/$${name}_5ps.sp; \
			$(call require,^tran 0.05n 2.02u 0 5p,$(REVIEW)/$${name}_5ps.sp); \
			ngspice -b $(REVIEW)/$${name}_5ps.sp > $(REVIEW)/$${name}_5ps.log 2>&1 || { echo "$${name}_5ps: ngspice failed"; exit 1; }; \
			echo "$${name}_5ps: $$(grep -hE '^[a-z0-9_]+ = ' $(REVIEW)/$${name}_5ps.log | tr '\n' ' ')"; \
		done; \
	done

# decision noise per strobe, and what a band limit ahead of the latch does to it
decision_noise: build $(REVIEW)/tia_estimated.spice
	@for corner in tt ss_hot ff_hot; do \
		for band_cap in 0 100f 300f; do \
			$(call review_deck,benches/review/decision_noise.sp,$$corner,$(BLOCKS),decision_noise_$${band_cap}_$$corner,band_cap=$$band_cap); \
			$(call review_deck,benches/review/logic_clock.sp,$$corner,$(BLOCKS),logic_clock_band_$${band_cap}_$$corner,band_cap=$$band_cap); \
		done; \
	done
	@$(call review_deck,benches/review/window.sp,tt,$(BLOCKS),window_2u_band_300f_tt,amplitude=2u band_cap=300f)

# detection window against the pulse's lead, for several amplitudes
window: build $(REVIEW)/tia_estimated.spice
	@for amplitude in 1.5u 2u 4u 10u; do \
		for corner in tt ss_hot; do \
			$(call review_deck,benches/review/window.sp,$$corner,$(BLOCKS),window_$${amplitude}_$$corner,amplitude=$$amplitude); \
		done; \
	done

# every decision of channel and offset at tt and ff_hot against a run with a 5 ps maximum step, tia extracted
reference: build gds
	@signoff extract signoff/tia.toml tia > /dev/null
	@benches/review/reference.sh build/reference tt ff_hot

# phase margin of the extracted tia over the kit's mismatch, fixed seeds
mismatch: build gds
	@signoff extract signoff/tia.toml tia > /dev/null
	@benches/review/mismatch.sh ss_cold 80 build/mismatch
	@benches/review/mismatch.sh sf_cold 40 build/mismatch
	@benches/review/mismatch.sh ff_hot 30 build/mismatch

clean:
	rm -rf build spec
