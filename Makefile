# NAMRA: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest generated signoff march trim model model-table sizing netlists plots gds extraction crossings bist flow

GDS := build/gds/namra_array.gds
REF8T_GDS := build/gds/namra_ref8t.gds
REDUCED := build/reduced/namra_array.spice
# sign-off jobs follow the machine, at most six
JOBS := $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

test: pytest generated signoff

pytest:
	$(PYTHON) -m pytest -q tests

# generated netlists and decks must match their generators
generated:
	@tmp=$$(mktemp -d) && \
	$(PYTHON) spice/namra_array.py $$tmp/namra_array.sp && \
	$(PYTHON) namra/decks.py $$tmp && \
	diff -q $$tmp/namra_array.sp spice/namra_array.sp && \
	diff -q $$tmp/read_access.sp benches/read_access.sp && \
	diff -q $$tmp/energy.sp benches/energy.sp && \
	rm -rf $$tmp && echo "generated files match their generators"

signoff: gds extraction
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $(JOBS) $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

gds: $(GDS) $(REF8T_GDS)

$(GDS): layout/namra_array.py spice/namra_bitcell.sp
	$(PYTHON) layout/namra_array.py $@

# the reduced extraction that namra.toml signs off on
extraction: $(REDUCED)

# Magic's extraction comes from the array's own configuration, because namra.toml's extract
# returns the reduced netlist once its namra_array names it
$(REDUCED): $(GDS) namra/extraction.py
	signoff extract signoff/namra_array.toml namra_array
	$(PYTHON) namra/extraction.py build/extracted/namra_array.spice $@

# 8T two-port cell drawn under the same rules, the area reference
$(REF8T_GDS): layout/namra_ref8t.py layout/namra_array.py spice/namra_bitcell.sp
	$(PYTHON) layout/namra_ref8t.py $@

# the march runs about 20 minutes, its trim and then one deck that reports its start and end in progress.log
march: extraction
	@rm -rf build/march
	@signoff sim signoff/namra.toml march --corner tt --out build/march & sim=$$!; \
	tail -n +1 -F --pid=$$sim build/march/spec/march/tt/progress.log 2>/dev/null; wait $$sim

bist:
	signoff sim signoff/namra.toml bist --out build/bist

flow:
	signoff sim signoff/namra.toml bist_flow --out build/bist_flow

trim: extraction
	signoff sim signoff/namra.toml trim --corner tt --out build/trim_tt

model: extraction
	signoff sim signoff/namra.toml model --corner tt --out build/model_tt

# the model's default read table, written by namra/read_fit.py in the model bench at tt
model-table: model
	cp build/model_tt/spec/model/tt/read_fit/read_table.txt model/namra_read_tt.txt

netlists:
	$(PYTHON) spice/namra_array.py
	$(PYTHON) namra/decks.py

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

plots: gds
	$(PYTHON) doc/plot_cycle.py
	$(PYTHON) doc/plot_array.py $(GDS) doc/array.png

# each block's shortest bench at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) namra/crossings.py
