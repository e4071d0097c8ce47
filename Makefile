# tenphasor: netlists and layouts from the sizing record, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

TENPHASOR = bin/tenphasor
CONFIG = signoff/quad_gen.toml

# Another sizing record, design/$(NAME).tcl, is built into build/$(NAME)
NAME = quad_gen_four_stage

.PHONY: all cells layout signoff test clean design

all: cells layout

cells:
	$(TENPHASOR) size -emit -out build/cells

layout:
	$(TENPHASOR) layout

signoff: all
	signoff run $(CONFIG)

design:
	$(TENPHASOR) size -emit -record design/$(NAME).tcl -out build/$(NAME)/cells
	$(TENPHASOR) layout -record design/$(NAME).tcl -out build/$(NAME)

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
