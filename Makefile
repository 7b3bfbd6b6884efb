#---------------------------------------------------------------------------
# Makefile  CRESA read column build, benches and sign-off
#---------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
NODE    ?= Q
Q       ?= 150f
DATA    ?= 0

.PHONY: all build gds tables sizes read strike write_sweep layout model selftest test pytest signoff pending clean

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
# Both run through signoff sim, so a user gets exactly the corner's models,
# temperature and supply that sign-off judges.
CORNER_tt := tt_1p20V_25C
CORNER_ss := ss_1p08V_m40C
CORNER_ff := ff_1p32V_85C
CORNER_sf := sf_1p08V_85C
CORNER_fs := fs_1p08V_m40C
AT        := $(or $(CORNER_$(CORNER)),$(CORNER))
HIT       := $(shell echo $(NODE) | tr A-Z a-z)

# The alternating pattern, written over its inverse, then read back.
read: build
	signoff sim signoff/cresa.toml column_rw --corner $(AT) --at alt=1

strike: build
	@case "$(HIT)" in q|qb|s0|s1) ;; *) echo "NODE must be Q, Qb, S0 or S1"; exit 1 ;; esac
	signoff sim signoff/cresa.toml strike_one --corner $(AT) --at charge=$(Q) --at data=$(DATA) \
	  $(foreach node,q qb s0 s1,--at hit_$(node)=$(if $(filter $(node),$(HIT)),1,0))

# Every row written in turn under the write-path strikes, at one corner:
# about 13 CPU-minutes a row, JOBS rows at a time. Writes build/write_sweep/.
JOBS ?= 4
write_sweep: build gds
	$(PYTHON) design/gen_write_strike.py --sweep $(AT) $(JOBS)

#--- drawn core ------------------------------------------------------------------
# The GDS is built here and never committed. Both sign-off configurations
# read it: pcsa_core.toml judges it, and cresa.toml simulates its extraction.
GDS := build/layout/pcsa_core.gds

gds: $(GDS)

$(GDS): layout/pcsa_core.py netlist/pcsa_core.sp
	$(PYTHON) layout/pcsa_core.py $@

layout: build
	$(PYTHON) layout/pcsa_core.py $(GDS)
	$(PYTHON) layout/spacing.py $(GDS)
	$(PYTHON) layout/rules.py $(GDS)
	signoff run signoff/pcsa_core.toml

#--- model and self-test -----------------------------------------------------------
model: build gds
	$(PYTHON) model/report.py

# About 15 CPU-minutes: 160 operations of the whole column through d_cosim.
selftest: build gds
	bash benches/selftest.sh

#--- tests and sign-off ----------------------------------------------------------
test: build gds pytest signoff pending

pytest: build
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails; make fails after them.
signoff: build gds
	signoff run signoff/pcsa_core.toml; core=$$?; \
	signoff run signoff/cresa.toml; column=$$?; \
	exit $$(( core || column ))

pending:
	@echo "--- signoff/pending ---"
	@cat signoff/pending

clean:
	rm -rf build
