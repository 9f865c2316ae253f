PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/dq_slice.toml

.PHONY: test lane channel signoff plots clean

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

channel:
	signoff sim $(CONFIG) channel --corner tt

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plot_channel.py doc/channel.png

clean:
	rm -rf build
