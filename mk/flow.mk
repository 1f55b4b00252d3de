# Controller through the stock flow, and its CLKA pulse test
FLOW_RUN := build/flow
FLOW_SOURCES := rtl/halis_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.v)
SKY130HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The kit's timing model of lpflow_bleeder_1 names a pin that it lacks, so its include guard is defined to leave it out.
# Icarus takes the SDF's max values (-Tmax), the only ones that OpenSTA writes.
ICARUS_GATES := iverilog -g2012 -gspecify -ginterconnect -Tmax -DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V

.PHONY: flow runt-clka
flow: $(FLOW_RUN)/halis_ctrl.v

$(FLOW_RUN)/halis_ctrl.v: $(FLOW_SOURCES)
	rm -rf $(FLOW_RUN)
	flow/run.sh $(FLOW_RUN)

# Routed netlist with each corner's delays
runt-clka: $(FLOW_RUN)/halis_ctrl.v flow/clka_tb.sv flow/powerup.py
	@mkdir -p $(FLOW_RUN)/clka
	python3 flow/powerup.py $(FLOW_RUN)/halis_ctrl.v $(FLOW_RUN)/clka/powerup.vh
	@for corner in slow fast; do \
	    echo "runt-clka: $$corner corner"; \
	    $(ICARUS_GATES) -DSDF_FILE='"$(FLOW_RUN)/halis_ctrl_'$$corner'.sdf"' -I$(FLOW_RUN)/clka -o $(FLOW_RUN)/clka/$$corner.vvp \
	        flow/clka_tb.sv $(FLOW_RUN)/halis_ctrl.v $(SKY130HD_VERILOG)/primitives.v $(SKY130HD_VERILOG)/sky130_fd_sc_hd.v \
	        2> $(FLOW_RUN)/clka/$$corner.build.log || { cat $(FLOW_RUN)/clka/$$corner.build.log; exit 1; }; \
	    vvp -n $(FLOW_RUN)/clka/$$corner.vvp > $(FLOW_RUN)/clka/$$corner.log 2>&1; status=$$?; \
	    grep -v '^SDF INFO\|TIMINGCHECK not supported' $(FLOW_RUN)/clka/$$corner.log; \
	    test $$status -eq 0 && grep -q 'clka_tb: PASS' $(FLOW_RUN)/clka/$$corner.log || exit 1; \
	done
