# kon-gmbias: build, sign off and test every configuration

PYTHON ?= python3
KON_GMBIAS = PYTHONPATH=$(CURDIR) $(PYTHON) -m kongmbias
CONFIGS = general
TOPS_general = gmbias_general

RUNS ?= 1000

.PHONY: all test update-views pytest gmid mismatch record mc $(CONFIGS) $(addprefix build-,$(CONFIGS)) \
	$(addprefix views-,$(CONFIGS)) $(addprefix signoff-,$(CONFIGS)) $(addprefix report-,$(CONFIGS)) \
	$(addprefix finger-form-,$(CONFIGS)) $(addprefix saturation-,$(CONFIGS)) $(addprefix record-,$(CONFIGS)) \
	$(addprefix mc-,$(CONFIGS)) crossings $(addprefix crossings-,$(CONFIGS)) resistor-study

# the main job on the general configuration
general: report-general signoff-general

all: $(addprefix report-,$(CONFIGS)) $(addprefix signoff-,$(CONFIGS))

# gm/ID tables of every device and corner, rebuilt only when the kit's model files change
gmid:
	$(KON_GMBIAS) gmid -o build/gmid

# the kit's mismatch coefficients of every form of the tables, with a Monte Carlo check of a few forms; rebuilt only
# when the models of the kit's mismatch section change
mismatch:
	$(KON_GMBIAS) mismatch -o build/gmid --jobs 2

# every view of a configuration, from its spec file and the tables; static patterns, since make skips implicit
# rules for phony targets
$(addprefix build-,$(CONFIGS)): build-%: gmid mismatch
	$(KON_GMBIAS) size designs/$*.toml --tables build/gmid -o build/$*/views/design.json
	$(MAKE) views-$*

# the views that follow from design.json; the benches come last, since they need the record, which is made from
# the schematic and the layout
$(addprefix views-,$(CONFIGS)): views-%:
	$(KON_GMBIAS) schematic build/$*/views/design.json -o build/$*/views/xschem --spice build/$*/views/spice \
		--svg build/$*/views/svg
	$(KON_GMBIAS) layout build/$*/views/design.json -o build/$*/gds
	$(KON_GMBIAS) benches build/$*/views/design.json --record designs/$*.record.toml -o build/$*/views/benches

$(addprefix signoff-,$(CONFIGS)): signoff-%: build-%
	signoff run signoff/$(TOPS_$*).toml

# square law, tables and ngspice side by side at every corner and temperature; every corner with a miss over 10 %
# must stand in signoff/pending
$(addprefix report-,$(CONFIGS)): report-%: build-% gmid
	$(KON_GMBIAS) report build/$*/views/design.json build/$*/views/spice --tables build/gmid -o build/$*/report

# the dc bench on the schematic against the extracted netlist that the sign-off run leaves, at sf and fs, -40 C
$(addprefix finger-form-,$(CONFIGS)): finger-form-%:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m kongmbias.checks.finger_form --deck build/$*/views/benches/dc.sp \
		--schematic build/$*/views/spice/$(TOPS_$*).spice \
		--extracted build/signoff/$(TOPS_$*)/netlists/$(TOPS_$*).spice --folder build/$*/finger_form

# every device that must be saturated, on the schematic at every corner, -40 to 125 C and 1.62 to 1.98 V; it reads
# the built views, since sizing again would take minutes
$(addprefix saturation-,$(CONFIGS)): saturation-%:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m kongmbias.saturation build/$*/views/design.json build/$*/views/spice \
		-o build/$*/saturation

# g_mn1*R and the tap currents of the built block, extracted, at tt and 27 C, into the committed record. Only this
# target writes the record, after a deliberate change of the design; it reads the views of make build-NAME.
record: $(addprefix record-,$(CONFIGS))

$(addprefix record-,$(CONFIGS)): record-%:
	signoff extract signoff/$(TOPS_$*).toml
	PYTHONPATH=$(CURDIR) $(PYTHON) -m kongmbias.record build/$*/views/design.json --spec designs/$*.toml \
		--extracted build/extracted/$(TOPS_$*).spice --folder build/$*/record -o designs/$*.record.toml

# the mc bench with RUNS samples on the extracted block, outside CI, and its report under doc/mc. signoff sim exits
# 1 when a row is missed, which the report then shows; any other failure stops here.
mc: $(addprefix mc-,$(CONFIGS))

$(addprefix mc-,$(CONFIGS)): mc-%:
	signoff sim signoff/$(TOPS_$*).toml mc --samples $(RUNS) --out build/$*/mc || test $$? -eq 1
	PYTHONPATH=$(CURDIR) $(PYTHON) -m kongmbias.mc build/$*/mc --design build/$*/views/design.json \
		--spec designs/$*.toml --limits signoff/$(TOPS_$*).limits.toml --runs $(RUNS) -o doc/mc/$*

# The dc bench at the resistor's corners and the fast corner at low supply, and the dc, gmr, line and startup
# benches at the signed-off corners with the study model of the resistor, on the extracted block, outside CI. It
# reads the built views and rewrites the crossings rows of signoff/pending.
crossings: $(addprefix crossings-,$(CONFIGS))

JOBS ?= 2

$(addprefix crossings-,$(CONFIGS)): crossings-%:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m kongmbias.crossings build/$*/views/design.json --spec designs/$*.toml \
		--record designs/$*.record.toml --signoff signoff/$(TOPS_$*).toml --folder build/$*/crossings \
		--doc doc/crossings.md --values tests/cases/crossings/$*.csv --pending signoff/pending --jobs $(JOBS)

# Attempt 1 of the resistor's compensation, a triode below the string, run like the crossings with 40 mismatch
# samples beside the built block, both on their schematics, outside CI; doc/resistor_study.md compares them.
STUDY_CROSSINGS = PYTHONPATH=$(CURDIR) $(PYTHON) -m kongmbias.crossings build/general/views/design.json \
	--spec designs/general.toml --record designs/general.record.toml --signoff signoff/gmbias_general.toml \
	--samples 40 --jobs $(JOBS)

resistor-study:
	$(PYTHON) study/series_triode.py build/general/views/spice -o build/general/study/series_triode/spice
	$(STUDY_CROSSINGS) --schematic build/general/views/spice --folder build/general/study/schematic \
		--doc doc/study/schematic.md --title "The general block on its schematic, at the crossings"
	$(STUDY_CROSSINGS) --schematic build/general/study/series_triode/spice --string-bottom vr_bottom \
		--folder build/general/study/series_triode/runs --doc doc/study/series_triode.md \
		--title "Attempt 1, a triode below the string, on its schematic, at the crossings"

# the tests of the engine read the gm/ID tables and the mismatch coefficients
pytest: gmid mismatch
	$(PYTHON) -m pytest -q tests

test: pytest
	$(MAKE) all
	$(MAKE) $(addprefix finger-form-,$(CONFIGS)) $(addprefix saturation-,$(CONFIGS))
	@echo "signoff/pending:"
	@cat signoff/pending

# after a deliberate change, the committed views follow the built ones
update-views: $(addprefix build-,$(CONFIGS))
	for config in $(CONFIGS); do \
		mkdir -p views/$$config/xschem views/$$config/spice views/$$config/benches doc/schematics/$$config; \
		cp build/$$config/views/design.json views/$$config/design.json; \
		cp build/$$config/views/xschem/*.sch build/$$config/views/xschem/*.sym build/$$config/views/xschem/xschemrc \
			views/$$config/xschem/; \
		cp build/$$config/views/spice/*.spice views/$$config/spice/; \
		cp build/$$config/views/benches/*.sp views/$$config/benches/; \
		cp build/$$config/views/svg/*.svg doc/schematics/$$config/; \
	done
