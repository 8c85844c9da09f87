# ==============================================================================
# rtl.mk  Trim logic build and Icarus test
# ==============================================================================

RTL_SOURCES = rtl/kairel_trim.sv rtl/kairel_trim_cosim.sv
RTL_VVP     = build/rtl/kairel_trim.vvp
RTL_LOGIC   = build/rtl/logic
MODEL_TEST  = build/rtl/model
IVERILOG    ?= iverilog
VVP         ?= vvp
TCLSH       ?= tclsh

.PHONY: rtl rtl-test rtl-size

rtl: $(RTL_VVP)

# d_cosim binds to the first root module, so the wrapper must be the only one
$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s kairel_trim_cosim -o $@ $(RTL_SOURCES)

# The model's known answers, then the logic bench of sign-off, failing here on
# any failure or unknown output
rtl-test:
	@mkdir -p $(MODEL_TEST)
	@$(IVERILOG) -g2012 -grelative-include -Wall -o $(MODEL_TEST)/kairel_model_test.vvp model/kairel_column.sv tb/kairel_model_test.sv
	@$(VVP) -n $(MODEL_TEST)/kairel_model_test.vvp +folder=$(MODEL_TEST) > $(MODEL_TEST)/model_test.log 2>&1; \
	status=$$?; cat $(MODEL_TEST)/model_test.log; test $$status -eq 0 || exit 1; \
	grep -qx 'failures = 0' $(MODEL_TEST)/model_test.log
	@mkdir -p $(RTL_LOGIC)
	@SIGNOFF_DIR=$(RTL_LOGIC) $(TCLSH) benches/logic.tcl > $(RTL_LOGIC)/logic.log 2>&1; \
	status=$$?; cat $(RTL_LOGIC)/logic.log; test $$status -eq 0 || exit 1; \
	awk '/^(failures|unknown_outputs) = / { seen++; if ($$3 != 0) bad = 1 } \
	     END { exit !(seen == 2 && !bad) }' $(RTL_LOGIC)/logic.log

rtl-size:
	@mkdir -p build/rtl
	yosys -q -p "read_slang rtl/kairel_trim.sv; synth -top kairel_trim; tee -q -o build/rtl/kairel_trim.stat stat"
	@awk '/ cells$$/ { print "trim_cells = " $$1; exit ($$1 > 120) }' build/rtl/kairel_trim.stat
