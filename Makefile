CONFIG := signoff/wavrix.toml
CORNER := tt_0v70_25c
ALL_CORNERS := tt_0v70_25c ss_0v665_125c ff_0v735_m40c
SWEEP := $(if $(filter command line,$(origin CORNER)),$(CORNER),$(ALL_CORNERS))
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test measure-test signoff settle loop cell blocks blocks-sweep loopgain pump ccro-mc vcwin-mc views charge step-check behavioural logic tuning plots results cosim-smoke crossings flow flow-plot clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started in the same second can collide
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../$(@D) $*.sch
	@test -s $@

test: netlists measure-test signoff

measure-test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

settle: netlists
	signoff sim $(CONFIG) settle --corner $(CORNER)

loop: netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)

cell: netlists
	signoff sim $(CONFIG) cell --corner $(CORNER)

ccro-mc: CORNER := ss_0v665_125c
ccro-mc: netlists
	signoff sim $(CONFIG) ccro_mc --corner $(CORNER)

vcwin-mc: CORNER := ss_0v665_125c
vcwin-mc: VIEW := merged
vcwin-mc: netlists
	signoff sim $(CONFIG) vcwin_mc --corner $(CORNER) -D view=$(VIEW)

# every corner unless CORNER is given
views: netlists
	for corner in $(SWEEP); do signoff sim $(CONFIG) views --corner $$corner || exit 1; done

blocks: netlists
	signoff sim $(CONFIG) blocks --corner $(CORNER)

loopgain: netlists
	signoff sim $(CONFIG) loopgain --corner $(CORNER)

# every corner unless CORNER is given
blocks-sweep: netlists
	for corner in $(SWEEP); do signoff sim $(CONFIG) blocks_sweep --corner $$corner || exit 1; done

pump: netlists
	signoff sim $(CONFIG) pump --corner $(CORNER)

charge: netlists
	for corner in $(SWEEP); do signoff sim $(CONFIG) charge --corner $$corner || exit 1; done

step-check: netlists
	signoff sim $(CONFIG) settle --corner $(CORNER) -D step=0.5

behavioural:
	mkdir -p build/behavioural
	python3 bench/behavioural/run_loop.py --run-dir build/behavioural

# RTL around the model, which sets up its own corners
logic:
	signoff sim $(CONFIG) logic

# the logic placed and routed, which times its own slow and fast Liberty corners
flow:
	signoff sim $(CONFIG) flow

# from the newest layout that a flow run left under build/
flow-plot:
	python3 flow/plot.py

cosim-smoke:
	python3 bench/cosim_smoke.py --run-dir build/cosim_smoke --corner $(CORNER)

tuning: netlists
	signoff sim $(CONFIG) tuning --corner $(CORNER)
	python3 bench/plots.py tuning

plots:
	python3 bench/plots.py settle

results:
	python3 bench/results.py

# the table is written before a failed run fails the target
crossings: netlists
	python3 bench/crossings.py run
	python3 bench/crossings.py table

clean:
	rm -rf build
