# SPDX-License-Identifier: Apache-2.0
CONFIG := signoff/vga.toml
CORNER ?= tt

PYTHON_EXE ?= python3

.PHONY: tt test unit gds layout layout-picture current-density signoff sim sequencer crossings logic flow model-params datasheet clean

# main job: the whole chain's pulse and small-signal results at one corner
tt:
	signoff sim $(CONFIG) pulse --corner $(CORNER)
	signoff sim $(CONFIG) ac --corner $(CORNER)

# the project's tests, then sign-off of every configuration
test: unit layout signoff

unit:
	python3 -m unittest discover -s tests -v

# the drawn blocks (GDS and netlists, never committed): Magic's extraction through
# signoff, with each transistor's fingers merged for the chain's simulations
gds:
	$(PYTHON_EXE) layout/gain_cell.py build/gds/gain_cell.gds
	$(PYTHON_EXE) layout/input_stage.py build/gds/input_stage.gds

layout: gds
	signoff extract signoff/gain_cell.toml gain_cell
	signoff extract signoff/input_stage.toml input_stage
	mkdir -p build/merged
	python3 layout/merge_fingers.py build/extracted/gain_cell.spice build/merged/gain_cell.spice circuit/gain_cell.spice
	# the extraction names the ladder's nodes in lower case, so the finger check reads a
	# lower-case copy of the schematic
	tr 'A-Z' 'a-z' < circuit/input_stage.spice > build/merged/input_stage.schematic.spice
	python3 layout/merge_fingers.py build/extracted/input_stage.spice build/merged/input_stage.spice build/merged/input_stage.schematic.spice

# each drawn block's straps and via arrays against the kit's current limits at 125 C
current-density: gds
	@for table in layout/currents/*.toml; do \
	  block=$$(basename $$table .toml); \
	  echo "== current density of $$block"; \
	  $(PYTHON_EXE) layout/current_density.py build/gds/$$block.gds $$table || exit 1; \
	done

layout-picture: gds
	$(PYTHON_EXE) layout/picture.py build/gds/gain_cell.gds doc/gain_cell_layout.png

signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=noise CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the sequencer in d_cosim on the whole chain at one corner: make sequencer CORNER=ss_hot_rlow
sequencer:
	signoff sim $(CONFIG) sequencer --corner $(CORNER) --out build/sequencer/$(CORNER) -j 2

# each block's own bench at the crossings of the ranges, outside CI; results in doc/crossings.rst
CROSSING_BENCHES := pulse ac offset startup
crossings:
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold,ss_hot_rlow,ff_cold_rhigh --out build/crossings/corners
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 --out build/crossings/ff_hot_low_supply

# the sequencer's Icarus benches, and its stock OpenROAD flow with the slacks at slow and fast
logic:
	SIGNOFF_DIR=build/logic sh bench/logic/run_logic.sh

flow:
	SIGNOFF_DIR=build/flow sh flow/run_flow.sh

# the model's parameter file at tt, from the model bench's block runs; the file is
# written before the comparison with the chain, so a missed row still leaves it
model-params:
	-signoff sim $(CONFIG) model --corner tt --out build/model_params -j 2
	cp build/model_params/spec/model/tt/vga_model.params model/vga_model_tt.params

# the datasheet's tables and plots, and the model's results tables, from the last signoff run
# of signoff/vga.toml (needs matplotlib): make datasheet RUN="the CI run of commit 1234567"
RUN ?= the last signoff run of signoff/vga.toml
datasheet:
	python3 doc/datasheet.py --runs build/signoff/vga/spec --out doc
	python3 doc/model_results.py --runs build/signoff/vga/spec --params model/vga_model_tt.params --run-name "$(RUN)" --out doc/model_results.inc

clean:
	rm -rf build
