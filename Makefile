VENV := $(CURDIR)/build/venv

# without PYTHON, a virtual environment under build/ is made once and kept; the absolute path
# reaches signoff's fault copies through the environment, so they reuse it
ifeq ($(origin PYTHON),undefined)
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed
endif
export PYTHON

CELLS := mcml_bias mcml_buf mcml_and2 mcml_xor2 mcml_ao21
PHASE := $(PYTHON) -m snic.phase

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)

# cells of the abutment array mcml_abut; their order sets its placements and its schematic
ABUT_CELLS := mcml_buf mcml_and2 mcml_xor2 mcml_ao21 mcml_bias
ABUT := build/gds/mcml_abut.gds build/cdl/mcml_abut.cdl
ABUT_LEF := build/lef/mcml_abut.lef

# benches written by scripts
WRITTEN_BENCHES := build/benches/and2_swing.sp build/benches/xor2_swing.sp build/benches/ao21_swing.sp \
	build/benches/ao21_ripple.sp build/benches/ao21_multi.sp

.PHONY: all setup views lef-update abut-update pytest signoff test clean
.DELETE_ON_ERROR:

all: views

setup: $(SETUP)

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

views: $(SETUP) $(GDS) $(BUILT_LEF) $(ABUT) $(ABUT_LEF) $(WRITTEN_BENCHES)

.SECONDEXPANSION:
build/gds/%.gds: cells/%/layout.py cells/%/$$*.cdl $(wildcard snic/*.py) | $(SETUP)
	$(PYTHON) -m snic.layout $*

build/lef/%.lef: build/gds/%.gds snic/lef.py
	$(PYTHON) -m snic.lef $*

$(ABUT) &: $(ABUT_CELLS:%=build/gds/%.gds) $(foreach cell,$(ABUT_CELLS),cells/$(cell)/$(cell).cdl) snic/abut.py snic/layout.py snic/template.py Makefile | $(SETUP)
	$(PYTHON) -m snic.abut $(ABUT_CELLS)

# the array's abstract obstructs whole layers, since one with every instance's metal runs to megabytes
$(ABUT_LEF): build/gds/mcml_abut.gds cells/mcml_abut/mcml_abut.cdl snic/lef.py
	$(PYTHON) -m snic.lef --blanket mcml_abut

build/benches/%_swing.sp: benches/two_level_swing.py
	python3 benches/two_level_swing.py $* $@

build/benches/ao21_ripple.sp: benches/ao21_ripple.py benches/ao21_states.py
	python3 benches/ao21_ripple.py $@

build/benches/ao21_multi.sp: benches/ao21_multi.py benches/ao21_ripple.py benches/ao21_states.py
	python3 benches/ao21_multi.py $@

lef-update: $(BUILT_LEF) $(ABUT_LEF)
	cp $(BUILT_LEF) $(ABUT_LEF) lef/

abut-update: build/cdl/mcml_abut.cdl
	cp $< cells/mcml_abut/

pytest: $(SETUP)
	$(PYTHON) -m pytest -q

signoff: $(SETUP)
	signoff run signoff/mcml.toml; status=$$?; \
	$(PYTHON) -m snic.handcheck build/signoff/mcml/spec/dc_switch/tt_iref_1e-05_temp_25/run.log || status=1; \
	$(PYTHON) -m snic.filtercheck build/signoff/mcml/spec/swing/tt_temp_25/run.log || status=1; \
	$(PYTHON) -m snic.delaycheck build/signoff/mcml/spec/ripple/tt_fanout_4_temp_25 || status=1; \
	$(PYTHON) -m snic.vbpcheck build/signoff/mcml/spec/bias/tt_iref_1.1e-05_mirror_0_ramp_1e-08/run.log || status=1; \
	$(PYTHON) -m snic.and2check build/signoff/mcml/spec/and2_swing/tt_temp_25/run.log || status=1; \
	$(PYTHON) -m snic.and2check build/signoff/mcml/spec/xor2_swing/tt_temp_25/run.log --cell mcml_xor2 || status=1; \
	$(PYTHON) -m snic.and2check build/signoff/mcml/spec/ao21_swing/tt_temp_25/run.log --cell mcml_ao21 --tail MT1 --lower MA1 || status=1; \
	echo; echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

test: $(SETUP)
	$(PHASE) views --budget 3 -- $(MAKE) --no-print-directory views
	$(PHASE) pytest --budget 2 -- $(MAKE) --no-print-directory pytest
	$(PHASE) signoff --budget 60 -- $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
