# ----------------------------------------------------------------------
# Makefile    Build rules of the Annec channel
# ----------------------------------------------------------------------

RTL_DIR   := build/rtl
RTL_SRC   := rtl/annec_cal.sv rtl/annec_cal_cosim.sv
COSIM_LIB := $(RTL_DIR)/annec_cal_cosim.so
CONFIG    := signoff/annec.toml
CONFIGS   := signoff/annec_vga.toml signoff/annec.toml
PYTHON    ?= python3
LAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl layout unit signoff test demo table pending crossings model-thd model-calibration clean

all: rtl

rtl: $(COSIM_LIB)

# vlnggen names its library after a source ending in .v and exits with
# status 0 when Verilator fails, so the sources are joined into one .v
# copy and the library is checked afterwards.
$(COSIM_LIB): $(RTL_SRC)
	rm -rf $(RTL_DIR)
	mkdir -p $(RTL_DIR)
	cat $(RTL_SRC) > $(RTL_DIR)/annec_cal_cosim.v
	cd $(RTL_DIR) && ngspice vlnggen -- --default-language 1800-2017 annec_cal_cosim.v
	test -f $@

# ----------------------------------------------------------------------
# Drawn VGA core
# ----------------------------------------------------------------------
# The GDS is always redrawn, because a patched copy may hold an older one.
layout:
	$(LAYOUT_PY) layout/annec_vga.py build/gds/annec_vga.gds

doc/plots/annec_vga_layout.png: layout tools/plot_layout.py
	$(LAYOUT_PY) tools/plot_layout.py build/gds/annec_vga.gds $@

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# Every configuration is run whole and timed, because the length of the
# sign-off run is a budget of its own.
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=$$?; \
	    echo "signoff run $$config wall time: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

test: unit pending signoff

# Outside CI: each block's shortest bench at the crossing corners, two
# signoff runs at a time, written to doc/crossings.rst.
crossings: rtl layout
	$(PYTHON) tools/crossings.py

# ----------------------------------------------------------------------
# Long records on the model
# ----------------------------------------------------------------------
# Outside CI. Each runs the model bench for its parameter files first, and
# the tables in doc/records/ are committed with the run that made them.
RECORDS := doc/records

model-thd: rtl layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim $(CONFIG) model --corner tt
	mkdir -p $(RECORDS)
	$(PYTHON) model/records.py thd --table $(RECORDS)/model_thd.txt --plot doc/plots/model_thd.png

model-calibration: rtl layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim $(CONFIG) model -j 3
	mkdir -p $(RECORDS)
	$(PYTHON) model/records.py calibration --table $(RECORDS)/model_calibration.txt \
	    --plot doc/plots/calibration_residual.png

# ----------------------------------------------------------------------
# Demonstration and datasheet
# ----------------------------------------------------------------------
demo: rtl
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim $(CONFIG) spikes --corner tt
	$(PYTHON) tools/plot_spikes.py build/signoff/annec.sim.spikes/spec/spikes/tt/spikes.txt doc/plots/spikes.png

table:
	$(PYTHON) tools/readme_table.py build/signoff/annec/spec/table.md README.md

clean:
	rm -rf build
