# DCO benches outside signoff
DCO_BUILD := $(BUILD)/dco
DCO_KIT := $(or $(PDK_ROOT),/opt/pdk)/asap7/netlist/asap7sc7p5t_28_R.sp
CODES ?= 0 0 0 63 63 63

.PHONY: dco-netlist dco-codes dco-levels

dco-netlist: $(DCO_BUILD)/netlist.sp $(DCO_BUILD)/header_$(CORNER).sp

# Copy the kit's bit driver with ngspice device names
# The kit names its devices M and gives W, which the OSDI BSIM-CMG model does not take.
$(DCO_BUILD)/kit_cells.sp: $(DCO_KIT)
	@mkdir -p $(@D)
	awk '/^\.subckt/ { keep = ($$2 == "BUFx2_ASAP7_75t_R" || $$2 ~ /^PM_BUFx2_ASAP7_75t_R%/) } keep { print } /^\.ends/ { keep = 0 }' $< \
	  | sed -E '/^M/ { s/^M/NM/; s/ W=[^ ]+//; }' >$@

$(DCO_BUILD)/netlist.sp: $(DCO_BUILD)/kit_cells.sp spice/lasma_dco.sp spice/lasma_buf.sp
	printf '* LASMA DCO netlist for benches outside signoff\n.include %s\n.include %s\n.include %s\n' \
	  $(abspath spice/lasma_dco.sp) $(abspath spice/lasma_buf.sp) $(abspath $<) >$@

# Write a corner's header from the locked limits
$(DCO_BUILD)/header_%.sp: signoff/lasma.limits.toml
	@mkdir -p $(@D)
	awk -v want=$* -v models=$(or $(PDK_ROOT),/opt/pdk)/asap7/models/ngspice ' \
	  /^\[/ { if (found) exit; inside = ($$0 ~ /^\[\[corner\]\]/); name = ""; next } \
	  !inside { next } \
	  /^name *=/ { gsub(/"/, "", $$3); name = $$3; found = (name == want) } \
	  /^process *=/ { gsub(/"/, "", $$3); process[name] = toupper($$3) } \
	  /^vdd *=/ { vdd[name] = $$3 } \
	  /^temp *=/ { temp[name] = $$3 } \
	  /^params *=/ { line = $$0; gsub(/[{},]/, " ", line); n = split(line, f, " "); \
	    for (i = 4; i <= n; i++) if (f[i] == "=") params[name] = params[name] " " f[i - 1] "=" f[i + 1] } \
	  END { if (!(want in vdd)) { print "no corner " want > "/dev/stderr"; exit 1 } \
	    printf "* corner %s\n.include %s/7nm_%s.pm\n.temp %s\n.option seed=1\n.param vdd=%s%s\n", \
	      want, models, process[want], temp[want], vdd[want], params[want] }' $< >$@

# Measure code sets at one corner
dco-codes: dco-netlist meas
	LASMA_HEADER=$(abspath $(DCO_BUILD)/header_$(CORNER).sp) LASMA_NETLIST=$(abspath $(DCO_BUILD)/netlist.sp) \
	  LASMA_WORK=$(abspath $(DCO_BUILD)/$(CORNER)) bash benches/dco_codes.sh $(DCO_BUILD)/$(CORNER)/codes.txt $(CODES)
	cat $(DCO_BUILD)/$(CORNER)/codes.txt

# Bank node levels and frequency drift at one corner
dco-levels: dco-netlist meas
	rm -rf $(DCO_BUILD)/$(CORNER)/levels
	@mkdir -p $(DCO_BUILD)/$(CORNER)
	LASMA_HEADER=$(abspath $(DCO_BUILD)/header_$(CORNER).sp) LASMA_NETLIST=$(abspath $(DCO_BUILD)/netlist.sp) \
	  LASMA_WORK=$(abspath $(DCO_BUILD)/$(CORNER)/levels) bash benches/dco_levels.sh >$(DCO_BUILD)/$(CORNER)/levels.txt
	cat $(DCO_BUILD)/$(CORNER)/levels.txt
