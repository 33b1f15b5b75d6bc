SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/streak_row.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON ?= python3
PEX ?= 0

include rtl/rtl.mk

.PHONY: typ test unit signoff corners mc crossed deps clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

typ: deps sequencer-cosim
ifeq ($(PEX),1)
	@echo "make typ PEX=1: the pixel row is not drawn yet, so there is no extracted row to simulate" >&2
	@exit 1
else
	@mkdir -p build
	signoff sim $(CONFIG) row --corner tt --samples 0 | tee build/typ.log
endif

test: deps sequencer-cosim unit sequencer-bench signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer-cosim
	@mkdir -p build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; status=$$?; \
	  tail -n 60 build/signoff-$$(basename $$config .toml).log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

corners: sequencer-cosim
	@mkdir -p build/corners
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) row --corner $$corner --samples 0 > build/corners/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CORNERS); do echo "== $$corner"; grep -E '^row|=' build/corners/$$corner.log; done | tee build/corners/summary.txt

mc: sequencer-cosim
	@mkdir -p build/mc
	signoff sim $(CONFIG) row --corner tt --samples 12 > build/mc/tt.log 2>&1; status=$$?; \
	  cat build/mc/tt.log; exit $$status

# each block's shortest bench at the crossed corners, outside CI
CROSSED := ss_cold_hv ff_hot_lv sf fs ss_cold_low_rc ff_hot_high_rc
CROSSED_BENCHES := pump dll taps trigger transfer noise
JOBS ?= 6

crossed: sequencer-cosim
	@mkdir -p build/crossed
	@for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do echo "$$corner $$bench"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim corners/crossed.toml $$1 --corner $$0 --out build/crossed/$$0-$$1 > build/crossed/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
	  echo "== $$corner $$bench"; grep -E '^row |: ' build/crossed/$$corner-$$bench.log; done; done | tee build/crossed/summary.txt

clean:
	rm -rf build
