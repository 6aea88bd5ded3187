# Receiver channel

CONFIG := signoff/rx_channel.toml
CHARACTERISATION := benches/characterisation.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RESULTS := build/characterisation
CROSSED := benches/crossed.toml
CROSSED_CORNERS := ss_cold_1v98 ff_hot_1v62 ff_cold_rc_high ff_hot_rc_high ss_cold_rc_low ss_hot_rc_low sf_cold sf_hot fs_cold fs_hot
CROSSED_BENCHES := ac loop pulse_hg pulse_lg idle startup op mode_change channel_startup
OP_RUNS := build/op
NOISE_RUNS := build/signoff/rx_channel_char.sim.noise_breakdown/spec/noise_breakdown
VENV := build/venv
PYTHON := $(VENV)/bin/python
# first Python with the klayout module; make layout installs one into the venv if none has it
KLAYOUT_PYTHON = $(shell for candidate in $(PYTHON_EXE) python3; do $$candidate -c "import klayout.db" 2>/dev/null && { echo $$candidate; break; }; done)

.PHONY: all setup main test layout signoff pending switch-load layout-png clean psrr overload noise-breakdown linearity datasheet \
	idle lg-range channel-startup integration schematic-noise docs docs-check op op-runs crossed pins rc

all: main

# Install the simulator and the Python test tools
setup: $(VENV)/.done
	@command -v ngspice >/dev/null || { echo "installing ngspice"; apt-get update -q && apt-get install -y -q ngspice; }
	@command -v signoff >/dev/null || { echo "signoff is not installed; the project needs it"; exit 1; }

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Run the channel's pulse and AC responses at typical
main: setup layout
	signoff sim $(CONFIG) pulse_hg --corner tt
	signoff sim $(CONFIG) ac --corner tt

# Run the project's own tests
test: setup
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# Draw the receiver core into build/gds
layout: $(VENV)/.done
	@python="$(KLAYOUT_PYTHON)"; \
	if [ -z "$$python" ]; then echo "installing klayout into $(VENV)"; $(VENV)/bin/pip install -q klayout && python=$(PYTHON); fi; \
	echo "$$python layout/rx_core.py build/gds/rx_core.gds"; \
	$$python layout/rx_core.py build/gds/rx_core.gds

# Run the whole sign-off and print what stays open
signoff: setup layout
	signoff run signoff/rx_core.toml
	signoff run $(CONFIG)
	signoff run signoff/rx_channel_mended.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Compare high-gain bandwidth with and without the low-gain switch
switch-load: setup
	scripts/switch_load.sh

# Draw the core's layout picture for the documents
layout-png: layout
	@python="$(KLAYOUT_PYTHON)"; python=$${python:-$(PYTHON)}; \
	$$python scripts/layout_png.py build/gds/rx_core.gds doc/rx_core_layout.png

# Run the low-gain rows with the core's wire resistance extracted at every corner
rc: RESULTS := build/rc
rc: setup layout
	$(call characterise,ac,$(CORNERS),--out build/rc/ac/$$corner,tz_hg_dbohm bw_hg_mhz tz_lg_dbohm gain_step_db,benches/rc.toml)
	$(call characterise,pulse_lg,$(CORNERS),--out build/rc/pulse_lg/$$corner,peak_error_pct,benches/rc.toml)

# Print the core's pin table
pins: layout
	$(PYTHON) scripts/pin_table.py build/gds/rx_core.gds

# Simulate one characterisation bench and tabulate its figures
# $(1) bench, $(2) corners, $(3) signoff sim options, $(4) figures, $(5) configuration if not
# $(CHARACTERISATION). Each corner runs in its own signoff sim and run folder, all corners at once,
# because one call with several corners would share one folder. The logs are joined in corner order.
define characterise
@mkdir -p $(RESULTS)
@rm -f $(RESULTS)/$(1).txt $(RESULTS)/$(1).failed $(RESULTS)/$(1).*.log
@for corner in $(2); do \
    echo "signoff sim $(or $(5),$(CHARACTERISATION)) $(1) --corner $$corner $(3)"; \
    { signoff sim $(or $(5),$(CHARACTERISATION)) $(1) --corner $$corner --out $(RESULTS)/runs/$(1)/$$corner $(3) \
        > $(RESULTS)/$(1).$$corner.log 2>&1 || touch $(RESULTS)/$(1).failed; } & \
done; wait
@for corner in $(2); do cat $(RESULTS)/$(1).$$corner.log; done | tee $(RESULTS)/$(1).txt
@$(PYTHON) scripts/bench_table.py $(RESULTS)/$(1).txt $(1) $(4) --corners "$(2)"
@test ! -e $(RESULTS)/$(1).failed
endef

# Measure supply rejection at every corner
psrr: setup layout
	$(call characterise,psrr,$(CORNERS),,psrr_in_1mhz_ua_per_v psrr_in_10mhz_ua_per_v psrr_in_100mhz_ua_per_v psrr_in_1ghz_ua_per_v psrr_in_worst_ua_per_v psrr_worst_mhz tia_supply_1mhz tia_supply_100mhz tia_supply_500mhz in_rms_na ripple_equal_noise_mv)

# Measure recovery from a 1 mA pulse at every corner
overload: setup layout
	$(call characterise,overload,$(CORNERS),,band_mv recovery_ns peak_mv undershoot_mv tia_excursion_mv converter_300ns_mv output_300ns_mv)

# Group the schematic's noise into the budget lines at tt and ss_hot
# Each run empties the bench's folder, so every corner is grouped right after its run.
noise-breakdown: setup
	$(call characterise,input_noise,tt ss_hot,--schematic,in_rms_na)
	@for corner in tt ss_hot; do \
	    echo "signoff sim $(CHARACTERISATION) noise_breakdown --corner $$corner --schematic"; \
	    signoff sim $(CHARACTERISATION) noise_breakdown --corner $$corner --schematic || exit 1; \
	    reference=$$(sed -n "s/^input_noise $$corner: .*in_rms_na=\([^,]*\).*/\1/p" $(RESULTS)/input_noise.txt); \
	    $(PYTHON) scripts/noise_breakdown.py $(NOISE_RUNS)/$$corner/contributions.txt \
	        --title "$$corner, schematic" --noise-bench "$$reference" --devices 5 || exit 1; \
	done

# Run the high-gain linearity bench at every corner and print its table
linearity: setup layout
	signoff sim benches/characterisation.toml linearity -j 5 --out build/signoff/rx_channel_char.sim.linearity
	$(PYTHON) scripts/linearity_table.py

# Simulate and draw the datasheet's plots, then the layout picture
datasheet: setup layout
	$(PYTHON) scripts/datasheet_plots.py
	@$(MAKE) --no-print-directory layout-png

# Read the idle input level, output level and supply current at every corner
idle: setup layout
	$(call characterise,idle,$(CORNERS),,iin_v tia_v vcm_v out_cm_v supply_ma power_mw)

# Find the largest low-gain pulse within 15 % at every corner
lg-range: setup layout
	$(call characterise,lg_range,$(CORNERS),,lg_range_ua peak_error_500ua_pct)

# Run the sign-off's start-up bench one corner at a time
# Each corner gets its own folder, because signoff sim empties build/signoff/rx_channel, where the last sign-off keeps its logs.
channel-startup: RESULTS := build/channel_startup
channel-startup: setup layout
	$(call characterise,channel_startup,$(CORNERS),--out build/channel_startup/$$corner,ramp_1us_cm_us ramp_1us_diff_us ramp_10us_cm_us ramp_10us_diff_us startup_us,$(CONFIG))

# Run the noise bench on the schematic at every corner, where the specification states noise
schematic-noise: setup
	$(call characterise,schematic_noise,$(CORNERS),--schematic,in_rms_na)

# Run every integration bench
integration: idle lg-range channel-startup

# Render the results tables of the datasheet and the README from the last runs
docs: setup
	$(PYTHON) scripts/render_results.py

# Compare the committed results tables with a rendering into build/docs-check
docs-check: setup
	$(PYTHON) scripts/render_results.py --check

# Measure device margins at every locked and crossed corner and write their tables into the design notes
# benches/crossed.toml includes the sign-off configuration, so its locked corners are the sign-off's own.
# The tables are written even when a corner misses, and the target fails after them.
op: setup layout
	@rm -f $(RESULTS)/op.missed
	@$(MAKE) --no-print-directory op-runs || touch $(RESULTS)/op.missed
	$(PYTHON) scripts/margin_table.py $(RESULTS)/op.txt $(OP_RUNS) doc/design_notes.md --corners "$(CORNERS)" --crossed "$(CROSSED_CORNERS)"
	@test ! -e $(RESULTS)/op.missed

op-runs:
	$(call characterise,op,$(CORNERS) $(CROSSED_CORNERS),--out $(OP_RUNS)/$$corner,margin_mv out_cm_v swing_mv,$(CROSSED))

# Run each block's benches at the crossed corners and list the rows that were not met
# Every bench runs even when one fails, and the target fails at the end.
CROSSED_FIGURES_ac := tz_hg_dbohm bw_hg_mhz peaking_hg_db tz_lg_dbohm peaking_lg_db gain_step_db s2d_pole_mhz gain_stage_hg follower_gain
CROSSED_FIGURES_loop := pm_hg_deg pm_lg_deg
CROSSED_FIGURES_pulse_hg := width_ns peak_mv overshoot_pct tia_overshoot_pct
CROSSED_FIGURES_pulse_lg := peak_error_pct
CROSSED_FIGURES_idle := power_mw tail_v tia_v vcm_v
CROSSED_FIGURES_startup := iref_ratio settle_us
CROSSED_FIGURES_op := margin_mv out_cm_v swing_mv
CROSSED_FIGURES_mode_change := settle_10mv_ns settle_2mv_us to_high_glitch_mv
CROSSED_FIGURES_channel_startup := startup_us

crossed crossed-%: RESULTS := build/crossed
crossed: setup layout
	@status=0; $(MAKE) --no-print-directory -k $(addprefix crossed-,$(CROSSED_BENCHES)) || status=1; \
	echo "Rows not met at the crossed corners, as signoff sim printed them:"; \
	grep -h "^row " $(addprefix $(RESULTS)/,$(addsuffix .txt,$(CROSSED_BENCHES))) | grep -v "^row [a-z_]*, met " || echo "none"; \
	exit $$status

crossed-%:
	$(call characterise,$*,$(CROSSED_CORNERS),--out build/crossed/$*/$$corner,$(CROSSED_FIGURES_$*),$(CROSSED))
