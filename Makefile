# Receiver channel

CONFIG := signoff/rx_channel.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all setup main test layout signoff pending switch-load layout-png clean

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
layout:
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "$(LAYOUT_PYTHON) has no klayout module; set PYTHON_EXE"; exit 1; }
	$(LAYOUT_PYTHON) layout/rx_core.py build/gds/rx_core.gds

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
	$(LAYOUT_PYTHON) scripts/layout_png.py build/gds/rx_core.gds doc/rx_core_layout.png
