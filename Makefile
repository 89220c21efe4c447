PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KIT := asap7
CORNERS := tt ff ss
# the effort report's checks are made at the typical corner; the effort report and the paths at every corner
REFERENCE := tt
# the second kit, in a build folder of its own on the netlists that signoff extracts; FF and SS are left out whole
# (signoff/pending), so signoff, the pin check and the histograms take its TT library only
KIT2 := sky130hd
CORNERS2 := tt ff ss
WRITTEN2 := tt
BUILD2 := build/$(KIT2)
# the CI sample of each kit, in build folders laid out as the release build's
SAMPLE := build/sample
SAMPLE2 := $(SAMPLE)/$(KIT2)
# the path cases of each corner whose cells are written; the release check runs every case at TT and FF, and at SS
# those without MAJIxp5_R, which SS leaves out (signoff/pending)
FO4_PATHS := fo4_chain_R fo4_chain_L fo4_chain_SL
# the cases at light fanout, which exgp path holds at the light-fanout bound of configs/kits/asap7.toml; the sample
# holds no AOI22xp5
SAMPLE_LIGHT_PATHS := $(foreach flavour,R L SL,fanout_one_chain_$(flavour)_10ps fanout_one_chain_$(flavour)_80ps \
	fanout_one_pair_$(flavour)) small_load_80ps small_load_320ps nand3_fanout_one_320ps nor2_four_inputs_20ps
LIGHT_PATHS := $(SAMPLE_LIGHT_PATHS) aoi22_one_input_20ps
PATHS := branching carry_20ps carry_80ps every_kind fanout_branching fanout_branching_ss two_flavours $(FO4_PATHS) \
	$(LIGHT_PATHS)
PATHS_SS := branching two_flavours fanout_branching_ss $(FO4_PATHS) $(LIGHT_PATHS)
SAMPLE_PATHS_TT := carry_20ps carry_80ps fanout_branching $(FO4_PATHS) $(SAMPLE_LIGHT_PATHS)
SAMPLE_PATHS_FF := fanout_branching $(FO4_PATHS) $(SAMPLE_LIGHT_PATHS)
SAMPLE_PATHS_SS := fanout_branching_ss $(FO4_PATHS) $(SAMPLE_LIGHT_PATHS)
SAMPLE_PATHS2 := sky130hd_chain sky130hd_fo4_chain_20ps sky130hd_fo4_chain_80ps sky130hd_fanout_one_chain_20ps \
	sky130hd_fanout_one_chain_80ps sky130hd_fanout_one_pair_20ps sky130hd_fanout_one_pair_80ps \
	sky130hd_fanout_one_pair_320ps sky130hd_small_load_80ps sky130hd_small_load_320ps
export PATH := $(abspath $(VENV))/bin:$(PATH)
# runs a step and prints its wall time, which doc/cost.rst takes from a run under taskset -c 0,1
STEP := bash -c 'start=$$(date +%s); "$$@"; code=$$?; echo "step $$(( $$(date +%s) - start )) s: $$*"; exit $$code' step

.PHONY: lib test release-check sampling-report

$(VENV)/ready: pyproject.toml Makefile
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# the second kit's extraction and runs, into a build folder given with the options of its runs; they go beside the
# first kit's corners after its reference corner, because its largest cells are each one ngspice process that leaves
# cores free, and their output goes to a log of its own, printed when they end
second_kit = mkdir -p $(1) && ( $(STEP) signoff extract signoff/$(2).toml && \
	for corner in $(CORNERS2); do \
	  $(STEP) $(PY) -m exgp run --kit $(KIT2) --corner $$corner --build $(1) $(3) --allow-missing || exit 1; done ) \
	  > $(1)/make.log 2>&1

# every cell of the configuration at every corner: the release build; a leave-out that signoff/pending lists with its
# measured error is known and does not fail the build. Its start and the digest of what it depends on go to the
# build folder for the release report
lib: $(VENV)/ready
	mkdir -p build && date +%s > build/release.started && $(PY) -m exgp digest --write build/release.digest
	$(STEP) $(PY) -m exgp run --kit $(KIT) --corner $(REFERENCE) --allow-missing
	$(PY) -m exgp misses --kit $(KIT) --corner $(REFERENCE)
	$(call second_kit,$(BUILD2),$(KIT2),) & second=$$!; \
	for corner in $(filter-out $(REFERENCE),$(CORNERS)); do \
	  $(STEP) $(PY) -m exgp run --kit $(KIT) --corner $$corner --allow-missing || { kill $$second; exit 1; }; \
	  $(PY) -m exgp misses --kit $(KIT) --corner $$corner || { kill $$second; exit 1; }; done; \
	wait $$second; code=$$?; cat $(BUILD2)/make.log; exit $$code
	for corner in $(CORNERS2); do $(PY) -m exgp misses --kit $(KIT2) --corner $$corner --build $(BUILD2) || exit 1; done
	for corner in $(CORNERS); do $(STEP) $(PY) -m exgp effort --kit $(KIT) --corner $$corner || exit 1; done
	$(STEP) $(PY) -m exgp effort --kit $(KIT2) --corner $(REFERENCE) --build $(BUILD2)

# signoff and the own checks on the release build, then reports/release.md; the tree must be the one that make lib
# ran on, and the report is written whatever the checks found, before any failure is passed on
release-check: $(VENV)/ready
	$(PY) -m exgp digest --check build/release.digest
	status=0; \
	$(STEP) $(PY) -m exgp check-effort --kit $(KIT) --corner $(REFERENCE) || status=1; \
	$(STEP) $(PY) -m exgp check-effort --kit $(KIT2) --corner $(REFERENCE) --build $(BUILD2) || status=1; \
	for corner in $(CORNERS); do $(STEP) $(PY) -m exgp check-pincap --kit $(KIT) --corner $$corner || status=1; done; \
	for corner in $(WRITTEN2); do \
	  $(STEP) $(PY) -m exgp check-pincap --kit $(KIT2) --corner $$corner --build $(BUILD2) || status=1; done; \
	$(STEP) $(PY) -m exgp path --kit $(KIT) --corner $(REFERENCE) $(PATHS) || status=1; \
	$(STEP) $(PY) -m exgp path --kit $(KIT) --corner ff $(PATHS) || status=1; \
	$(STEP) $(PY) -m exgp path --kit $(KIT) --corner ss $(PATHS_SS) || status=1; \
	$(STEP) $(PY) -m exgp path --kit $(KIT2) --corner $(REFERENCE) --build $(BUILD2) || status=1; \
	$(STEP) signoff run signoff/$(KIT).toml || status=1; \
	$(STEP) signoff run signoff/$(KIT2).toml || status=1; \
	for corner in $(CORNERS); do $(PY) -m exgp histograms --kit $(KIT) --corner $$corner \
	  --reference build/signoff/$(KIT)/models/reference.$$corner.csv || status=1; done; \
	for corner in $(WRITTEN2); do $(PY) -m exgp histograms --kit $(KIT2) --corner $$corner --build $(BUILD2) \
	  --reference build/signoff/$(KIT2)/models/reference.$$corner.csv || status=1; done; \
	$(PY) -m exgp corners --kit $(KIT) --corners $(CORNERS) || status=1; \
	$(PY) -m exgp corners --kit $(KIT2) --corners $(CORNERS2) --build $(BUILD2) \
	  --report build/signoff/$(KIT2)/report.json || status=1; \
	$(PY) -m exgp release-report --builds $(KIT)=build $(KIT2)=$(BUILD2) --digest build/release.digest \
	  --started build/release.started || status=1; \
	exit $$status

# the CI sample of each kit at every corner that is built, its own checks, pytest and both CI signoff configurations
test: $(VENV)/ready
	$(STEP) $(PY) -m exgp run --kit $(KIT) --corner $(REFERENCE) --sample --build $(SAMPLE) --allow-missing
	$(call second_kit,$(SAMPLE2),$(KIT2)-ci,--sample) & second=$$!; \
	for corner in $(filter-out $(REFERENCE),$(CORNERS)); do \
	  $(STEP) $(PY) -m exgp run --kit $(KIT) --corner $$corner --sample --build $(SAMPLE) --allow-missing \
	    || { kill $$second; exit 1; }; done; \
	wait $$second; code=$$?; cat $(SAMPLE2)/make.log; exit $$code
	for corner in $(CORNERS); do \
	  $(STEP) $(PY) -m exgp effort --kit $(KIT) --corner $$corner --sample --build $(SAMPLE) || exit 1; done
	$(STEP) $(PY) -m exgp check-effort --kit $(KIT) --corner $(REFERENCE) --sample --build $(SAMPLE)
	$(STEP) $(PY) -m exgp effort --kit $(KIT2) --corner $(REFERENCE) --sample --build $(SAMPLE2)
	$(STEP) $(PY) -m exgp check-effort --kit $(KIT2) --corner $(REFERENCE) --sample --build $(SAMPLE2)
	for corner in $(CORNERS); do \
	  $(STEP) $(PY) -m exgp check-pincap --kit $(KIT) --corner $$corner --sample --build $(SAMPLE) || exit 1; done
	for corner in $(WRITTEN2); do \
	  $(STEP) $(PY) -m exgp check-pincap --kit $(KIT2) --corner $$corner --sample --build $(SAMPLE2) || exit 1; done
	# the path gate: a corner that misses, or whose run fails, is noted and fails the target after the other checks
	rm -f $(SAMPLE)/paths.failed
	$(STEP) $(PY) -m exgp path --kit $(KIT) --corner tt --build $(SAMPLE) $(SAMPLE_PATHS_TT) \
	  || echo "$(KIT) tt" >> $(SAMPLE)/paths.failed
	$(STEP) $(PY) -m exgp path --kit $(KIT) --corner ff --build $(SAMPLE) $(SAMPLE_PATHS_FF) \
	  || echo "$(KIT) ff" >> $(SAMPLE)/paths.failed
	$(STEP) $(PY) -m exgp path --kit $(KIT) --corner ss --build $(SAMPLE) $(SAMPLE_PATHS_SS) \
	  || echo "$(KIT) ss" >> $(SAMPLE)/paths.failed
	$(STEP) $(PY) -m exgp path --kit $(KIT2) --corner $(REFERENCE) --build $(SAMPLE2) $(SAMPLE_PATHS2) \
	  || echo "$(KIT2) $(REFERENCE)" >> $(SAMPLE)/paths.failed
	@echo "signoff/pending:"; cat signoff/pending
	# the tests beside signoff, which plants its faults in a copy of the project and its build; both must pass
	$(STEP) env EXGP_BUILD=$(SAMPLE) $(PY) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(STEP) signoff run signoff/$(KIT)-ci.toml; signed=$$?; \
	wait $$tests; tested=$$?; cat build/pytest.log; test $$signed -eq 0 && test $$tested -eq 0
	$(STEP) signoff run signoff/$(KIT2)-ci.toml
	for corner in $(CORNERS); do $(PY) -m exgp histograms --kit $(KIT) --corner $$corner --build $(SAMPLE) \
	  --reference build/signoff/$(KIT)-ci/models/reference.$$corner.csv || exit 1; done
	for corner in $(WRITTEN2); do $(PY) -m exgp histograms --kit $(KIT2) --corner $$corner --build $(SAMPLE2) \
	  --reference build/signoff/$(KIT2)-ci/models/reference.$$corner.csv || exit 1; done
	$(PY) -m exgp corners --kit $(KIT) --corners $(CORNERS) --build $(SAMPLE) --report build/signoff/$(KIT)-ci/report.json
	$(PY) -m exgp corners --kit $(KIT2) --corners $(CORNERS2) --build $(SAMPLE2) \
	  --report build/signoff/$(KIT2)-ci/report.json
	@if [ -e $(SAMPLE)/paths.failed ]; then echo "path gate failed at:"; cat $(SAMPLE)/paths.failed; exit 1; fi

# reports/sampling.md: the reports that `exgp study --sampling` wrote at each corner studied, in one file; each study
# writes its report into the reports folder of the build folder that it ran in
SAMPLING_REPORTS ?= build/reports/sampling.$(KIT).tt.md build/reports/sampling.$(KIT).ff.md \
	build/reports/sampling.$(KIT).ss.md $(BUILD2)/reports/sampling.$(KIT2).tt.md
sampling-report:
	{ echo "<!-- generated by make sampling-report from the reports of exgp study --sampling -->"; echo; \
	  for file in $(SAMPLING_REPORTS); do cat $$file || exit 1; echo; done; } > reports/sampling.md
