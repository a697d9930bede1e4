# Production-test sequencer: d_cosim image and RTL testbench

IVERILOG ?= iverilog
VVP      ?= vvp

SEQ_BUILD := build/seq
SEQ_RTL   := rtl/lintu_seq.sv
SEQ_TOP   := benches/lintu_seq_cosim.sv
SEQ_TB    := tests/seq/tb_lintu_seq.sv

.PHONY: seq seq-test seq-bench

seq: $(SEQ_BUILD)/lintu_seq.vvp

# The top goes first so that its timescale also covers the RTL, which has none.
$(SEQ_BUILD)/lintu_seq.vvp: $(SEQ_TOP) $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s lintu_seq_cosim -o $@ $(SEQ_TOP) $(SEQ_RTL)

$(SEQ_BUILD)/tb_lintu_seq.vvp: $(SEQ_TB) $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_lintu_seq -o $@ $(SEQ_TB) $(SEQ_RTL)

seq-test: $(SEQ_BUILD)/tb_lintu_seq.vvp
	$(VVP) -n $<

# the same run for signoff's seq_rtl bench, which judges the printed figures itself
seq-bench: $(SEQ_BUILD)/tb_lintu_seq.vvp
	$(VVP) -n $< +figures_only
