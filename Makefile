# ----------------------------------------------------------------------
# Makefile    Build rules of the Annec channel
# ----------------------------------------------------------------------

RTL_DIR   := build/rtl
RTL_SRC   := rtl/annec_cal.sv rtl/annec_cal_cosim.sv
COSIM_LIB := $(RTL_DIR)/annec_cal_cosim.so
CONFIG    := signoff/annec.toml
PYTHON    ?= python3

.PHONY: all rtl unit signoff test demo table pending clean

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
# Tests and sign-off
# ----------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# The sign-off run is timed, because its length is a budget of its own.
signoff: rtl
	@start=$$(date +%s); status=0; \
	signoff run $(CONFIG) || status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

test: unit pending signoff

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
