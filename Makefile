# hosta-charge

CONFIG := signoff/hosta_charge.toml
PYTHON ?= python3

.PHONY: channel test signoff clean

# the channel at the typical corner
channel:
	signoff sim $(CONFIG) channel --corner tt

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# the whole sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
