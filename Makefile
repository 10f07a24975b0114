PYTHON ?= python3
CONFIG = signoff/almos.toml

.PHONY: test unit signoff transfer sweep-rfmode clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

transfer:
	signoff sim $(CONFIG) lin --corner tt

sweep-rfmode:
	for corner in tt ff_hot; do \
		ALMOS_RFMODE=0 signoff sim $(CONFIG) band --corner $$corner; \
		signoff sim $(CONFIG) band --corner $$corner; \
	done 2>&1 | tee doc/runs/rfmode.log

clean:
	rm -rf build build-ci.log
