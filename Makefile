# ----------------------------------------------------------------------------
# Makefile  environment, library build and CI check
# ----------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
JOBS   ?= $(shell nproc)

VENV       = build/venv
UDWAVELINE = $(VENV)/bin/udwaveline

# ----------------------------------------------------------------------------
# Cells and corners
# ----------------------------------------------------------------------------
SAMPLE_CORNER   = tt_027C_1v80
EXTRACT_CELLS   = buf_8 clkbuf_4 a21oi_2 mux2i_1 nor3_1 ebufn_2 inv_1 nand2_1
LIBRARY_CELLS   = buf_8 nor3_1
LIBRARY_CORNERS = tt_027C_1v80
STUDY_CELLS     = buf_8 nor3_1

comma := ,
empty :=
space := $(empty) $(empty)
list   = $(subst $(space),$(comma),$(strip $(1)))
step   = @echo "[$$(date +%H:%M:%S)] $(1)"

.PHONY: venv sample library study check
.NOTPARALLEL:

# ----------------------------------------------------------------------------
# Sign-off run
# ----------------------------------------------------------------------------
# An OPEN verdict exits 0 and is accepted here, because signoff/pending holds
# rows for parts not built yet. It is printed plainly and is not a sign-off.
define signoff_run
	$(call step,signoff run $(1))
	@mkdir -p build
	@log=build/signoff-$(basename $(notdir $(1))).log; status=0; \
	signoff run $(1) 2>&1 | tee $$log || status=$$?; \
	verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1 || true); \
	echo "[$$(date +%H:%M:%S)] signoff $(1) exited $$status, last line: $$verdict"; \
	case "$$verdict" in \
	  "SIGNOFF PASS"|"SIGNOFF PASS "*) ;; \
	  "SIGNOFF OPEN"|"SIGNOFF OPEN "*) echo "signoff $(1) is OPEN, not signed off: every failure stands on signoff/pending" ;; \
	  *) echo "signoff $(1) did not pass" >&2; exit 1 ;; \
	esac; \
	if [ $$status -ne 0 ]; then echo "signoff $(1) exited $$status" >&2; exit 1; fi
endef

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(call step,virtual environment in $(VENV))
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-input --progress-bar off -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# CI sample
# ----------------------------------------------------------------------------
sample: venv
	$(call step,sample 1/3: extract the sample cells with $(JOBS) jobs)
	rm -rf build/extract build/lib/$(SAMPLE_CORNER) build/lib/sample build/left_out build/left_out.json
	$(UDWAVELINE) extract --cells sample --parasitics rc --jobs $(JOBS)
	$(call step,sample 2/3: characterize at $(SAMPLE_CORNER) with $(JOBS) jobs)
	$(UDWAVELINE) characterize --cells sample --corner $(SAMPLE_CORNER) --jobs $(JOBS)
	$(call step,sample 3/3: write Liberty at $(SAMPLE_CORNER))
	$(UDWAVELINE) liberty --cells sample --corner $(SAMPLE_CORNER)

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------
library: venv
	$(call step,library: extract $(EXTRACT_CELLS) with $(JOBS) jobs)
	rm -rf build/extract build/left_out build/left_out.json $(foreach corner,$(LIBRARY_CORNERS),build/lib/$(corner))
	$(UDWAVELINE) extract --cells $(call list,$(EXTRACT_CELLS)) --parasitics rc --jobs $(JOBS)
	@for corner in $(LIBRARY_CORNERS); do \
	  echo "[$$(date +%H:%M:%S)] library: characterize $(LIBRARY_CELLS) at $$corner with $(JOBS) jobs"; \
	  $(UDWAVELINE) characterize --cells $(call list,$(LIBRARY_CELLS)) --corner $$corner --jobs $(JOBS); \
	  echo "[$$(date +%H:%M:%S)] library: write Liberty at $$corner"; \
	  $(UDWAVELINE) liberty --cells $(call list,$(LIBRARY_CELLS)) --corner $$corner; \
	done
	$(call signoff_run,signoff/library.toml)
	$(MAKE) --no-print-directory study

# ----------------------------------------------------------------------------
# C-only extraction study
# ----------------------------------------------------------------------------
# Its verdict is printed and never gates, because the study only compares the
# kit median of C-only and RC extraction. A configuration error still stops.
study: venv
	$(call step,study: C-only extraction of $(STUDY_CELLS) at $(SAMPLE_CORNER))
	rm -rf build/extract_c build/lib_c/$(SAMPLE_CORNER)
	$(UDWAVELINE) extract --cells $(call list,$(STUDY_CELLS)) --parasitics c --jobs $(JOBS)
	$(UDWAVELINE) characterize --cells $(call list,$(STUDY_CELLS)) --corner $(SAMPLE_CORNER) --parasitics c --jobs $(JOBS)
	$(UDWAVELINE) liberty --cells $(call list,$(STUDY_CELLS)) --corner $(SAMPLE_CORNER) --parasitics c
	@status=0; signoff run signoff/study_c.toml 2>&1 | tee build/signoff-study_c.log || status=$$?; \
	if [ $$status -ge 2 ]; then echo "signoff study_c could not run" >&2; exit 1; fi; \
	echo "study_c (not a gate): $$(grep -v '^[[:space:]]*$$' build/signoff-study_c.log | tail -n 1)"

# ----------------------------------------------------------------------------
# CI check
# ----------------------------------------------------------------------------
check: venv
	$(call step,check 1/4: unit tests)
	$(VENV)/bin/python -m pytest -q tests
	$(call step,check 2/4: sample build)
	$(MAKE) --no-print-directory sample
	$(call step,check 3/4: sign-off of the sample)
	$(call signoff_run,signoff/sample.toml)
	$(call step,check 4/4: pending list)
	$(UDWAVELINE) pending
