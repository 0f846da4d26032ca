# Filam: build the logic, run the tests, run the sign-off.
#   make channel   the whole channel at typical (1 uA on R2): held values, gain, power, start-up
#   make test      logic test, measurement-script tests, the antenna check, then signoff run on
#                  each configuration
#   make layout    the drawn cells' GDS from their Magic Tcl scripts (layout/CELL.tcl)
#   make crossings each block's shortest bench at the crossings beyond the three corners, and
#                  the production gain trim there (outside CI; doc/runs/crossings.md)
#   make drift     the gain at 0, 27 and 70 C at tt on the code the trim finds at 27 C
#                  (outside CI; doc/runs/gtrim_drift.md)
#   make mismatch  the offset over 30 and the slope over 10 mismatch samples at tt
#                  (outside CI; figures recorded in doc/runs/offset_mc.md)
#   make model     the channel model alone on model/params_tt.txt: full sweep, calibration records
#                  and their curves, in build/model (seconds)
#   make params    regenerate model/params_tt.txt: the bench model_records at tt (block decks and
#                  the model's records), its parameter file copied over the committed one
#   make model-sigmas  the block mismatch runs behind tests/cases/model_mismatch.txt's sigmas,
#                  30 samples at tt (outside CI; figures recorded in doc/runs/model_sigmas.md)
#   make flow      the logic through the stock OpenROAD flow on sky130hd: violations, slack,
#                  area, power (figures in doc/datasheet/ctrl_flow.md)
#   make antenna   the kit's antenna rules on each drawn cell (Magic; the sign-off runs none)
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl rtl-test py-test channel model params model-sigmas layout antenna crossings mismatch \
        drift flow signoff test clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

all: rtl

build/rtl/filam_ctrl.vvp: rtl/filam_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/filam_ctrl.vvp

# the control logic in Icarus, alone, around the channel model and at reset (scripts/logic_bench.sh)
rtl-test:
	mkdir -p build/rtl/logic
	bash scripts/logic_bench.sh build/rtl/logic | tee build/rtl/logic/figures.txt
	grep -qx 'failures = 0' build/rtl/logic/figures.txt
	grep -qx 'unknown_outputs = 0' build/rtl/logic/figures.txt

# each drawn cell: Magic in batch runs layout/CELL.tcl, which writes build/gds/CELL.gds
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -n 30 build/gds/$*.log; exit 1; }
	test -s $@ || { echo "$< wrote no $@"; tail -n 30 build/gds/$*.log; exit 1; }

layout: $(LAYOUTS)

# each drawn cell under the kit's antenna rules (scripts/antenna.tcl): any violation, or a run
# that prints no count, fails
antenna: layout
	bad=0
	for g in $(LAYOUTS); do
	  c=$$(basename $$g .gds)
	  mkdir -p build/antenna/$$c
	  ( cd build/antenna/$$c && CELL=$$c GDS=$(CURDIR)/$$g magic -dnull -noconsole -rcfile $(MAGICRC) \
	      $(CURDIR)/scripts/antenna.tcl </dev/null > magic.log 2>&1 ) || true
	  n=$$(sed -n 's/^antenna_violations = //p' build/antenna/$$c/magic.log)
	  echo "$$c: antenna_violations = $${n:-none printed}"
	  [ "$$n" = 0 ] || bad=1
	done
	[ $$bad = 0 ]

# the measurement scripts' own tests
py-test:
	python3 -m pytest -q tests/scripts

# the channel at typical: supply ramp, calibration, first calibrated samples at 1 uA
channel: rtl layout
	signoff sim signoff/filam.toml channel --corner tt --at iph=1u --out build/signoff/channel_tt

# the model run by the logic on the committed parameters (written by the model bench at tt)
model:
	python3 scripts/model_bench.py --params model/params_tt.txt --out build/model
	python3 scripts/model_plots.py --model build/model/model --out build/model

# the committed tt parameters, as the bench model_records prints them at tt (row model_params_tt)
params: rtl layout
	rm -rf build/params_tt
	# the row model_params_tt misses while the committed file is stale, which is why this runs:
	# the exit status is not the verdict here, the parameter file written is
	signoff sim signoff/filam.toml model_records --corner tt -j $$(nproc) --out build/params_tt || true
	test -s build/params_tt/spec/model_records/tt/params.txt
	cp build/params_tt/spec/model_records/tt/params.txt model/params_tt.txt

# the sigmas of the model's calibration records: op-amp offset (model_tia), comparator offset
# and its first decision (comp_mc), the mirror's dark residual and ratio (aicm_mc, extracted core)
model-sigmas: rtl layout
	signoff sim benches/mismatch.toml model_tia --corner tt --samples 30 -j $$(nproc) --out build/model_sigmas/tia
	signoff sim signoff/filam.toml comp_mc --corner tt --samples 30 -j $$(nproc) --out build/model_sigmas/comp
	signoff sim signoff/filam_aicm.toml aicm_mc --corner tt --samples 30 -j $$(nproc) --out build/model_sigmas/aicm
	python3 scripts/sample_stats.py build/model_sigmas/tia/spec/model_tia tt vos_uv_1 vos_uv_3
	python3 scripts/sample_stats.py build/model_sigmas/comp/spec/comp_mc tt vos_mv vos_first_mv \
	  --diff vos_first_mv-vos_mv
	python3 scripts/sample_stats.py build/model_sigmas/aicm/spec/aicm_mc tt resid_na ratio_err_pct

# the five crossings of benches/crossings.toml: fast and hot at 1.62 V, slow and cold at
# 1.98 V, passives against transistors both ways, and slow and hot at 1.62 V with high passives
CROSSINGS := ff_hot_lowv,ss_cold_highv,ss_cold_plow,ff_hot_phigh,ss_hot_lowv_phigh
crossings: rtl layout
	signoff sim benches/crossings.toml tia_op loop_input loop_tia dark trimdac droop comp \
	  --corner $(CROSSINGS) -j $$(nproc) --out build/crossings/blocks
	signoff sim benches/crossings.toml channel_x --corner $(CROSSINGS) --at iph=1u \
	  -j $$(nproc) --out build/crossings/channel
	signoff sim benches/crossings.toml gtrim tia_ladder_x --corner $(CROSSINGS) -j $$(nproc) \
	  --out build/crossings/gtrim

# the gain on the code the production search finds at tt, 27 C (gtrim_code of the bench gtrim),
# at 0 and 70 C: benches/drift.toml
drift: rtl layout
	signoff sim signoff/filam.toml gtrim --corner tt --out build/drift/search
	code=$$(sed -n 's/^gtrim_code = //p' build/drift/search/spec/gtrim/tt/command.log)
	test -n "$$code"
	signoff sim benches/drift.toml gtrim_at --corner tt_0c,tt,tt_70c --at gtrim=$$code \
	  -j $$(nproc) --out build/drift/temps

# benches/mismatch.toml's rows: offset_r1_30, offset_r3_30 and slope_mc
mismatch: rtl layout
	signoff sim benches/mismatch.toml offset slope --corner tt -j $$(nproc) --out build/mismatch

# the logic routed by ORFS at the slow and fast corners, then its figures (scripts/flow.sh)
flow:
	bash scripts/flow.sh build/flow

signoff: rtl layout
	for c in $(CONFIGS); do signoff run -j $$(nproc) $$c; done

test: rtl rtl-test py-test antenna signoff

clean:
	rm -rf build
