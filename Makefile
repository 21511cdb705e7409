# towline-sizer: sizing, netlists and layout of the default LNA
PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
DESIGN ?= design/lna900/design.toml
SPEC ?= specs/lna900.toml

# The terminal fits' least squares ran 3.5 times slower on a loaded machine with
# OpenBLAS's own threads, so they get one.
OPENBLAS_NUM_THREADS ?= 1
export OPENBLAS_NUM_THREADS

# netlists are built under build/views; the committed copies in cells/ and
# benches/ must equal them (sign-off's rebuilt check), and make views renews them
VIEWS := build/views
NETLISTS := $(VIEWS)/cells/lna_core.spice $(VIEWS)/cells/lna.spice $(VIEWS)/benches/design.spice
LAYOUTS := build/gds/lna_core.gds build/gds/lna.gds
SOURCES := $(wildcard towline/*.py towline/extract/*.py towline/layout/*.py)

# levels of the predictor comparison in dBm a tone, such as LEVELS=-50 or LEVELS=-60,-50;
# empty runs -60, -55 and -50. SPICE_JOBS is the number of ngspice runs side by side.
LEVELS ?=
SPICE_JOBS ?= 4
COMPARE := $(PYTHON) -m towline.compare -j $(SPICE_JOBS) $(if $(LEVELS),--levels=$(LEVELS))

.PHONY: all sized design confirm check-twotone twotone-study mismatch-study venv netlists views layout check-layout wiring parasitics check-parasitics stability parasitic-study extract predict agree terms compare check-predictor check-noise trade test signoff lock clean

# The optimiser sizes the default specification, and its file must equal the committed design.
# The -50 dBm comparison is the two-tone sweep of the sized point, and it also fills
# build/predict/compare, whose transients the fault g3_sign_flipped reuses on its copies.
# The two schematic checks run side by side.
all: sized netlists layout predict agree confirm
	$(MAKE) -j2 -O check-twotone check-predictor LEVELS=-50

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# the optimiser on the specification, into build/optimise; make design writes the committed file
OPTIMISED := build/optimise/design.toml

sized: $(VENV)/.installed
	$(PYTHON) -m towline.optimise $(SPEC) --out $(OPTIMISED)
	@cmp -s $(OPTIMISED) $(DESIGN) || { echo "error: $(OPTIMISED) differs from $(DESIGN); make design writes it"; \
		diff $(DESIGN) $(OPTIMISED) | head -20; exit 1; }

design: $(VENV)/.installed
	$(PYTHON) -m towline.optimise $(SPEC) --out $(DESIGN)

# op, sp and noise of the design on its schematic at tt, against the linear model
confirm: $(VENV)/.installed
	$(PYTHON) -m towline.confirm $(DESIGN)

# the two-tone bench on the schematic at tt against both predictors, in build/twotonecheck
check-twotone: $(VENV)/.installed
	$(PYTHON) -m towline.twotonecheck $(DESIGN)

# cost of the two-tone deck on sign-off's extracted tt netlist (doc/twotone.md), in build/twotone_study
twotone-study: $(VENV)/.installed
	signoff sim signoff/lna.toml twotone --corner tt --samples 0
	$(PYTHON) benches/twotone_study.py

# IIP3 and aux current over 30 samples with M_B's threshold mismatch alone, on sign-off's extracted
# tt netlist, in build/mismatch_study; MISMATCH_FLAGS can add --signoff FOLDER, sign-off's two-tone runs
MISMATCH_FLAGS ?=
mismatch-study: $(VENV)/.installed
	signoff sim signoff/lna.toml twotone --corner tt --samples 0
	$(PYTHON) benches/mismatch_study.py $(MISMATCH_FLAGS)

netlists: $(NETLISTS)

$(NETLISTS) &: $(DESIGN) $(SPEC) $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m towline netlist $(DESIGN) --out $(VIEWS)

views: netlists
	cp $(VIEWS)/cells/*.spice cells/
	cp $(VIEWS)/benches/design.spice benches/

layout: $(LAYOUTS)

$(LAYOUTS) &: $(DESIGN) $(SPEC) $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m towline layout $(DESIGN) --out build/gds

# guard ring: closed, around every nfet, on VSS
check-layout: $(LAYOUTS)
	$(PYTHON) -m towline.layoutcheck build/gds/lna_core.gds lna_core
	$(PYTHON) -m towline.layoutcheck build/gds/lna.gds lna

# pin wiring that the bias replicas copy, read off the last sign-off's extracted lna
wiring: $(VENV)/.installed
	$(PYTHON) -m towline.wiring build/signoff/lna/netlists/lna.spice --pin SA --gate RFIN
	$(PYTHON) -m towline.wiring build/signoff/lna/netlists/lna.spice --pin SB --gate xcore_gb

# wiring and net capacitance of the design's layout, read off the last sign-off's extracted lna into
# the committed file that the models take; check-parasitics fails where the committed file differs
EXTRACTED := build/signoff/lna/netlists/lna.spice
PARASITICS := $(dir $(DESIGN))parasitics.toml
parasitics: $(VENV)/.installed
	$(PYTHON) -m towline.parasitics $(EXTRACTED) --design $(DESIGN) --out $(PARASITICS)

check-parasitics: $(VENV)/.installed
	$(PYTHON) -m towline.parasitics $(EXTRACTED) --design $(DESIGN) --out build/parasitics/parasitics.toml
	@cmp -s build/parasitics/parasitics.toml $(PARASITICS) || { echo "error: the extracted lna's parasitics differ from $(PARASITICS); make parasitics writes them"; \
		diff $(PARASITICS) build/parasitics/parasitics.toml | head -20; exit 1; }

# least mu of the block's network at every corner, to 20 GHz; STABILITY_FLAGS can add a trial
# damping network (--snubber-ohm, --snubber-pf, --decoupling-ohm)
STABILITY_FLAGS ?=
stability: $(VENV)/.installed
	$(PYTHON) -m towline.stability $(DESIGN) --parasitics $(PARASITICS) $(STABILITY_FLAGS)

# the cancel bench at tt on the schematic with the layout's parasitics added in turn (doc/parasitics.md),
# in build/parasitic_study; its last step reads the diffusion areas off sign-off's extracted lna
parasitic-study: $(VENV)/.installed
	signoff sim signoff/lna.toml cancel --corner tt --schematic --out build/signoff/lna.sim.cancel
	$(PYTHON) benches/parasitic_study.py

# fitted coefficients of the main and aux fingers at every corner, cached under build/extract
extract: $(VENV)/.installed
	$(PYTHON) -m towline.extract $(DESIGN)

# Volterra IIP3 of the design at every corner, from the extracted coefficients
predict: extract
	$(PYTHON) -m towline.predict $(DESIGN) --parasitics $(PARASITICS)

# the weak-nonlinearity model against the Volterra model at every corner, failing on
# a sweep with misses that benches/wnl_misses.toml does not list
agree: extract
	$(PYTHON) -m towline.agree --check $(DESIGN) --parasitics $(PARASITICS)

# the terms that carry the main path's IM3, at tt
terms: extract
	$(PYTHON) -m towline.terms $(DESIGN)

# both predictions against two-tone transients of the schematic at tt, at four aux biases
# around the design's; a run folder whose inputs are unchanged keeps its transient
compare: extract
	$(COMPARE) $(DESIGN)

# the same, failing on a miss that compare_misses.toml in the design's folder does not list,
# or on a listed one past its recorded figure
check-predictor: extract
	$(COMPARE) --check $(DESIGN)

# the noise bench's source and figure on a matched 10 dB pad at -40, 27 and 125 C, against
# 1 + (L - 1) T/290, in build/noise
check-noise: $(VENV)/.installed
	$(PYTHON) -m towline.noisefigure

# NF against cancellation gain at tt over C_EX and the aux current, in doc/trade.svg and doc/trade.csv;
# TRADE_FLAGS can add the extracted check (--extracted NF_DB --extracted-gain DB --extracted-run TEXT)
TRADE_FLAGS ?=
trade: $(VENV)/.installed
	$(PYTHON) -m towline.trade $(DESIGN) --out doc/trade.svg $(TRADE_FLAGS)

# TESTS narrows the run, such as TESTS=tests/test_wnl.py
TESTS ?=
test: $(VENV)/.installed
	$(PYTHON) -m pytest -q $(TESTS)

signoff: all
	signoff run signoff/lna.toml

# copy of the locked specification; CI compares it through signoff
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
