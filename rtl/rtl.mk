# ==============================================================================
# rtl.mk  Trim logic build and Icarus test
# ==============================================================================

RTL_SOURCES = rtl/kairel_trim.sv rtl/kairel_trim_cosim.sv
RTL_VVP     = build/rtl/kairel_trim.vvp
RTL_TEST    = build/rtl/kairel_trim_test.vvp
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: rtl rtl-test rtl-size

rtl: $(RTL_VVP)

# d_cosim binds to the first root module, so the wrapper must be the only one
$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s kairel_trim_cosim -o $@ $(RTL_SOURCES)

$(RTL_TEST): rtl/kairel_trim.sv tb/kairel_trim_test.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s kairel_trim_test -o $@ $^

rtl-test: $(RTL_TEST)
	$(VVP) -n $(RTL_TEST)

rtl-size:
	@mkdir -p build/rtl
	yosys -q -p "read_slang rtl/kairel_trim.sv; synth -top kairel_trim; tee -q -o build/rtl/kairel_trim.stat stat"
	@awk '/ cells$$/ { print "trim_cells = " $$1; exit ($$1 > 80) }' build/rtl/kairel_trim.stat
