#---------------------------------------------------------------------------
# Makefile  CRESA read column build, benches and sign-off
#---------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
NODE    ?= Q
Q       ?= 150f
DATA    ?= 0
RUNS    := build/runs

.PHONY: all build tables sizes read strike layout model selftest test pytest signoff pending clean

all: build

#--- compiled models -----------------------------------------------------------
build: build/mtj_sot.osdi

build/mtj_sot.osdi: models/mtj_sot.va
	mkdir -p build
	openvaf $< -o $@

#--- design tables and sizes ---------------------------------------------------
tables:
	$(PYTHON) design/tables.py

sizes: tables
	$(PYTHON) design/size.py

#--- user benches ----------------------------------------------------------------
# The alternating pattern, written over its inverse, then read back.
read: build
	$(PYTHON) design/spice.py benches/column_rw.sp $(CORNER) $(RUNS)/read_$(CORNER) alt=1

strike: build
	@case "$(NODE)" in Q|q|Qb|QB|qb|S0|s0|S1|s1) ;; *) echo "NODE must be Q, Qb, S0 or S1"; exit 1 ;; esac
	$(PYTHON) design/spice.py benches/strike_one.sp $(CORNER) $(RUNS)/strike_$(NODE)_$(Q) \
	  hit_$(shell echo $(NODE) | tr A-Z a-z)=1 charge=$(Q) data=$(DATA)

#--- parts not built yet ---------------------------------------------------------
layout model selftest:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

#--- tests and sign-off ----------------------------------------------------------
test: build pytest signoff pending

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/cresa.toml

pending:
	@echo "--- signoff/pending ---"
	@cat signoff/pending

clean:
	rm -rf build
