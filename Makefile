# Current-reference multiplier

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test layout check op tail-ratio gm-law plots clean

# Run the whole channel at the typical corner
sim:
	signoff sim signoff/multiplier.toml channel --corner tt

test:
	$(PYTHON) -m pytest -q

# Draw the core into build/layout/core.gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# Run the tests, draw the core, then run every configuration whole and print what stays open
check: test layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Print Vds - Vdsat of the tails and cascodes at the clamp, every corner
op:
	$(PYTHON) scripts/op_point.py

# Print the OTA1 tail current against the tail mirror over the IB span, every corner
tail-ratio:
	$(PYTHON) scripts/tail_ratio.py

# Characterise the gm law of the OTA1 and OTA3 pairs
gm-law:
	$(PYTHON) doc/notes/gm_law.py

# Draw the datasheet's curves into doc/
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
