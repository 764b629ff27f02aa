# Sequencer builds and testbenches

BUILD := build
IVERILOG := iverilog -g2012 -Wall
VVP := vvp -n
BENCH_VVP := stdbuf -oL $(VVP)
MODEL := ../model/junstim_model.sv
PARAMETERS := ../model/typical.params
BENCHES := tb_sequencer tb_channel

.PHONY: bench test cosim lint clean

# Run both benches and sum their figures. A bench that does not reach its end, or a
# figure that is missing, repeated or not a number, fails the target rather than
# counting as zero. Line buffering keeps the progress live through the pipe.
bench: $(BENCHES:%=$(BUILD)/%.vvp)
	@rm -f $(BUILD)/bench.summary $(BENCHES:%=$(BUILD)/%.status)
	@for bench in $(BENCHES); do \
	    echo "Running $$bench"; \
	    { $(BENCH_VVP) $(BUILD)/$$bench.vvp +junstim_parameters=$(PARAMETERS); \
	      echo $$? > $(BUILD)/$$bench.status; } 2>&1 \
	        | tee $(BUILD)/$$bench.log \
	        | sed -E '/^(failures|reset_unknown) = /d'; \
	done
	@failures=0; unknown=0; broken=0; \
	for bench in $(BENCHES); do \
	    status=$$(cat $(BUILD)/$$bench.status 2>/dev/null); \
	    if [ "$$status" != 0 ]; then \
	        echo "$$bench: simulation ended with status '$$status'"; broken=1; \
	    fi; \
	    for figure in failures reset_unknown; do \
	        count=$$(grep -cE "^$$figure *=" $(BUILD)/$$bench.log); \
	        value=$$(sed -nE "s/^$$figure = (0|[1-9][0-9]*)$$/\1/p" $(BUILD)/$$bench.log); \
	        if [ "$$count" != 1 ] || [ -z "$$value" ]; then \
	            echo "$$bench: no single readable '$$figure' line"; broken=1; continue; \
	        fi; \
	        if [ $$figure = failures ]; then failures=$$((failures + value)); \
	        else unknown=$$((unknown + value)); fi; \
	    done; \
	done; \
	if [ $$broken != 0 ]; then echo "bench incomplete, figures withheld"; exit 1; fi; \
	printf 'failures = %d\nreset_unknown = %d\n' $$failures $$unknown \
	    | tee $(BUILD)/bench.summary

# Fail on any counted failure or unknown output
test: bench
	@grep -qx 'failures = 0' $(BUILD)/bench.summary
	@grep -qx 'reset_unknown = 0' $(BUILD)/bench.summary

$(BUILD)/tb_sequencer.vvp: sequencer.sv tb_sequencer.sv tb_watchdog.sv tb_stimulus.svh | $(BUILD)
	$(IVERILOG) -s tb_sequencer -o $@ sequencer.sv tb_sequencer.sv tb_watchdog.sv

$(BUILD)/tb_channel.vvp: sequencer.sv tb_channel.sv tb_watchdog.sv tb_stimulus.svh $(MODEL) | $(BUILD)
	$(IVERILOG) -s tb_channel -o $@ sequencer.sv tb_channel.sv tb_watchdog.sv $(MODEL)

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
