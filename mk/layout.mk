# Line array layout: the GDS from its KLayout script, and the picture for the docs

KLAYOUT ?= klayout
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png
layout: build/layout/pundel_lines.gds build/extracted/pundel_lines_corrected.spice
layout-png: doc/pundel_lines_layout.png

# KLAYOUT_PATH brings in the kit's technology and its SG13_dev PCell library.
build/layout/pundel_lines.gds: layout/pundel_lines.py scripts/gen_lines.py
	test -d "$(KLAYOUT_TECH)" || { echo "no KLayout technology at $(KLAYOUT_TECH): set PDK_ROOT" >&2; exit 1; }
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/pundel_lines.py -rd out=$@

# The picture is committed, so this runs by hand after a change to the layout.
doc/pundel_lines_layout.png: layout/pundel_lines.py scripts/gen_lines.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/pundel_lines.py -rd out=build/layout/pundel_lines.gds -rd png=$@

# Magic's own extraction, with the corrected copy left out of the configuration,
# then the varactors given their drawn junctions (see the script)
build/extracted/pundel_lines_corrected.spice: build/layout/pundel_lines.gds ip/pundel_lines.spice scripts/correct_extraction.py
	$(SIGNOFF) extract -D corrected= signoff/pundel_lines.toml pundel_lines
	$(PYTHON) scripts/correct_extraction.py build/extracted/pundel_lines.spice $@
