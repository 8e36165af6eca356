# ----------------------------------------------------------------------
# Makefile    Build rules of the Annec channel
# ----------------------------------------------------------------------

RTL_DIR   := build/rtl
RTL_SRC   := rtl/annec_cal.sv rtl/annec_cal_cosim.sv
COSIM_LIB := $(RTL_DIR)/annec_cal_cosim.so
CONFIG    := signoff/annec.toml
CONFIGS   := signoff/annec_vga.toml signoff/annec.toml
LOGIC_DIR ?= build/logic
MODEL_SRC := model/annec_channel.sv
PARAMS_TT := tests/cases/annec_model_tt.params
PYTHON    ?= python3
LAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
FLOW_GDS  := build/flow/results/sky130hd/annec_cal/base/6_final.gds
NUM_CORES ?= 2

.PHONY: all rtl layout flow logic unit reference signoff test demo table pending crossings records thd-level thd-mismatch plots model-thd model-calibration clean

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
# Stock flow of annec_cal
# ----------------------------------------------------------------------
flow:
	NUM_CORES=$(NUM_CORES) flow/run.sh

doc/plots/annec_cal_layout.png: flow tools/plot_layout.py
	$(LAYOUT_PY) tools/plot_layout.py $(FLOW_GDS) $@

# ----------------------------------------------------------------------
# Calibration logic in Icarus
# ----------------------------------------------------------------------
# The search bench and the reset test print their figures for the logic
# bench of the sign-off. Both are rebuilt each run from the sources.
logic: $(MODEL_SRC) $(PARAMS_TT)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/search.vvp benches/annec_cal_tb.sv rtl/annec_cal.sv $(MODEL_SRC)
	vvp -n $(LOGIC_DIR)/search.vvp +annec_params=$(PARAMS_TT)
	iverilog -g2012 -o $(LOGIC_DIR)/reset.vvp benches/annec_cal_reset_tb.sv rtl/annec_cal.sv
	vvp -n $(LOGIC_DIR)/reset.vvp

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# Every configuration is run whole and timed, because the length of the
# sign-off run is a budget of its own: CPU seconds of signoff and every
# simulation it waited for, summed over the configurations. CPU seconds
# differ about twofold between machines, so the budget is counted in
# units of the CPU time of tools/cpu_reference.sp, the median of three
# runs on the same machine.
CPU_BUDGET_UNITS := 900
REFERENCE := build/cpu_reference.txt

reference:
	rm -f $(REFERENCE)
	$(MAKE) -s $(REFERENCE)

$(REFERENCE): tools/cpu_reference.sp
	mkdir -p build/reference
	@for run in 1 2 3; do \
	    ( cd build/reference && /usr/bin/time -f "%U %S" -o cpu_$$run.txt ngspice -b ../../tools/cpu_reference.sp > run_$$run.log 2>&1 ) || exit 1; \
	    grep -q "No. of Data Rows" build/reference/run_$$run.log || { echo "reference: the reference deck did not run"; exit 1; }; \
	done
	@for run in 1 2 3; do tail -n 1 build/reference/cpu_$$run.txt | awk '{ print $$1 + $$2 }'; done \
	    | sort -g | sed -n 2p > $(REFERENCE)
	@echo "reference deck CPU time (median of three): $$(cat $(REFERENCE)) s"

signoff: rtl layout $(REFERENCE)
	@status=0; total=0; reference=$$(cat $(REFERENCE)); \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    /usr/bin/time -f "%U %S" -o build/signoff_cpu.txt signoff run $$config || status=$$?; \
	    name=$$(basename $$config .toml); \
	    if [ -d build/signoff/$$name/spec ]; then \
	        $(PYTHON) tools/sample_figures.py $$config build/signoff/$$name/spec || status=1; \
	    fi; \
	    cpu=$$(tail -n 1 build/signoff_cpu.txt | awk '{ printf "%d", $$1 + $$2 + 0.5 }'); \
	    total=$$(( total + cpu )); \
	    units=$$(awk -v cpu=$$cpu -v ref=$$reference 'BEGIN { printf "%.0f", cpu/ref }'); \
	    echo "signoff run $$config wall time: $$(( $$(date +%s) - start )) s, CPU time: $$cpu s, $$units reference units"; \
	done; \
	units=$$(awk -v cpu=$$total -v ref=$$reference 'BEGIN { printf "%.0f", cpu/ref }'); \
	echo "signoff CPU time of every configuration: $$total s, $$units reference units of $$reference s (budget $(CPU_BUDGET_UNITS) units)"; \
	if [ $$units -gt $(CPU_BUDGET_UNITS) ]; then \
	    echo "signoff: CPU time over its budget of $(CPU_BUDGET_UNITS) reference units, which a 2-core machine can't finish in CI's time"; \
	fi; exit $$status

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

# Outside CI: time to record after a supply ramp and after a reset
# release, and the electrode's loading, at every corner
RECORD_CONFIG := records/annec_records.toml

records: rtl layout
	signoff sim $(RECORD_CONFIG) record_ramp --at release_at=500u,6 -j 3
	signoff sim $(RECORD_CONFIG) record_release -j 3
	signoff sim $(RECORD_CONFIG) electrode --at cdl=10p,30p,98p,300p,1n -j 3

# Outside CI: THD at gain code 0 at output levels of 0.3 Vpp to 1 Vpp at
# every corner, for the linear-range table of the datasheet
thd-level: rtl layout
	-signoff sim $(RECORD_CONFIG) thd_level --at level_vpp=0.3,0.4,0.5,0.6,0.7,0.8,0.9,1 -j $(NUM_CORES)

# Outside CI: THD at 1 Vpp at gain codes 1 to 4 on the ten tt calibration
# samples, each with the trim that its own search found in the same run.
# The table is written with its misses even when a sample fails, so the
# simulation's status is ignored here and the script reports each miss.
THD_RUNS := build/signoff/thd_mismatch
THD_CPU  := build/thd_mismatch_cpu.txt

thd-mismatch: rtl layout
	mkdir -p $(RECORDS)
	-/usr/bin/time -f "%U %S" -o $(THD_CPU) signoff sim $(RECORD_CONFIG) thd_trimmed --corner tt -j $(NUM_CORES) --out $(THD_RUNS)
	$(PYTHON) records/thd_mismatch.py $(THD_RUNS)/spec/thd_trimmed $(RECORDS)/thd_mismatch.txt --cpu $(THD_CPU)

# signoff sim exits non-zero when a row misses at a swept gain that it
# does not hold (gain_mid holds gain 5 alone), so its status is ignored
# here; the plots fail on any run that wrote no curve.
plots: rtl layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	-signoff sim $(CONFIG) passband --corner tt --at gain=0,1,2,3,4,5 -j 3
	-signoff sim $(CONFIG) noise --corner tt
	$(PYTHON) tools/plot_curves.py passband build/signoff/annec.sim.passband/spec/passband doc/plots/passband.png
	$(PYTHON) tools/plot_curves.py gain_steps build/signoff/annec.sim.passband/spec/passband doc/plots/gain_steps.png
	$(PYTHON) tools/plot_curves.py noise build/signoff/annec.sim.noise/spec/noise doc/plots/noise_density.png

# RUN_COMMIT names the commit of the run, where it is not the checkout's.
table:
	RUN_COMMIT=$(RUN_COMMIT) $(PYTHON) tools/results_table.py signoff/annec.limits.toml build/signoff/annec/spec README.md doc/datasheet.rst $(CONFIG)

clean:
	rm -rf build
