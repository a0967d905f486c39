CONFIG := signoff/wavrix.toml
CORNER := tt_0v70_25c
CORNERS := tt_0v70_25c ss_0v665_125c ff_0v735_m40c
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test measure-test signoff settle cell blocks ccro-mc views window step-check behavioural tuning bias-mc plots results cosim-smoke clean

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

cell: netlists
	signoff sim $(CONFIG) cell --corner $(CORNER)

ccro-mc: netlists
	signoff sim $(CONFIG) ccro_mc --corner ss_0v665_125c

# the unit and merged views of the ring at every corner, recorded once in doc/
views: netlists
	for corner in tt_0v70_25c ss_0v665_125c ff_0v735_m40c; do signoff sim $(CONFIG) views --corner $$corner || exit 1; done

# the select window at the mux, at each corner's process and supply and both ends of the temperature range
window: netlists
	for corner in tt_0v70_25c ss_0v665_125c ff_0v735_m40c; do signoff sim $(CONFIG) window --corner $$corner || exit 1; done

blocks: netlists
	signoff sim $(CONFIG) blocks --corner $(CORNER)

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

# every sign-off run empties its folder, so each corner's table is kept for the plot
tuning: netlists
	mkdir -p build/tuning
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) tuning --corner $$corner || exit 1; \
	  cp build/signoff/wavrix.sim.tuning/spec/tuning/$$corner/tuning.csv build/tuning/$$corner.csv || exit 1; \
	done
	python3 bench/plots.py tuning

# 30 seeds of threshold mismatch on the bias at each corner, recorded in doc/
bias-mc: netlists
	for corner in $(CORNERS); do signoff sim $(CONFIG) bias_mc --corner $$corner || exit 1; done

# the settle plot from the last sign-off run
plots:
	python3 bench/plots.py settle

results:
	python3 bench/results.py

clean:
	rm -rf build
