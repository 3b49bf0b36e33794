# bytepodslice: one DQ slice of a POD data byte at 16 Gb/s on ASAP7.
#   make          build everything from source: cell netlists from xschem, channel subcircuits
#   make lane     set up on a fresh machine, then the typical lane (progress lines, figures at the end)
#   make check    the project's tests, then `signoff run` whole
# Every ngspice run uses one thread; benches run through `signoff sim`.

SHELL      := /bin/bash
ROOT       := $(CURDIR)
VENV       := $(ROOT)/.venv
PY         := $(VENV)/bin/python
CONFIG     := signoff/bytepodslice.toml
SCH        := $(wildcard cells/*.sch)
CELLNET    := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCH))
SYMS       := $(wildcard cells/asap7/*.sym) $(wildcard cells/*.sym)
CHANNELS   := channels/chan_long.sp channels/chan_short.sp
CORNER     ?= tt

.PHONY: all cells channels venv lane check test signoff clean

all: cells channels

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

cells: $(CELLNET)

# xschem needs a ~/.xschem folder (an empty HOME has none) and runs one at a time here.
build/xschem/%.spice: cells/%.sch $(SYMS) cells/xschemrc scripts/subckt_params.py
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o build/xschem --tcl 'set top_is_subckt 1; set undo_type memory' $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	python3 scripts/subckt_params.py $< $@

channels: $(CHANNELS)
$(CHANNELS) &: model/channel.py $(VENV)/.done
	$(PY) model/channel.py --out channels

lane: venv all
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: venv all
	$(PY) -m pytest -q tests

signoff: venv all
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
