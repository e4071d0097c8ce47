# tenphasor: netlists and layouts from the sizing record, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

TENPHASOR = bin/tenphasor
CONFIG = signoff/quad_gen.toml

.PHONY: all cells layout signoff test clean

all: cells layout

cells:
	$(TENPHASOR) size -emit -out build/cells

layout:
	$(TENPHASOR) layout

signoff: all
	signoff run $(CONFIG)

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
