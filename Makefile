MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH ?= tclsh
PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEM ?= xschem

CASES := $(wildcard tests/cases/*.case)
CELLS := $(notdir $(basename $(CASES)))
LIBRARY := $(wildcard lib/toroid/*.tcl)
SENSE := toroid_sa toroid_sa_latch toroid_sa_isolated toroid_sa_conventional
BIAS := toroid_bias toroid_bias_amp
# the amplifiers drawn from the library's parts by layout/toroid_sa.tcl
DRAWN := toroid_sa toroid_sa_isolated toroid_sa_conventional

.PHONY: all primitives lane test signoff crossings headroom aspect clean
.DELETE_ON_ERROR:

all: primitives lane

# the mirror bench holds the regulated cases with the bias amplifier
primitives: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/spice/%.spice) build/spice/toroid_bias_amp.spice

build/gds/%.gds: tests/cases/%.case $(LIBRARY) scripts/build_case.tcl
	@mkdir -p build/mag build/gds build/logs
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/build_case.tcl -- $< build/mag $@ > build/logs/$*.layout.log 2>&1 || { tail -5 build/logs/$*.layout.log; exit 1; }
	@test -s $@

build/spice/%.spice: tests/cases/%.case $(LIBRARY) scripts/netlist_case.tcl
	@mkdir -p build/spice
	$(TCLSH) scripts/netlist_case.tcl $< $@

# xschem reads only cells/xschemrc, never an rc file under HOME. It still
# writes ~/.xschem, and two calls under make -j2 creating it at once made one
# fail with no message, so each call gets a HOME of its own under build/.
$(SENSE:%=build/spice/%.spice) $(BIAS:%=build/spice/%.spice): build/spice/%.spice: cells/%.sch cells/%.sym cells/xschemrc
	@mkdir -p build/spice build/home/$*
	HOME=$(CURDIR)/build/home/$* $(XSCHEM) -q -x -n -s --rcfile cells/xschemrc -o build/spice -N $*.spice $< < /dev/null
	@test -s $@

# the lane amplifier's netlist holds its latch too
build/spice/toroid_sa.spice: cells/toroid_sa_latch.sch cells/toroid_sa_latch.sym
build/spice/toroid_bias.spice: cells/toroid_bias_amp.sch cells/toroid_bias_amp.sym

$(DRAWN:%=build/gds/%.gds): build/gds/%.gds: layout/toroid_sa.tcl layout/assemble.tcl $(LIBRARY)
	@mkdir -p build/mag build/gds build/logs
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/toroid_sa.tcl -- $* build/mag $@ > build/logs/$*.layout.log 2>&1 || { tail -5 build/logs/$*.layout.log; exit 1; }
	@test -s $@ && test -s build/gds/$*.parts

build/gds/toroid_bias.gds: layout/toroid_bias.tcl layout/assemble.tcl $(LIBRARY)
	@mkdir -p build/mag build/gds build/logs
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/toroid_bias.tcl -- toroid_bias build/mag $@ > build/logs/toroid_bias.layout.log 2>&1 || { tail -5 build/logs/toroid_bias.layout.log; exit 1; }
	@test -s $@ && test -s build/gds/toroid_bias.parts

lane: $(SENSE:%=build/spice/%.spice) $(DRAWN:%=build/gds/%.gds) $(BIAS:%=build/spice/%.spice) build/gds/toroid_bias.gds build/extracted/shield_m3_lane.spice

# the tests read signoff's own extraction of one cell
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	signoff extract signoff/primitives.toml $*

EMPTY_RINGS := ring_p_small ring_p_wide ring_n_small ring_n_wide

test: primitives lane build/extracted/ccpair_nlvt_small.spice build/extracted/mirror_plvt_tx.spice build/extracted/mirror_nlvt_plain3.spice $(EMPTY_RINGS:%=build/extracted/%.spice) build/extracted/shield_m3_agg.spice build/extracted/shield_m3_open.spice build/extracted/shield_m3_lane.spice
	$(TCLSH) tests/run.tcl

signoff: primitives
	signoff run signoff/primitives.toml

# shortest bench at the crossings of the ranges, outside CI
crossings: primitives lane
	for bench in pair mirror; do \
	    for corner in ss_cold_low_cmin ff_hot_low_cmax; do signoff sim tests/crossings/primitives.toml $$bench --corner $$corner || exit 1; done; \
	    signoff sim signoff/primitives.toml $$bench --corner ff_hot_high --at vdd=1.08 || exit 1; \
	done
	for bench in decision kickback bias; do \
	    for corner in ss_cold_low_rclow ff_hot_low_rchigh; do \
	        signoff sim tests/crossings/lane.toml $$bench --corner $$corner --out build/crossings/lane/$$bench/$$corner || exit 1; \
	    done; \
	done

# saturation margins and output currents of the extracted tx mirror at two corners, outside signoff
headroom: build/extracted/mirror_plvt_tx.spice build/spice/toroid_bias_amp.spice
	$(TCLSH) benches/headroom.tcl

# kickback of both sense amplifiers at three widths of the input pair, tt only, outside signoff
aspect: lane
	$(TCLSH) benches/aspect.tcl

clean:
	rm -rf build
