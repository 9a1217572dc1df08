# ==============================================================================
# rtl.mk  sequencer lint, synthesis check and stock flow
# ==============================================================================

.PHONY: seq-lint seq-synth seq-flow

seq-lint:
	verilator --lint-only -Wall rtl/seq.sv

seq-synth:
	yosys -q -p "read_slang rtl/seq.sv; synth -top seq; check -assert"

seq-flow:
	bash flow/run_flow.sh
