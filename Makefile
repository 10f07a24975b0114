PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG = signoff/almos.toml
CROSSINGS = crossings/crossings.toml
CROSSINGS_OUT ?= build/crossings
SHARES_OUT ?= build/mismatch-shares
TESTDAC_OUT ?= build/testdac-mismatch
TESTDAC_SAMPLES = 30

.PHONY: test unit signoff transfer model op blocks sweep-rfmode mismatch-low mismatch-shares testdac-mismatch crossings layout ties netlist picture sequencer flow flow-picture datasheet clean

test: unit netlist ties signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits aside
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

transfer: netlist
	signoff sim $(CONFIG) lin --corner tt

# the real-number model against the transistors, at the typical corner
model: netlist
	signoff sim $(CONFIG) model --corner tt --out build/model/tt

op:
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(CONFIG) op --schematic --corner $$corner --out build/op/$$corner || exit 1; \
		mkdir -p build/op/logs/$$corner; \
		cp build/op/$$corner/spec/op/$$corner/run.log build/op/logs/$$corner/run.log; \
	done
	$(PYTHON) tools/op_tables.py build/op/logs > doc/operating_point_tables.rst

blocks:
	for bench in bias testdac; do \
		for corner in tt ss_cold ff_hot; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --out build/blocks/$$bench-$$corner || exit 1; \
		done; \
	done

# The RF benches simulate the squarers' extracted netlist, so these targets
# build it first. signoff sim also exits with 1 for a row missed at a corner
# that the row does not name (transfer_typical away from tt), so a target
# fails on a run that gave no value or a missing figure line instead.
sweep-rfmode: netlist
	mkdir -p doc/runs
	{ echo "written by make sweep-rfmode on commit $$(git rev-parse --short HEAD), rfmode 0 then 1 at each corner"; \
	for corner in tt ff_hot; do \
		ALMOS_RFMODE=0 signoff sim $(CONFIG) band --corner $$corner; \
		signoff sim $(CONFIG) band --corner $$corner; \
	done; } 2>&1 | tee doc/runs/rfmode.log
	! grep -q "not measured" doc/runs/rfmode.log
	test "$$(grep -c '^band [a-z_]*: vout_mv_1g=' doc/runs/rfmode.log)" = 4

mismatch-low: netlist
	mkdir -p doc/runs
	{ echo "written by make mismatch-low on commit $$(git rev-parse --short HEAD)"; \
	for corner in tt ss_cold ff_hot; do \
		ALMOS_MISMATCH_LOW=1 signoff sim $(CONFIG) mismatch --corner $$corner --out build/mismatch-low/$$corner; \
	done; } 2>&1 | tee doc/runs/mismatch_low.log
	! grep -q "not measured" doc/runs/mismatch_low.log
	test "$$(grep -c '^mismatch [a-z_]* mismatch: vout_mv=' doc/runs/mismatch_low.log)" = 3

# the device currents are probed by name, so the squarers run from their
# schematic; the log is written first and shown after, so that a failed
# table fails the target
mismatch-shares:
	mkdir -p doc/runs
	start=$$(date +%s); \
	{ echo "written by make mismatch-shares on commit $$(git rev-parse --short HEAD)"; \
	ALMOS_MISMATCH_SHARES=1 signoff sim $(CONFIG) mismatch --schematic --corner tt --samples 20 -j 3 --out $(SHARES_OUT); \
	$(PYTHON) tools/mismatch_shares.py $(SHARES_OUT)/spec/mismatch tt 20; } > doc/runs/mismatch_shares.log 2>&1; \
	status=$$?; \
	echo "make mismatch-shares took $$(( $$(date +%s) - start )) s" >> doc/runs/mismatch_shares.log; \
	cat doc/runs/mismatch_shares.log; exit $$status

# the test DAC's code ratios and gate common-mode error over fixed-seed
# mismatch samples at tt, one line per sample after signoff's summary
testdac-mismatch:
	mkdir -p doc/runs
	{ echo "written by make testdac-mismatch on commit $$(git rev-parse --short HEAD), $(TESTDAC_SAMPLES) samples at tt"; \
	signoff sim $(CONFIG) testdac --corner tt --samples $(TESTDAC_SAMPLES) -j 3 --out $(TESTDAC_OUT); \
	for log in $(TESTDAC_OUT)/spec/testdac/tt_sample_*/run.log; do \
		echo "$$(basename $$(dirname $$log)): $$(grep -E '^(ratio[0-9]*_db|cm_err5_uv|cm_err50_uv) = ' $$log | tr -s ' ' | tr '\n' ' ')"; \
	done; } 2>&1 | tee doc/runs/testdac_mismatch.log
	test "$$(grep -c 'ratio_db = ' doc/runs/testdac_mismatch.log)" = $(TESTDAC_SAMPLES)

# bench warnings copied into the crossings log
CROSSINGS_NOTES = ^error|^smallest|off the positive|has left u|not printed|more than 10 %|not a negative|timestep too small|aborted

crossings:
	mkdir -p doc/runs
	{ echo "written by make crossings on commit $$(git rev-parse --short HEAD)"; \
	start=$$(date +%s); \
	for corner in ss_cold_bcs ff_hot_1v08 ff_hot_wcs; do \
		for bench in bias buffer cmfb testdac loop op supply; do \
			out=$(CROSSINGS_OUT)/$$bench-$$corner; \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --out $$out \
				|| echo "$$bench $$corner: signoff sim exited with $$?"; \
			cat $$out/spec/$$bench/$$corner/*.log 2>/dev/null | grep -E "$(CROSSINGS_NOTES)" | sed "s/^/  /"; \
			if [ $$bench = op ]; then \
				awk '/^level [0-9]+ mV peak$$/ { level = $$2 } \
					/^device / { for (i = 1; i < NF; i++) if ($$i == "margin" && $$(i + 1) + 0 < 50) print "  level " level ": " $$0 }' \
					$$out/spec/op/$$corner/run.log; \
			fi; \
		done; \
	done; \
	echo "make crossings took $$(( $$(date +%s) - start )) s"; } 2>&1 | tee doc/runs/crossings.log
	! grep -q "signoff sim exited" doc/runs/crossings.log

layout:
	$(PYTHON_EXE) layout/draw.py build/gds

# every part of the drawn cells' N+ Activ outside the n-well within the kit's
# LU.b of a substrate tie, which the kit's deck judges per shape only
ties: layout
	$(PYTHON_EXE) layout/ties.py build/gds/almos_squarers.gds build/gds/almos_fold.gds

# magic's netlist of the drawn squarers, given the schematic's rfmode
netlist: layout
	signoff extract -D extracted= signoff/almos_squarers.toml almos_squarers --out build/layout/extract --to build/layout/magic
	$(PYTHON) layout/rfmode.py build/layout/magic/almos_squarers.spice build/layout/almos_squarers.spice

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/almos_squarers.gds doc/almos_squarers.png
	$(PYTHON_EXE) layout/picture.py build/gds/almos_fold.gds doc/almos_fold.png 600 825

# test-mode sequencer: its bench and reset test, then the stock flow into build/flow
sequencer:
	signoff sim $(CONFIG) sequencer --corner tt

flow:
	sh flow/run.sh

FLOW_RESULTS = build/flow/results/ihp-sg13g2/almos_sequencer/base

flow-picture: flow
	$(PYTHON_EXE) layout/picture.py $(FLOW_RESULTS)/6_final.gds doc/almos_sequencer.png 600 600

# plots of the datasheet, from the last sign-off run of signoff/almos.toml
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/almos doc/datasheet

clean:
	rm -rf build build-ci.log
