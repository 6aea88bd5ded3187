# Receiver channel

CONFIG := signoff/rx_channel.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
# first Python with the klayout module; make layout installs one into the venv if none has it
KLAYOUT_PYTHON = $(shell for candidate in $(PYTHON_EXE) python3; do $$candidate -c "import klayout.db" 2>/dev/null && { echo $$candidate; break; }; done)

.PHONY: all setup main test layout signoff pending switch-load layout-png linearity datasheet clean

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

# Run the high-gain linearity bench at every corner and print its table
linearity: setup layout
	signoff sim benches/characterisation.toml linearity -j 2 --out build/signoff/rx_channel_char.sim.linearity
	$(PYTHON) scripts/linearity_table.py

# Simulate and draw the datasheet's plots, then the layout picture
datasheet: setup layout
	$(PYTHON) scripts/datasheet_plots.py
	@$(MAKE) --no-print-directory layout-png
