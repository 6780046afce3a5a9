XSCHEM := xschem
XSCHEMRC := xschem/xschemrc
XSCHEM_BENCHES := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/tb_*.sch))
XSCHEM_SYMBOLS := $(wildcard build/xschem/symbols/*.sym)

.PHONY: benches

benches: $(XSCHEM_BENCHES) build/xschem/multiplier.spice

# testbenches are plain decks, netlisted without top_is_subckt and lvs_netlist. xschem can exit
# without a netlist where $HOME/.xschem is missing, and it reports a missing symbol only inside
# the netlist, so both are checked here.
build/xschem/tb_%.spice: xschem/tb_%.sch $(XSCHEMRC) $(XSCHEM_SYMBOLS)
	@mkdir -p "$$HOME/.xschem" build/xschem
	@rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-l build/xschem/tb_$*.log -o build/xschem -N tb_$*.spice $<
	@test $@ -nt $< || { echo "xschem left no new $@ (see build/xschem/tb_$*.log)"; exit 1; }
	@! grep -H 'IS MISSING' $@ || { rm -f $@; echo "$<: symbol missing (see build/xschem/tb_$*.log)"; exit 1; }

# cells placed by each testbench
build/xschem/tb_mirror.spice: build/xschem/symbols/mirror_n_2to1.sym build/xschem/symbols/mirror_p_2to1.sym
build/xschem/tb_quad.spice: build/xschem/symbols/quad_loop.sym
build/xschem/tb_fvf.spice: build/xschem/symbols/quad_loop.sym build/xschem/symbols/fvf_x1.sym

build/xschem/symbols/%.sym:
	@echo "$@ is missing, and make build writes it"; exit 1


# the multiplier is netlisted as a subcircuit with the LVS flags, as signoff reads a cell's schematic
build/xschem/multiplier.spice: xschem/multiplier.sch $(XSCHEMRC)
	@mkdir -p "$$HOME/.xschem" build/xschem
	@rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_netlist 1; set top_is_subckt 1' \
		-l build/xschem/multiplier.log -o build/xschem -N multiplier.spice $<
	@test $@ -nt $< || { echo "xschem left no new $@ (see build/xschem/multiplier.log)"; exit 1; }
	@! grep -H 'IS MISSING' $@ || { rm -f $@; echo "$<: symbol missing (see build/xschem/multiplier.log)"; exit 1; }

build/xschem/tb_dc.spice build/xschem/tb_offset.spice build/xschem/tb_ac.spice build/xschem/tb_thd.spice build/xschem/tb_settle.spice: xschem/multiplier.sym
