CONFIG := signoff/wavrix.toml
CORNER := tt_0v70_25c
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test measure-test signoff settle loop cell blocks pump ccro-mc vcwin-mc views charge step-check behavioural tuning plots results cosim-smoke crossings clean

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

# the loop testbench at every reference that a row asks for at the corner
loop: netlists
	signoff sim $(CONFIG) loop --corner $(CORNER)

cell: netlists
	signoff sim $(CONFIG) cell --corner $(CORNER)

ccro-mc: netlists
	signoff sim $(CONFIG) ccro_mc --corner ss_0v665_125c

# the window comparator's trips and the band fingers over 30 seeds, recorded once in doc/
vcwin-mc: CORNER := ss_0v665_125c
vcwin-mc: VIEW := merged
vcwin-mc: netlists
	signoff sim $(CONFIG) vcwin_mc --corner $(CORNER) -D view=$(VIEW)

# the unit and merged views of the ring at every corner, recorded once in doc/
views: netlists
	for corner in tt_0v70_25c ss_0v665_125c ff_0v735_m40c; do signoff sim $(CONFIG) views --corner $$corner || exit 1; done

blocks: netlists
	signoff sim $(CONFIG) blocks --corner $(CORNER)

pump: netlists
	signoff sim $(CONFIG) pump --corner $(CORNER)

# the detector and pump's charge zeros at every corner, recorded once in doc/
charge: netlists
	for corner in tt_0v70_25c ss_0v665_125c ff_0v735_m40c; do signoff sim $(CONFIG) charge --corner $$corner || exit 1; done

# the settle testbench with its largest time step halved, recorded once in doc/
step-check: netlists
	signoff sim $(CONFIG) settle --corner $(CORNER) -D step=0.5

# the loop closed on the behavioural oscillator, divider, detector and pump
behavioural:
	mkdir -p build/behavioural
	python3 bench/behavioural/run_loop.py --run-dir build/behavioural

# the logic in d_cosim from reset, outside CI
cosim-smoke:
	python3 bench/cosim_smoke.py --run-dir build/cosim_smoke --corner $(CORNER)

tuning: netlists
	signoff sim $(CONFIG) tuning --corner $(CORNER)
	python3 bench/plots.py tuning

# the settle plot from the last sign-off run
plots:
	python3 bench/plots.py settle

results:
	python3 bench/results.py

# cell and blocks at the crossings outside the sign-off corners, one run at a time, recorded in doc/
# a failed run goes into the table with its reason, and the target fails once the table is written
crossings: netlists
	python3 bench/crossings.py run
	python3 bench/crossings.py table

clean:
	rm -rf build
