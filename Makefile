# Filam: build the logic, run the tests, run the sign-off.
#   make channel   the whole channel at typical (1 uA on R2): held values, gain, power, start-up
#   make test      logic test, measurement-script tests, then signoff run on each configuration
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl rtl-test py-test channel signoff test clean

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

# the measurement scripts' own tests
py-test:
	python3 -m pytest -q tests/scripts

# the channel at typical: supply ramp, calibration, first calibrated samples at 1 uA
channel: rtl
	signoff sim signoff/filam.toml channel --corner tt --at iph=1u --out build/signoff/channel_tt

signoff: rtl
	for c in $(CONFIGS); do signoff run $$c; done

test: rtl rtl-test py-test signoff

clean:
	rm -rf build
