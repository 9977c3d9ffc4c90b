# Current-reference multiplier

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test layout model check op tail-ratio thd-stages offset-budget layout-rules crossings gm-law plots area clean

# Run the whole channel at the typical corner
sim: layout model
	signoff sim signoff/multiplier.toml channel --corner tt

test: model
	$(PYTHON) -m pytest -q

# Draw the core into build/layout/core.gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# Compile the conveyor models into build/model, one-quadrant and four-quadrant
model: build/model/multiplier.osdi build/model/multiplier4q.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# Run the tests, draw the core, then run every configuration whole and print what stays open.
# The multiplier's configuration, which holds the trim's searches, runs beside the others, whose
# runs would otherwise wait for it; its output is printed when it ends.
LONGEST := signoff/multiplier.toml

check: test layout model
	@status=0; \
	mkdir -p build/check; \
	signoff run $(LONGEST) > build/check/multiplier.log 2>&1 & longest=$$!; \
	for config in $(filter-out $(LONGEST),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	wait $$longest || status=1; \
	echo "== signoff run $(LONGEST)"; \
	cat build/check/multiplier.log; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Print Vds - Vdsat of the tails and cascodes at the clamp, every corner
op:
	$(PYTHON) scripts/op_point.py

# Print the OTA1 tail current against the tail mirror over the IB span, every corner
tail-ratio:
	$(PYTHON) scripts/tail_ratio.py

# Print the second harmonic that each conveyor stage adds along the THD sine, every corner
thd-stages:
	$(PYTHON) scripts/thd_stages.py

# Split the offset's sigma by device group, from one sample folder of a schematic offset or offset4q run
offset-budget:
	$(PYTHON) scripts/offset_budget.py $(RUN)

# Measure the latch-up distance and the wide-line spacing of the drawn core
layout-rules: layout
	$(PYTHON) scripts/layout_rules.py build/layout/core.gds

# Run the row and block benches at the crossing corners, outside CI
CROSSINGS := ff_3v0_hot_bcs,ff_3v0_hot_wcs,ss_3v0_hot_bcs,ss_3v0_cold_bcs,ff_3v6_cold_wcs,sf_3v0_hot,fs_3v0_hot,tt_3v0_hot,tt_3v6_cold
crossings: layout
	signoff sim crossings/crossings.toml linearity ratio offset bandwidth stability channel supply transfer range startup gain_drift ripple \
		bias_block core_block input_network_block output_mirror_block transconductor_block tail_mirror_block \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# Characterise the gm law of the OTA1 and OTA3 pairs
gm-law:
	$(PYTHON) doc/notes/gm_law.py

# Draw the datasheet's curves into doc/plots from the last run, or from RUN= and RUN4Q= folders
plots:
	$(PYTHON) scripts/plots.py $(if $(RUN),--run $(RUN)) $(if $(RUN4Q),--run4q $(RUN4Q))

# Estimate the schematic blocks' cell areas from the drawn core of the last run
area:
	$(PYTHON) scripts/area_estimate.py

clean:
	rm -rf build
