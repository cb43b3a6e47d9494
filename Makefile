XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := signoff/dsm.toml
PYTHON := python3
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all netlists coefficients sizes pytest signoff test run clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# loop coefficients by S-figure selection (a few minutes); the result is committed
coefficients:
	$(PYTHON) -m ctdsm.search --out design/coefficients.toml

sizes:
	$(PYTHON) -m ctdsm.sizing design/coefficients.toml

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the whole test set: unit tests, then sign-off of every configuration, then what is still open
test: pytest signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

# the modulator at typical with a -6 dBFS tone, and its output spectrum
run: netlists
	signoff sim signoff/dsm.toml tone --corner tt
	$(PYTHON) -m ctdsm.plot build/signoff/dsm.sim.tone/spec doc/tone_tt.png

clean:
	rm -rf build
