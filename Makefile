# Filam: build the logic, run the tests, run the sign-off.
#   make channel   the whole channel at typical (1 uA on R2): held values, gain, power, start-up
#   make test      logic test, measurement-script tests, then signoff run on each configuration
#   make layout    the drawn cells' GDS from their Magic Tcl scripts (layout/CELL.tcl)
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl rtl-test py-test channel layout signoff test clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

all: rtl

build/rtl/filam_ctrl.vvp: rtl/filam_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/filam_ctrl.vvp

# the control logic alone in Icarus: sequence, trim search, range handling, unknown outputs
rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/tb_filam_ctrl.vvp rtl/filam_ctrl.sv tests/rtl/tb_filam_ctrl.sv
	vvp -n build/rtl/tb_filam_ctrl.vvp +cases=tests/cases/filam_ctrl_sar.txt

# each drawn cell: Magic in batch runs layout/CELL.tcl, which writes build/gds/CELL.gds
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -n 30 build/gds/$*.log; exit 1; }
	test -s $@ || { echo "$< wrote no $@"; tail -n 30 build/gds/$*.log; exit 1; }

layout: $(LAYOUTS)

# the measurement scripts' own tests
py-test:
	python3 -m pytest -q tests/scripts

# the channel at typical: supply ramp, calibration, first calibrated samples at 1 uA
channel: rtl layout
	signoff sim signoff/filam.toml channel --corner tt --at iph=1u --out build/signoff/channel_tt

signoff: rtl layout
	for c in $(CONFIGS); do signoff run $$c; done

test: rtl rtl-test py-test signoff

clean:
	rm -rf build
