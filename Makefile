PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/dq_slice.toml

.PHONY: test lane channel noise delay signoff plots clean

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

channel:
	signoff sim $(CONFIG) channel --corner tt

noise:
	signoff sim $(CONFIG) noise --corner ss

delay:
	signoff sim $(CONFIG) delay --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plot_channel.py doc/channel.png
	$(PYTHON) scripts/plot_eye.py build/signoff/dq_slice.sim.lane/spec/lane/tt doc/eye_tt.png

clean:
	rm -rf build
