* twisq_logic: twisq_ctrl (rtl/twisq_ctrl.sv) run by Icarus inside ngspice through d_cosim
* Build the model first: iverilog -g2012 -s twisq_logic -o build/rtl/twisq_logic.vvp rtl/twisq_logic.sv rtl/twisq_ctrl.sv
* Every level is taken against ground, so VSS must be at 0 V. VDDD is a reference pin only: the
* bridges draw nothing from it, and the outputs swing to {vdd}.

.subckt twisq_logic VDDD VSS CLK RST_N CMP RANGE RAMP_RST RANGE_SEL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ CODE6 VALID CODE_RANGE

* inputs
Ain [CLK RST_N CMP RANGE] [clk_d rst_n_d cmp_d range_d] twisq_logic_in

* the first node of each bracket is the MSB of the Verilog vector
Actrl [clk_d rst_n_d cmp_d range_d]
+ [ramp_rst_d range_sel_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d valid_d code_range_d]
+ twisq_logic_vvp

* outputs
Aout [ramp_rst_d range_sel_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d valid_d code_range_d]
+ [RAMP_RST RANGE_SEL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID CODE_RANGE] twisq_logic_out
.ends

* Bridge delays are set here because XSPICE defaults them to 1 ns. The 300 ps of the d_cosim
* model stands for a kit flip-flop's clock-to-output delay. The sign-off tool puts $ROOT in and
* links the .vvp into the run folder, because ngspice lowers the case of a path in sim_args.
.model twisq_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model twisq_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
.model twisq_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/twisq_logic.vvp"] delay=300p
