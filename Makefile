PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/dq_slice.toml

.PHONY: test lane model logic model-params channel noise delay chain offset crossed signoff plots flow flow-image clean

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

chain:
	signoff sim $(CONFIG) chain --corner $(CORNER)

# the offset testbench runs two ngspice processes of its own
offset:
	signoff sim $(CONFIG) offset --corner $(CORNER) -j 1

# the shortest testbench of each block at the crossed corners, outside the sign-off (JOBS runs at a time)
crossed:
	scripts/crossed.sh

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plot_channel.py doc/channel.png
	$(PYTHON) scripts/plot_eye.py build/signoff/dq_slice.sim.lane/spec/lane/tt doc/eye_tt.png
	signoff sim $(CONFIG) chain --corner tt,ss,ff --out build/plots/chain
	signoff sim $(CONFIG) chain --corner ss --at wire=3e-16 --out build/plots/chain_wire2x
	$(PYTHON) scripts/plot_chain.py doc/chain_margin.png tt=build/plots/chain/spec/chain/tt \
	  ss=build/plots/chain/spec/chain/ss ff=build/plots/chain/spec/chain/ff \
	  "ss, wires doubled=build/plots/chain_wire2x/spec/chain/ss_wire_3e-16"
	for corner in tt ss ff; do signoff sim $(CONFIG) delay --corner $$corner --out build/plots/delay_$$corner || exit 1; done
	$(PYTHON) scripts/plot_strobe.py doc/strobe_code.png tt=0.70=build/plots/delay_tt/spec/delay/tt/delay_wave.txt \
	  ss=0.665=build/plots/delay_ss/spec/delay/ss/delay_wave.txt ff=0.735=build/plots/delay_ff/spec/delay/ff/delay_wave.txt
	$(PYTHON) scripts/plot_track.py build/signoff/dq_slice.sim.model/spec/model/ss/model_track.txt doc/model_track_ss.png ss

# the logic through the stock OpenROAD flow, outside the sign-off, and the picture of its routed layout
flow:
	$(PYTHON) scripts/flow.py build/flow

flow-image:
	klayout -zz -r flow/image.py -rd gds=build/flow/flow/results/asap7/dq_logic/base/6_final.gds -rd out=doc/flow.png

clean:
	rm -rf build
