PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/dq_slice.toml

.PHONY: test lane model logic model-params channel noise delay signoff plots clean

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

# the logic testbench's committed parameter set, generated from ngspice runs at tt
model-params:
	$(PYTHON) scripts/model_params.py --corner tt --output model/params/tt.params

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
	$(PYTHON) scripts/plot_track.py build/signoff/dq_slice.sim.model/spec/model/ss/model_track.txt doc/model_track_ss.png ss

clean:
	rm -rf build
