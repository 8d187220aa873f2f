# CONTROLLER COSIMULATION
COSIM_LIBS := $(BUILD)/cosim/quell_sar_cosim.so $(BUILD)/cosim/calib_seq_cosim.so \
  $(BUILD)/cosim/model_seq_cosim.so $(BUILD)/cosim/setup_seq_cosim.so $(BUILD)/cosim/powerup_seq_cosim.so

.PHONY: cosim test-logic

cosim: $(COSIM_LIBS)

$(COSIM_LIBS): mk/logic.mk
$(BUILD)/cosim/quell_sar_cosim.so: bench/quell_sar_cosim.sv rtl/quell_sar.sv
$(BUILD)/cosim/calib_seq_cosim.so: bench/calib_seq_cosim.sv bench/calib_seq.sv
$(BUILD)/cosim/model_seq_cosim.so: bench/model_seq_cosim.sv bench/model_seq.sv
$(BUILD)/cosim/setup_seq_cosim.so: bench/setup_seq_cosim.sv bench/step_seq.sv
$(BUILD)/cosim/powerup_seq_cosim.so: bench/powerup_seq_cosim.sv bench/step_seq.sv

# vlnggen takes its output name from a .v source only, so with .sv sources it
# writes a file called .so. That file is not used: every library is linked again
# with -Bsymbolic, because d_cosim opens them with RTLD_GLOBAL and two Verilator
# models in one deck would otherwise call each other's Vlng class.
COSIM_OBJECTS := verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a

$(BUILD)/cosim/%.so:
	@rm -rf $(BUILD)/cosim_work/$*
	@mkdir -p $(BUILD)/cosim_work/$* $(@D)
	cd $(BUILD)/cosim_work/$* && ngspice vlnggen -- --top-module $* $(abspath $(filter %.sv,$^)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -s $(BUILD)/cosim_work/$*/.so || { cat $(BUILD)/cosim_work/$*/vlnggen.log; exit 1; }
	g++ --shared -Wl,-Bsymbolic $(addprefix $(BUILD)/cosim_work/$*/_obj_dir/,$(COSIM_OBJECTS)) \
	  -pthread -lpthread -o $@

# LOGIC TESTS
LOGIC_BUILD := $(BUILD)/logic
LOGIC_BENCHES := $(LOGIC_BUILD)/sar_v1/sar_tb $(LOGIC_BUILD)/sar_v5/sar_tb \
  $(LOGIC_BUILD)/sar_v7/sar_tb $(LOGIC_BUILD)/seq/seq_tb
VERILATE := verilator --binary --timing --build-jobs 2

$(LOGIC_BUILD)/sar_v%/sar_tb: tests/logic/sar_tb.sv rtl/quell_sar.sv
	@mkdir -p $(@D)
	$(VERILATE) -GVOTES=$* --top-module sar_tb -Mdir $(@D) -o sar_tb $^ > $(@D).log 2>&1 \
	  || { cat $(@D).log; exit 1; }

$(LOGIC_BUILD)/seq/seq_tb: tests/logic/seq_tb.sv bench/calib_seq.sv
	@mkdir -p $(@D)
	$(VERILATE) --top-module seq_tb -Mdir $(@D) -o seq_tb $^ > $(@D).log 2>&1 \
	  || { cat $(@D).log; exit 1; }

test-logic: $(LOGIC_BENCHES) $(COSIM_LIBS)
	LOGIC_BUILD=$(abspath $(LOGIC_BUILD)) tests/logic/run.sh tests/logic/cases.txt
