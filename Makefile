# ingate build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/pixel_quad.spice
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all netlists layout lock column test code-sweep swing crossed-corners flatness-running production-trim held-code clean

all: netlists layout cosim

include rtl/cosim.mk

# copy the locked limits
lock:
	@if [ -d ../shared/lock ]; then rsync -rl --exclude pending ../shared/lock/ .; fi

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(abspath build/netlist)' $<
	@test -s $@

# the quad's schematic for LVS carries the pixel it instantiates
build/netlist/pixel_quad.spice: build/netlist/pixel.spice spice/pixel_quad.spice
	cat $^ > $@

layout: $(LAYOUTS)

# draw one cell from its Magic script, writing .mag and .gds
build/layout/%.gds: layout/%.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# main job: the column at typical, with its trim code and step
column: all
	signoff sim signoff/ingate.toml column --corner tt

# step against code at every corner, no mismatch
code-sweep: all
	signoff sim signoff/ingate.toml mismatch --samples 0 --corner tt,ss_cold,ff_hot \
	  --at code=0,4,8,12,14,16,17,18,20,22,24,28,31 -j 3 --out build/signoff/code_sweep | tee build/code_sweep.log

# step at code 17 for an anode swing 50 mV below and above 1.5 V, every corner
swing: all
	signoff sim signoff/ingate.toml mismatch --samples 0 --corner tt,ss_cold,ff_hot \
	  --at swing=1.45,1.5,1.55 -j 3 --out build/signoff/swing | tee build/swing.log

# crossings of process, supply, temperature and passives, outside CI
CROSSED := ss_1v7_0c_typ,ss_1v7_0c_low_rc,ff_1v7_70c_typ,ff_1v9_70c_high_rc,sf_1v7_0c,sf_1v9_70c,fs_1v7_0c,fs_1v9_70c
crossed-corners: all
	signoff sim benches/crossed_corners.toml gate stability noise --corner $(CROSSED) -j 3 \
	  --out build/signoff/crossed | tee build/crossed.log
	signoff sim benches/crossed_corners.toml offset --samples 0 --corner $(CROSSED) -j 3 \
	  --out build/signoff/crossed_offset | tee -a build/crossed.log
	signoff sim benches/crossed_corners.toml mismatch --samples 0 --corner $(CROSSED) \
	  --at code=0,8,16,24,31 -j 3 --out build/signoff/crossed_codes | tee -a build/crossed.log

# flatness at ff_hot with the windows running through the holds
flatness-running: all
	@mkdir -p build/flatness_running
	python3 scripts/flatness_sources.py --running --out build/flatness_running/flatness_sources.spice
	sed -e 's#parts/flatness_sources.spice#flatness_sources.spice#' -e 's#parts/#../../benches/parts/#' \
	  benches/flatness.sp > build/flatness_running/flatness.sp
	printf 'include = "signoff/ingate.toml"\n[[bench]]\nname = "flatness_running"\ndeck = "build/flatness_running/flatness.sp"\nminutes = 60\npost = "%s"\n' \
	  "$$(sed -n 's/^post = "\(python3 -m measure.steps.*\)"$$/\1/p' signoff/ingate.toml)" > build/flatness_running/config.toml
	signoff sim build/flatness_running/config.toml flatness_running --corner ff_hot \
	  --out build/signoff/flatness_running | tee build/flatness_running.log

# production trim on the model over the mismatch samples at tt, outside CI
PRODUCTION := build/signoff/production
production-trim: all
	signoff sim signoff/ingate.toml mismatch offset --corner tt -j 3 --out $(PRODUCTION) | tee build/production.log
	signoff sim signoff/ingate.toml model --corner tt --out $(PRODUCTION)_model | tee -a build/production.log
	python3 scripts/production_trim.py --mismatch $(PRODUCTION) --offset $(PRODUCTION) \
	  --values $(PRODUCTION)_model/spec/model/tt/ingate_model_values.svh --out build/production_trim \
	  | tee -a build/production.log

# held code over supply and temperature, the trim at ss, 1.9 V, 0 C, the step right after
# the select at ff, 1.9 V, 0 C, and a lone pixel early and late in the frame, outside CI
held-code: all
	signoff sim benches/held_code.toml held --corner tt,ss_cold,ff_hot -j 3 \
	  --out build/signoff/held_code | tee build/held_code.log
	signoff sim benches/held_code.toml lone --corner ss_1v9_0c \
	  --out build/signoff/trim_crossing | tee -a build/held_code.log
	signoff sim benches/held_code.toml right_after --corner ff_1v9_0c \
	  --out build/signoff/held_right_after | tee -a build/held_code.log
	signoff sim benches/held_code.toml late --corner tt,ss_cold,ff_hot,ss_1v9_0c -j 4 \
	  --out build/signoff/held_late | tee -a build/held_code.log
	signoff sim benches/held_code.toml early --corner tt,ss_cold,ff_hot,ss_1v9_0c -j 4 \
	  --out build/signoff/held_early | tee -a build/held_code.log

# tests and sign-off, as CI runs them
test: all
	python3 -m pytest -q tests
	bash scripts/signoff_all.sh

clean:
	rm -rf build
