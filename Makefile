XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := signoff/dsm.toml signoff/dac_array.toml
PYTHON := python3
# One simulation a core: twenty on eight cores cost each run about 1.5 times its CPU alone and
# eight about 1.35 times. The locked rows put the nine dc runs first, so they start first.
SIGNOFF_JOBS := $(shell nproc)
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all netlists coefficients sizes convergence crossings recovery offset-check records logic flow model curves pytest signoff test run layout picture clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# the retime's netlist holds the flop's
build/xschem/retime.spice: xschem/dff.sch xschem/dff.sym

# loop coefficients by S-figure selection (a few minutes); the result is committed
coefficients:
	$(PYTHON) -m ctdsm.search --out design/coefficients.toml

sizes:
	$(PYTHON) -m ctdsm.sizing design/coefficients.toml

# solver settings of the loop benches against a tight reference (about 50 minutes on 3 cores)
convergence: netlists
	$(PYTHON) -m ctdsm.convergence --workers 3

# each block's shortest benches at the crossings of the supply, temperature and process ranges
crossings: netlists
	$(PYTHON) -m ctdsm.crossings

# the start from supply ramps of 3 us to 1 ms and the recovery from overloads, 30 runs
recovery: netlists layout
	$(PYTHON) -m ctdsm.recovery --jobs 7

# known offsets planted at the first integrator and at the quantizer, read back by the readout
offset-check: netlists
	$(PYTHON) -m ctdsm.offset_check

# code records of the model for the logic testbench (committed in tests/cases)
records:
	$(PYTHON) -m ctdsm.records

# output logic: testbench and reset test in Icarus, then the stock OpenROAD flow
logic:
	tb/run.sh

flow:
	flow/run.sh build/flow

# the error model at typical, with its block decks, and the datasheet curves from that run
model: netlists layout
	signoff sim signoff/dsm.toml model --corner tt

curves: model
	$(PYTHON) -m ctdsm.curves build/signoff/dsm.sim.model/spec/model/tt doc/sndr_tt.png doc/ntf_box.png

pytest: netlists layout
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# the whole test set: the unit tests beside the sign-off of every configuration, then what is still
# open. The unit tests run in the background of this recipe and not as a second make job, because
# under make's job server the sign-off ran one simulation at a time.
test: netlists layout
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; status=0; \
	for config in $(CONFIGS); do env -u MAKEFLAGS -u MFLAGS signoff run -j $(SIGNOFF_JOBS) $$config || { status=1; break; }; done; \
	wait $$tests || status=1; \
	echo "--- unit tests"; cat build/pytest.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# the modulator at typical with a -6 dBFS tone, and its output spectrum
run: netlists layout
	signoff sim signoff/dsm.toml tone --corner tt
	$(PYTHON) -m ctdsm.plot build/signoff/dsm.sim.tone/spec doc/tone_tt.png

# the main DAC's unit array, drawn by script
layout:
	@mkdir -p build/layout
	rm -f build/layout/dac_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl </dev/null
	@test -s build/layout/dac_array.gds

picture: layout
	$(PYTHON_EXE) layout/plot.py build/layout/dac_array.gds doc/dac_array.png

clean:
	rm -rf build
