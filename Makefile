SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/streak_row.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT ?= klayout
PEX ?= 0
LAYOUT := build/layout/pixel_row.gds

include rtl/rtl.mk
include model/model.mk
include flow/flow.mk
include measure/model.mk

.PHONY: typ test unit signoff corners mc crossed aperture dll-mc deps layout layout-picture datasheet clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# rebuilt every time, because a fault run patches the script in a copy whose times are not ordered
layout:
	$(PYTHON_EXE) layout/pixel_row.py $(LAYOUT)

# picture for the documentation, committed
layout-picture: layout
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=$(LAYOUT) -rd png=doc/pixel_row.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd width=1600 -rd height=260

# the configuration lists pixel_row with its layout, so signoff simulates the extracted row
# unless --schematic is given
ifeq ($(PEX),1)
TYP_OUT := build/typ-extracted
TYP_VIEW :=
typ: layout
else
TYP_OUT := build/typ
TYP_VIEW := --schematic
endif

# the table is printed even when a row fails, and the target then fails with signoff's status
typ: deps sequencer-cosim
	@mkdir -p build
	@rm -rf $(TYP_OUT)
	@echo "row bench at tt, about 25 minutes; run folder $(TYP_OUT)/spec/row/tt"
	@signoff sim $(CONFIG) row --corner tt --samples 0 $(TYP_VIEW) --out $(TYP_OUT) | tee build/typ.log; status=$$?; \
	  echo; $(PYTHON) -m measure.row_table $(TYP_OUT)/spec/row/tt/post.log | tee -a build/typ.log && exit $$status

test: deps sequencer-cosim unit sequencer-bench layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer-cosim layout
	@mkdir -p build/signoff
	@rm -f build/signoff/run.txt
	@echo "signoff run of $$(git rev-parse --short HEAD 2>/dev/null || echo 'an unknown commit')$$(git diff --quiet HEAD 2>/dev/null || echo ' with local changes'), $$(date -u '+%Y-%m-%d %H:%M UTC')" > build/run.txt
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; started=$$(date +%s); \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; status=$$?; \
	  tail -n 60 build/signoff-$$(basename $$config .toml).log; \
	  echo "signoff run $$config took $$(( $$(date +%s) - started )) s of wall time"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@cp build/run.txt build/signoff/run.txt
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

# datasheet from the tables and run folders of the last signoff run, plots committed with it
datasheet: deps
	$(PYTHON) -m measure.datasheet --run build/signoff --doc doc

corners: sequencer-cosim layout
	@mkdir -p build/corners
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) row --corner $$corner --samples 0 > build/corners/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CORNERS); do echo "== $$corner"; grep -E '^row|=' build/corners/$$corner.log; done | tee build/corners/summary.txt

mc: sequencer-cosim layout
	@mkdir -p build/mc
	signoff sim $(CONFIG) row --corner tt --samples 12 > build/mc/tt.log 2>&1; status=$$?; \
	  cat build/mc/tt.log; exit $$status

# each block's shortest bench at the crossed corners, outside CI
CROSSED := ss_cold_hv ff_hot_lv sf fs ss_cold_low_rc ff_hot_high_rc
CROSSED_BENCHES := pump dll taps trigger transfer noise
JOBS ?= 6

crossed: sequencer-cosim layout
	@mkdir -p build/crossed
	@for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do echo "$$corner $$bench"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim corners/crossed.toml $$1 --corner $$0 --samples 0 -j 1 --out build/crossed/$$0-$$1 > build/crossed/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
	  echo "== $$corner $$bench"; grep -E '^row |: ' build/crossed/$$corner-$$bench.log; done; done | tee build/crossed/summary.txt

# aperture of a pixel at each locked corner, one run at a time, outside CI
# the bench holds no pixel_row, so the schematic flag only keeps signoff from asking for the drawn row
aperture: deps
	@mkdir -p build/aperture
	@for corner in $(CORNERS); do \
	  signoff sim corners/aperture.toml aperture --corner $$corner --samples 0 -j 1 --schematic \
	    --out build/aperture/$$corner > build/aperture/$$corner.log 2>&1; echo "$$corner exit $$?"; \
	done
	@for corner in $(CORNERS); do echo "== $$corner"; grep -E ' = ' build/aperture/$$corner.log; done | \
	  tee build/aperture/summary.txt

# the dll bench at 12 ns under 12 fixed-seed samples at the hot corners, outside CI
# the bench holds no pixel_row, so the schematic flag only keeps signoff from asking for the drawn row
DLL_MC_CONFIG := corners/dll_mc.toml
DLL_MC_CORNERS := ss_hot ff_hot
DLL_MC_JOBS ?= 4

dll-mc: deps
	@mkdir -p build/dll-mc
	@for corner in $(DLL_MC_CORNERS); do \
	  signoff sim $(DLL_MC_CONFIG) dll --corner $$corner --samples 12 --at tref_ns=12 -j $(DLL_MC_JOBS) --schematic \
	    --out build/dll-mc/$$corner > build/dll-mc/$$corner.log 2>&1; echo "$$corner exit $$?"; \
	done
	@for corner in $(DLL_MC_CORNERS); do echo "== $$corner"; cat build/dll-mc/$$corner.log; done | tee build/dll-mc/summary.txt

clean:
	rm -rf build
