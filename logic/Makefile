# Sequencer builds and testbench

BUILD := build
IVERILOG := iverilog -g2012 -Wall
VVP := vvp -n

.PHONY: test cosim lint clean

# Run the self-checking testbench and fail on any reported error
test: $(BUILD)/tb_sequencer.vvp
	$(VVP) $< | tee $(BUILD)/tb_sequencer.log
	@grep -qx 'failures = 0' $(BUILD)/tb_sequencer.log
	@grep -qx 'reset_unknown = 0' $(BUILD)/tb_sequencer.log

$(BUILD)/tb_sequencer.vvp: sequencer.sv tb_sequencer.sv | $(BUILD)
	$(IVERILOG) -s tb_sequencer -o $@ sequencer.sv tb_sequencer.sv

# Build the sequencer alone for ngspice d_cosim, which takes the only top module
cosim: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: sequencer.sv | $(BUILD)
	$(IVERILOG) -s sequencer -o $@ sequencer.sv

# Read the design the way synthesis will
lint:
	yosys -q -p 'read_slang sequencer.sv; hierarchy -check -top sequencer; proc; check -assert'

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
