# tenphasor: netlists and layouts from the sizing record, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

TENPHASOR = bin/tenphasor
CONFIG = signoff/quad_gen.toml

# The four-stage design, drawn and checked beside the record
FOUR_STAGE = quad_gen_four_stage

.PHONY: all cells layout signoff test clean four_stage

all: cells layout

cells:
	$(TENPHASOR) size -emit -out build/cells

layout:
	$(TENPHASOR) layout

signoff: all
	signoff run $(CONFIG)

four_stage:
	$(TENPHASOR) size -emit -record design/$(FOUR_STAGE).tcl -out build/$(FOUR_STAGE)/cells
	$(TENPHASOR) layout -record design/$(FOUR_STAGE).tcl -out build/$(FOUR_STAGE)

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
