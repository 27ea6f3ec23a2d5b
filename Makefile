# bierate build and checks

PYTHON ?= python3
CORNER ?= tt
SPICEINIT := build/spiceinit/.spiceinit

PYTHON_EXE ?= /opt/eda/bin/python
RING_GDS := build/gds/vco_ring.gds

.PHONY: all channel plots spiceinit model test lane signoff crossed clean layout dcc-settle

all: channel spiceinit model logic layout

# Logic benches
include tb/logic.mk

# Lane model, its command line and unit tests
model:
	$(MAKE) -C model

# Ring layout from its KLayout script, with the kit's PCells
layout: $(RING_GDS)

$(RING_GDS): layout/vco_ring.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/vco_ring.py $@

# Regenerate the channel netlist
channel:
	$(PYTHON) channel/make_channel.py --output channel/channel.sp

# Start-up file for ngspice runs outside signoff
spiceinit: $(SPICEINIT)

$(SPICEINIT):
	mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n' > $@
	for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f" >> $@; done

plots: spiceinit layout
	$(PYTHON_EXE) layout/plot_layout.py $(RING_GDS) doc/vco_ring_layout.png
	SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) $(PYTHON) channel/plot_loss.py --output doc/channel_loss.png

test: all
	SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) $(PYTHON) -m pytest -q tests

# One lane run at one corner
lane:
	signoff sim signoff/bierate.toml lane --corner $(CORNER)

signoff: all
	signoff run signoff/bierate.toml

# Each block's shortest bench and the lane at the crossed corners, outside CI
CROSSED_JOBS ?= 4
crossed: all
	signoff sim corners/crossed.toml pad ctle crossing demux pump ring divpfd des lane -j $(CROSSED_JOBS) --out build/crossed

# Operating point starts of the clock path benches at every corner, after a change to their circuits
START_JOBS ?= 2
.PHONY: start-points
start-points: layout
	$(PYTHON) benches/start_points.py pdcp ring ring_curve ring_alone divpfd dcc -j $(START_JOBS)

# Duty corrector run for a microsecond from each rail against its preset, outside CI
# The dcc bench's signoff run at tt gives the header and cells.
DCC_SETTLE := build/dcc_settle
dcc-settle: all
	signoff sim signoff/bierate.toml dcc --corner tt --samples 0 -j 1 --out $(DCC_SETTLE)/signoff
	sed -n '1,/^\.include cells\.spice/p' $(DCC_SETTLE)/signoff/spec/dcc/tt/run.sp \
	  | sed 's#^\.include cells\.spice#.include $(abspath $(DCC_SETTLE))/signoff/spec/dcc/tt/cells.spice#' \
	  > $(DCC_SETTLE)/settle.sp
	sed 1d benches/dcc_settle.sp >> $(DCC_SETTLE)/settle.sp
	cd $(DCC_SETTLE) && SPICE_USERINIT_DIR=$(abspath $(DCC_SETTLE))/signoff/spice ngspice -b settle.sp > settle.log 2>&1
	grep '^dcc_settle:' $(DCC_SETTLE)/settle.log

clean:
	rm -rf build
