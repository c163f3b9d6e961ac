# reuprim

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
WORKERS ?= 2
STUDY_SETS = tt corners options mismatch drift dvcc dcsplit
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = signoff/primitives.toml signoff/dvcc.toml
RESISTOR_REQ ?= 120e3
SHELL = /bin/bash
.SHELLFLAGS = -o pipefail -c

export PDK_ROOT

.PHONY: all primitives dvcc sizes pictures check-layout study-smoke study-review $(addprefix study-,$(STUDY_SETS)) test pytest signoff clean

all: primitives dvcc

# Build every primitive instance into build/
primitives:
	@mkdir -p build
	@$(MAGIC) primitives/build.tcl 2>&1 | tee build/primitives.log | grep --line-buffered '^build:' \
	    || { tail -n 20 build/primitives.log; exit 1; }

# DVCC schematic with the reference netlists of the primitives it places;
# a kit device written with its sizes (the hold capacitor) needs none
dvcc: primitives
	@cells=$$(awk 'tolower($$1) ~ /^x/ && $$NF !~ /=/ {print $$NF}' cells/dvcc/dvcc.spice | grep -v '^dvcc_' | sort -u); \
	for cell in $$cells; do \
	    [ -f build/spice/$$cell.spice ] || { echo "dvcc: no primitive $$cell in build/spice"; exit 1; }; \
	done; \
	cat cells/dvcc/dvcc.spice $$(printf 'build/spice/%s.spice ' $$cells) > build/spice/dvcc.spice; \
	echo "dvcc: build/spice/dvcc.spice with $$(echo $$cells | wc -w) primitives"

# Check rings and dummies of every built instance
check-layout:
	@$(MAGIC) checks/layout.tcl 2>&1 | tee build/layout.log | grep --line-buffered '^layout:' \
	    || { grep -v '^layout:' build/layout.log | tail -n 5; exit 1; }

# Size the active resistor for RESISTOR_REQ at tt
sizes:
	tclsh cells/dvcc/size.tcl -req $(RESISTOR_REQ)

# Smoke run of the bias-scheme study: tt, 1 MHz, incremental
study-smoke:
	@tclsh study/run.tcl -set smoke -workers 1 -out build/study-smoke
	@grep -h -e ' deck loop ' -e 'python' build/study-smoke/figures.txt

# Bias-scheme study sets (not run in CI), each into build/study/SET
$(addprefix study-,$(STUDY_SETS)):
	tclsh study/run.tcl -set $(@:study-%=%) -workers $(WORKERS)

# Runs behind the filed review cases, then their reduction
study-review:
	@mkdir -p build/review
	cd build/review && OMP_NUM_THREADS=1 ngspice -b ../../study/review/bootstrap_release.cir > bootstrap_release.log 2>&1
	cd build/review && OMP_NUM_THREADS=1 ngspice -b ../../study/review/pfet_conductance.cir > pfet_conductance.log 2>&1
	$(PYTHON) study/review/bootstrap_release.py
	$(PYTHON) study/review/tuning_range.py

# Pictures of the reference instances for the datasheet
pictures: primitives
	klayout -zz -r primitives/picture.py

test: primitives dvcc check-layout study-smoke pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Run every configuration, and fail if any of them fails
signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
