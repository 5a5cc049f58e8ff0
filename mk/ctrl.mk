# Controller testbenches

# Objects go under CTRL_BUILD, which signoff points at its own run folder
CTRL_BUILD ?= build/ctrl
CTRL_SOURCES := rtl/sisbar_ctrl.sv
VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay -j 2 --top-module ctrl_tb

.PHONY: ctrl-tb ctrl-reset

# Verilator self-checking bench; it prints failures = N and exits 0 when it runs to the end
ctrl-tb:
	@rm -rf $(CTRL_BUILD)/ctrl_tb && mkdir -p $(CTRL_BUILD)/ctrl_tb
	@echo "building ctrl_tb with Verilator in $(CTRL_BUILD)/ctrl_tb"
	@verilator $(VERILATOR_FLAGS) --Mdir $(CTRL_BUILD)/ctrl_tb tb/ctrl_tb.sv $(CTRL_SOURCES) \
	  > $(CTRL_BUILD)/ctrl_tb/build.log 2>&1 \
	  || { grep -E '%Error|error:' $(CTRL_BUILD)/ctrl_tb/build.log | head -n 20; \
	       echo "ctrl_tb: Verilator build failed"; exit 1; }
	@$(CTRL_BUILD)/ctrl_tb/Vctrl_tb +verilator+quiet

# Icarus reset test; it prints unknown_outputs = N and exits non-zero on any unknown output
ctrl-reset:
	@rm -rf $(CTRL_BUILD)/ctrl_reset && mkdir -p $(CTRL_BUILD)/ctrl_reset
	@echo "building ctrl_reset with Icarus in $(CTRL_BUILD)/ctrl_reset"
	@iverilog -g2012 -o $(CTRL_BUILD)/ctrl_reset/ctrl_reset.vvp tb/ctrl_reset.sv $(CTRL_SOURCES)
	@vvp -n $(CTRL_BUILD)/ctrl_reset/ctrl_reset.vvp
