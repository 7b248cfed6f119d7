# ----------------------------------------------------------------------------
# crossings.mk   block benches at the crossings of the ranges
# ----------------------------------------------------------------------------

# slowcold is the slow corner at -40 C, fasthot the fast corner at 125 C and
# 1.14 V. signoff sim sets temperature and supply of a corner but not its
# passives, so the crossings of passives against transistors are run by the
# regulator bench alone, which writes its own model sections.
CROSSINGS        ?= slowcold fasthot
CROSSING_BENCHES ?= vco ilfd dtc iq pump ldo
LDO_CROSSINGS    ?= slowcold fasthot slowbcs fastwcs

.PHONY: crossings

crossings:
	@mkdir -p build/crossings
	@: > build/crossings/summary.txt; \
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    if [ $$bench = ldo ]; then crossings="$(LDO_CROSSINGS)"; else crossings="$(CROSSINGS)"; fi; \
	    for crossing in $$crossings; do \
	        output=build/crossings/$${bench}_$$crossing.txt; \
	        if [ $$bench = ldo ]; then \
	            tclsh benches/ldo.tcl $$crossing > $$output 2>&1; result=$$?; \
	        else \
	            case $$crossing in \
	                slowcold) at="--corner slow --at temp=-40";; \
	                fasthot)  at="--corner fast --at temp=125 --at vdd=1.14";; \
	                *) echo "crossings: no settings for $$crossing" > $$output; false;; \
	            esac && \
	            signoff sim signoff/synth.toml $$bench $$at \
	                --out build/crossings/runs/$${bench}_$$crossing > $$output 2>&1; \
	            result=$$?; \
	        fi; \
	        cpu=$$(grep -o 'cpu_s *= *[0-9.]*' $$output | tail -1 | grep -o '[0-9.]*$$'); \
	        if [ $$result -eq 0 ]; then verdict=pass; else verdict=FAIL; status=1; fi; \
	        printf '%-6s %-9s %-4s exit %d, cpu_s %s\n' $$bench $$crossing $$verdict $$result "$${cpu:-none}" \
	            | tee -a build/crossings/summary.txt; \
	    done; \
	done; \
	exit $$status
